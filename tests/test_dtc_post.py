# ============================================================================
# test_dtc_post.py  Tests of the DTC bench measurements
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dtc_post  # noqa: E402
from ustix.measure import MeasureError  # noqa: E402

VDD     = 1.8
PERIOD  = 1 / 700e6
MODULUS = 5
RAMP    = 40e-12
GRID    = 5e-12
D0      = 450e-12
LAUNCH  = 0.2


# ----------------------------------------------------------------------------
# Synthetic bench waveforms
# ----------------------------------------------------------------------------

def schedule():
    """Code pairs (CSEL, FSEL) a DIV cycle, as the bench orders them."""
    pairs = [(0, 0), (0, 0)] + [(code, 0) for code in range(16)]
    pairs += [(0, code) for code in dtc_post.CARRIES[1:]] + [(0, 85), (0, 170), (0, 254)]
    return pairs + [(15, 255), (0, 0)]


def pulses(time, rises, falls):
    """Logic waveform from sorted rise and fall times, with linear ramps."""
    points_t, points_v = [0.0], [0.0]
    for moment, level in sorted([(t, 1) for t in rises] + [(t, 0) for t in falls]):
        points_t += [moment - RAMP / 2, moment + RAMP / 2]
        points_v += [(1 - level) * VDD, level * VDD]
    points_t.append(time[-1] + 1)
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def waveforms(pairs=None, fine=None, coarse_error=None, current=-600e-6, period=PERIOD):
    """Ideal DTC: FB at phase edge 4 + CSEL plus D0 plus fine(FSEL) after launch."""
    pairs = schedule() if pairs is None else pairs
    fine = (lambda code: code * 1.2e-12) if fine is None else fine
    coarse_error = coarse_error or {}
    cycle = MODULUS * period
    first = 2e-9
    stop = first + len(pairs) * cycle + 2 * period
    time = np.arange(0, stop, GRID)
    table = {"time": time}
    edges = first + period * np.arange(int((stop - first) / period))
    table["v(p0)"] = pulses(time, edges, edges + period / 2)
    launches = first + cycle * np.arange(len(pairs))
    table["v(div)"] = pulses(time, launches + LAUNCH * period, launches + 3.2 * period)
    fb_rise = [launch + (4 + csel) * period / 8 + coarse_error.get(csel, 0.0) + fine(fsel) + D0
               for launch, (csel, fsel) in zip(launches, pairs)]
    table["v(fb)"] = pulses(time, fb_rise, [launch + 4.5 * period for launch in launches])
    for name, width, index in [(dtc_post.CSEL_BITS, 4, 0), (dtc_post.FSEL_BITS, 8, 1)]:
        for position, column in enumerate(name):
            bit = width - 1 - position
            level = np.zeros_like(time)
            for launch, pair in zip(launches, pairs):
                inside = (time >= launch - period) & (time < launch + cycle - period)
                level[inside] = VDD * ((pair[index] >> bit) & 1)
            table[column] = level
    table["i(vdtc)"] = np.full_like(time, current)
    return table


@pytest.fixture(scope="module")
def ideal():
    return dtc_post.figures(waveforms())


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_coarse_steps_are_an_eighth(ideal):
    assert ideal["coarse_step_mean_ps"] == pytest.approx(PERIOD / 8 * 1e12, abs=0.05)
    assert ideal["coarse_step_error_ps"] < 0.05
    assert ideal["coarse_span_ps"] == pytest.approx(15 * PERIOD / 8 * 1e12, abs=0.1)


def test_fine_range_step_and_offset(ideal):
    assert ideal["fine_range_ps"] == pytest.approx(255 * 1.2, abs=0.05)
    assert ideal["fine_step_ps"] == pytest.approx(1.2, abs=0.001)
    assert ideal["fine_inl_lsb"] < 0.01
    assert ideal["d0_ps"] == pytest.approx((0.5 - LAUNCH) * PERIOD * 1e12 + D0 * 1e12, abs=0.1)
    assert ideal["d0_phase_ps"] == pytest.approx(D0 * 1e12, abs=0.1)
    assert ideal["repeat_error_ps"] < 0.05


def test_period_current_and_rise_time(ideal):
    assert ideal["period_ps"] == pytest.approx(PERIOD * 1e12, abs=0.05)
    assert ideal["supply_ua"] == pytest.approx(600, rel=1e-6)
    assert ideal["power_uw"] == pytest.approx(600 * VDD, rel=1e-3)
    assert ideal["fb_rise_ps"] == pytest.approx(0.6 * RAMP * 1e12, abs=0.5)


def test_one_late_coarse_code_gives_its_error():
    result = dtc_post.figures(waveforms(coarse_error={9: 3e-12}))
    assert result["coarse_step_error_ps"] == pytest.approx(3.0, abs=0.05)


def test_reversed_coarse_order_gives_a_quarter_period():
    reversed_order = {code: (15 - 2 * code) * PERIOD / 8 for code in range(16)}
    result = dtc_post.figures(waveforms(coarse_error=reversed_order))
    assert result["coarse_step_mean_ps"] == pytest.approx(-PERIOD / 8 * 1e12, abs=0.05)
    assert result["coarse_step_error_ps"] == pytest.approx(PERIOD / 4 * 1e12, abs=0.05)


def test_bowed_fine_curve_gives_its_inl():
    bow = lambda code: code * 1.2e-12 + 3.6e-12 * np.sin(np.pi * code / 255)
    result = dtc_post.figures(waveforms(fine=bow))
    assert result["fine_inl_lsb"] == pytest.approx(3.0, abs=0.05)
    assert result["fine_range_ps"] == pytest.approx(306.0, abs=0.05)


def test_period_follows_the_phases():
    result = dtc_post.figures(waveforms(period=1 / 600e6))
    assert result["coarse_step_mean_ps"] == pytest.approx(1e12 / 600e6 / 8, abs=0.05)
    assert result["coarse_step_error_ps"] < 0.05


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_reversed_fine_sense_fails():
    with pytest.raises(MeasureError):
        dtc_post.figures(waveforms(fine=lambda code: -code * 1.2e-12))


def test_missing_code_fails():
    pairs = [pair for pair in schedule() if pair != (7, 0)]
    with pytest.raises(MeasureError):
        dtc_post.figures(waveforms(pairs=pairs))


def test_missing_fb_edge_fails():
    table = waveforms()
    table["v(fb)"] = np.where(table["time"] > 60e-9, 0.0, table["v(fb)"])
    with pytest.raises(MeasureError):
        dtc_post.figures(table)


def test_code_between_levels_fails():
    table = waveforms()
    table["v(csel2)"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(MeasureError):
        dtc_post.figures(table)


def write(folder, table, columns=None):
    columns = list(table) if columns is None else columns
    data = np.column_stack([table[name] for name in columns])
    with open(folder / "dtc.dat", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "dtc_post.py")],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_script_prints_the_figures(tmp_path):
    write(tmp_path, waveforms())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(printed["fine_range_ps"]) == pytest.approx(306.0, abs=0.1)
    assert float(printed["d0_ps"]) > 0


def test_script_fails_without_data(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_script_fails_on_a_missing_column(tmp_path):
    table = waveforms()
    write(tmp_path, table, [name for name in table if name != "v(fb)"])
    assert run_post(tmp_path).returncode != 0


def test_script_fails_on_garbled_data(tmp_path):
    (tmp_path / "dtc.dat").write_text("time v(p0)\n0 0\n1e-9 x\n")
    assert run_post(tmp_path).returncode != 0
