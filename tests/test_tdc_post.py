# ============================================================================
# test_tdc_post.py  TDC sweep measurements on known waveforms
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tdc_post  # noqa: E402
from ustix.measure import MeasureError  # noqa: E402

PERIOD = 10e-9
EDGE = 100e-12
GRID = 20e-12
VDD = 1.8


# ----------------------------------------------------------------------------
# Ideal TDC on a stepped skew sweep
# ----------------------------------------------------------------------------

def pulse_train(time, starts, width):
    """Trapezoid pulses, 0 to VDD, with EDGE ramps."""
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((time - start - width) / EDGE + 0.5, 0, 1)
        wave += rise - fall
    return VDD * wave


def sweep(step=30e-12, offset=12e-12, slip=2e-12, start=-330e-12, cycles=340,
          settle=None, swap=None, reverse=False, order=None, searched=14):
    count = cycles + 2
    time = np.arange(0, count * PERIOD, GRID)
    reference = 3e-9 + PERIOD * np.arange(count)
    skews = start + slip * np.arange(count)
    if order is not None:
        skews = skews[order]
    feedback = reference + skews

    thresholds = offset + (np.arange(1, 15) - 7.5) * step
    codes = np.searchsorted(thresholds, -skews if reverse else skews, side="right")
    words = (1 << codes) - 1
    if swap is not None:
        low, high = swap
        bit_low = (words >> low) & 1
        bit_high = (words >> high) & 1
        words = words & ~((1 << low) | (1 << high)) | (bit_low << high) | (bit_high << low)

    settle = np.full(count, 2.5e-9) if settle is None else np.resize(settle, count)
    word = np.zeros_like(time)
    for moment, value in zip(feedback + settle, words):
        word[time >= moment] = value

    return {
        "time": time,
        "supply": np.full_like(time, VDD),
        "v(REF)": pulse_train(time, reference, PERIOD / 2),
        "v(FB)": pulse_train(time, feedback, 4e-9),
        "v(CKR)": pulse_train(time, reference + 200e-12, PERIOD / 2),
        "v(xdut.P)": pulse_train(time, feedback + 2.4e-9, 1e-9),
        "word": word,
        "idd": np.full_like(time, 150e-6),
        "searched": np.full_like(time, searched),
    }


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def test_thermometer_counts_and_bubbles():
    assert tdc_post.thermometer(0) == 0
    assert tdc_post.thermometer(127) == 7
    assert tdc_post.thermometer(16383) == 14
    assert tdc_post.thermometer(0b1011) is None
    with pytest.raises(MeasureError):
        tdc_post.thermometer(1 << 14)


def test_levels_count_only_a_rising_run():
    skews = np.arange(6)
    assert tdc_post.levels(skews, [0, 1, 2, 3, 4, 5]) == 6
    assert tdc_post.levels(skews, [5, 4, 3, 2, 1, 0]) == 1
    assert tdc_post.levels(skews, [0, 1, None, 3, 4, 5]) == 5
    assert tdc_post.levels(skews[::-1], [5, 4, 3, 2, 1, 0]) == 6


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_ideal_tdc_gives_its_step_and_offset():
    result = tdc_post.figures(sweep(step=30e-12, offset=12e-12))
    assert result["levels"] == 15
    assert result["bubbles"] == 0
    assert result["step_ps"] == pytest.approx(30, abs=0.5)
    assert result["step_min_ps"] == pytest.approx(30, abs=2.5)
    assert result["step_max_ps"] == pytest.approx(30, abs=2.5)
    assert result["offset_ps"] == pytest.approx(12, abs=1.5)


def test_read_order_does_not_move_the_figures():
    # the bench reads its skews in search order, not in a rising sweep
    shuffled = np.random.default_rng(7).permutation(142)
    ordered = tdc_post.figures(sweep(slip=5e-12, cycles=140))
    searched = tdc_post.figures(sweep(slip=5e-12, cycles=140, order=shuffled))
    for name in ("levels", "offset_ps", "step_ps", "step_min_ps", "step_max_ps"):
        assert searched[name] == pytest.approx(ordered[name], abs=1e-3)


def test_offset_keeps_its_sign():
    result = tdc_post.figures(sweep(step=20e-12, offset=-25e-12))
    assert result["offset_ps"] == pytest.approx(-25, abs=1.5)
    assert result["step_ps"] == pytest.approx(20, abs=0.5)


