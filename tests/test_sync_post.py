# ============================================================================
# test_sync_post.py  SYNC one-shot figures on made-up waveforms
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import sync_post  # noqa: E402
from ustix.measure import MeasureError  # noqa: E402

VDD     = 1.8
EDGE    = 20e-12
CLOCK   = 1.4285714e-9
REF     = 10e-9
STOP    = 80e-9
STEP    = 5e-12
CASES   = ROOT / "tests" / "cases" / "sync"


# ----------------------------------------------------------------------------
# Made-up runs
# ----------------------------------------------------------------------------

def square(grid, rises, high):
    """Logic waveform with the given rising edges and high time, 20 ps edges."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (rise + high - EDGE / 2, VDD), (rise + high + EDGE / 2, 0.0)]
    times, levels = zip(*points)
    return np.interp(grid, times, levels)


def restart_run(release_edge=51.13e-9, first_after=53.42e-9, ready=47.5e-9, halts=((47.3e-9, 8e-9),),
                pulses=(1e-9, 25.4e-9), extra_div=(), ckr_high=3e-9):
    """DIV every 10 ns from 3 ns, one restart after the edge at 43 ns.

    The CKR edges fall on release_edge modulo 10 ns, the first DIV edge after
    the halt comes at first_after, and the one-shot's halted flop sets at ready.
    """
    grid = np.arange(0.0, STOP, STEP)
    divider = [3e-9 + k * 10e-9 for k in range(5)]
    divider += [first_after + k * 10e-9 for k in range(3)]
    divider = sorted(divider + list(extra_div))
    reference = np.arange(release_edge % REF, STOP, REF)
    return {
        "time":           grid,
        "v(p0)":          square(grid, np.arange(0.3e-9, STOP, CLOCK), CLOCK / 2),
        "v(ckr)":         square(grid, reference, ckr_high),
        "v(div)":         square(grid, divider, 3 * CLOCK),
        "v(sync)":        square(grid, pulses, 1.5e-9),
        "v(hold)":        square(grid, [26e-9], release_edge + 0.47e-9 - 26e-9),
        "v(resetb)":      square(grid, [2.5e-9], 1.0),
        "v(xmmd.halt)":   sum(square(grid, [start], length) for start, length in halts),
        "v(xdut.halted)": square(grid, [ready], 12e-9),
    }


def write(table, path):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.6e")


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def test_known_restart():
    result = sync_post.analyse(restart_run())
    assert result["restarts"] == 1
    assert result["irregular"] == 0
    assert result["delay"] == pytest.approx(2.29e-9, abs=2e-12)
    # the cycle from 43 ns to 53.42 ns is 0.42 ns longer than the modulus
    assert result["pause"] == pytest.approx(0.042, abs=1e-3)
    # A missed edge would wait 10 ns instead of 51.13 - 47.5 = 3.63 ns, and
    # HOLD falling at 51.60 ns just after P0 would wait a whole P0 period
    # instead of the 0.1286 ns to the P0 edge at 51.7286 ns.
    assert result["pause_worst"] == pytest.approx((0.42 - 3.63 - 0.1286 + 1.4286 + 10) / 10, abs=1e-3)


def test_delay_is_taken_from_the_rising_reference_edge():
    narrow = sync_post.analyse(restart_run(ckr_high=1e-9))
    wide = sync_post.analyse(restart_run(ckr_high=6e-9))
    assert narrow["delay"] == pytest.approx(wide["delay"], abs=2e-12)


def test_later_reference_edge_lengthens_the_pause():
    early = sync_post.analyse(restart_run())
    # HOLD falls 0.47 ns after the edge, and DIV follows the next P0 edge but
    # one by 0.2628 ns, as in the early run (P0 edges at 51.7286 and 56.0143 ns)
    late = sync_post.analyse(restart_run(release_edge=55.13e-9, first_after=57.7057e-9))
    assert late["pause"] - early["pause"] == pytest.approx(0.42857, abs=1e-3)
    # the worst case does not depend on where the reference edge fell
    assert late["pause_worst"] == pytest.approx(early["pause_worst"], abs=1e-3)


def test_short_halt_glitch_is_not_a_restart():
    halts = ((43.4e-9, 30e-12), (47.3e-9, 8e-9))
    assert sync_post.analyse(restart_run(halts=halts))["restarts"] == 1


def test_second_halt_is_counted():
    halts = ((47.3e-9, 8e-9), (66e-9, 2e-9))
    assert sync_post.analyse(restart_run(halts=halts))["restarts"] == 2


def test_cycle_without_halt_is_irregular():
    result = sync_post.analyse(restart_run(extra_div=(68e-9,)))
    assert result["irregular"] == 2


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def test_missing_column_fails():
    table = restart_run()
    del table["v(xdut.halted)"]
    with pytest.raises(MeasureError):
        sync_post.analyse(table)


def test_no_halt_fails():
    with pytest.raises(MeasureError):
        sync_post.analyse(restart_run(halts=((47.3e-9, 30e-12),)))


def test_two_pulses_after_reset_fail():
    with pytest.raises(MeasureError):
        sync_post.analyse(restart_run(pulses=(1e-9, 15.4e-9, 25.4e-9)))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sync_0.dat"
    write(restart_run(), path)
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    write(restart_run(), tmp_path / "sync_1.dat")
    with pytest.raises(MeasureError):
        sync_post.figures(tmp_path)


def test_missing_phase_fails(tmp_path):
    write(restart_run(), tmp_path / "sync_0.dat")
    with pytest.raises(MeasureError):
        sync_post.figures(tmp_path)


# ----------------------------------------------------------------------------
# Worst of the phases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_figures_take_the_worst_phase(order):
    runs = [restart_run(), restart_run(release_edge=55.13e-9, first_after=57.72e-9)]
    folder = CASES / f"worst_{order[0]}{order[1]}"
    for phase, index in enumerate(order):
        write(runs[index], folder / f"sync_{phase}.dat")
    values = sync_post.figures(folder)
    assert values["ref_to_div_max_ns"] == pytest.approx(2.59, abs=2e-3)
    assert values["ref_to_div_min_ns"] == pytest.approx(2.29, abs=2e-3)
    assert values["pause_seen_ref_periods"] == pytest.approx(0.472, abs=1e-3)
    # HOLD falls at 55.60 ns, 0.414 ns before the P0 edge at 56.014 ns
    assert values["pause_ref_periods"] == pytest.approx((4.72 - 7.63 - 0.414 + 1.4286 + 10) / 10, abs=1e-3)
    assert values["restarts"] == 1 and values["restarts_min"] == 1