def test_code_falling_with_skew_gives_one_level():
    result = tdc_post.figures(sweep(reverse=True))
    assert result["levels"] == 1


def test_swapped_taps_lose_levels():
    result = tdc_post.figures(sweep(swap=(3, 4)))
    assert result["levels"] == 14
    assert result["bubbles"] > 0


def test_timing_after_fb():
    result = tdc_post.figures(sweep(settle=[2.5e-9, 3.1e-9]))
    assert result["retime_ns"] == pytest.approx(2.4, abs=0.03)
    assert result["q_first_ns"] == pytest.approx(2.5, abs=0.03)
    assert result["q_settle_ns"] == pytest.approx(3.1, abs=0.03)
    assert result["ckr_delay_ps"] == pytest.approx(200, abs=2)
    assert result["idd_ua"] == pytest.approx(150, rel=1e-3)
    assert result["power_uw"] == pytest.approx(270, rel=1e-3)

    swapped = tdc_post.figures(sweep(settle=[3.1e-9, 2.5e-9]))
    assert swapped["q_first_ns"] == pytest.approx(2.5, abs=0.03)
    assert swapped["q_settle_ns"] == pytest.approx(3.1, abs=0.03)


def test_sample_search_gives_the_offset_alone():
    # a mismatch sample reads only the skews around mid code
    result = tdc_post.figures(sweep(offset=12e-12, start=-60e-12, slip=5e-12, cycles=30, searched=2))
    assert result["offset_ps"] == pytest.approx(12, abs=1.5)
    assert "levels" not in result and "step_ps" not in result
    result = tdc_post.figures(sweep(offset=-25e-12, start=-90e-12, slip=5e-12, cycles=30, searched=2))
    assert result["offset_ps"] == pytest.approx(-25, abs=1.5)


def test_last_read_after_the_last_reference_edge_counts():
    # thresholds 7 and 8 at -5 and 25 ps; the trace stops 8.6 ns after the
    # last read, the only one at code 8, and before the next REF edge
    data = sweep(offset=10e-12, start=-23e-12, slip=10e-12, cycles=5, searched=2)
    end = 3e-9 + 5 * PERIOD + 27e-12 + 8.6e-9
    kept = data["time"] <= end
    data = {name: values[kept] for name, values in data.items()}
    assert tdc_post.figures(data)["offset_ps"] == pytest.approx(7, abs=0.5)


def test_skew_pairs_edges_outside_the_reference_span():
    reference = np.array([3e-9, 13e-9, 23e-9])
    feedback = np.array([2.9e-9, 13.02e-9, 23.04e-9])
    assert tdc_post.skew(reference, feedback) * 1e12 == pytest.approx([-100, 20, 40], abs=1e-3)
    with pytest.raises(MeasureError):
        tdc_post.skew(reference, np.array([18e-9]))
    with pytest.raises(MeasureError):
        tdc_post.skew(np.array([]), feedback)


def test_sample_search_short_of_mid_code_fails():
    with pytest.raises(MeasureError):
        tdc_post.figures(sweep(offset=12e-12, start=-60e-12, slip=2e-12, cycles=20, searched=2))


def test_partial_search_marked_whole_fails():
    with pytest.raises(MeasureError):
        tdc_post.figures(sweep(offset=12e-12, start=-60e-12, slip=5e-12, cycles=30))


def test_unknown_search_span_fails():
    with pytest.raises(MeasureError):
        tdc_post.figures(sweep(searched=5))


def test_sweep_short_of_full_scale_fails():
    with pytest.raises(MeasureError):
        tdc_post.figures(sweep(start=-100e-12, slip=2e-12, cycles=100))


def test_missing_column_fails():
    for name in ("word", "searched"):
        data = sweep(cycles=40, slip=20e-12)
        del data[name]
        with pytest.raises(MeasureError):
            tdc_post.figures(data)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def write(folder, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    with open(folder / "tdc.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path, sweep(slip=8e-12, start=-320e-12, cycles=82))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tdc_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["levels"]) == 15
    assert float(printed["offset_ps"]) == pytest.approx(12, abs=4)


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tdc_post.main() != 0


def test_main_fails_on_garbled_data(tmp_path, monkeypatch):
    (tmp_path / "tdc.dat").write_text("time supply v(REF)\n0 1.8 nan\n1e-9 1.8 oops\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tdc_post.main() != 0
