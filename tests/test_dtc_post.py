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
import dtc_schedule  # noqa: E402
from ustix.measure import MeasureError  # noqa: E402

VDD     = 1.8
PERIOD  = 1 / 700e6
MODULUS = 5
RAMP    = 40e-12
GRID    = 5e-12
D0      = 450e-12
LAUNCH  = dtc_schedule.DIV_LATE


# ----------------------------------------------------------------------------
# Synthetic bench waveforms
# ----------------------------------------------------------------------------

def segments(period=None, pairs=None):
    """The bench's segments, with the main segment's rate or pairs replaced."""
    result = [dict(segment) for segment in dtc_schedule.SEGMENTS]
    if period is not None:
        result[0]["mhz"] = 1e-6 / period
    if pairs is not None:
        result[0]["pairs"] = pairs
    return result


def pulses(time, rises, falls):
    """Logic waveform from sorted rise and fall times, with linear ramps."""
    points_t, points_v = [0.0], [0.0]
    for moment, level in sorted([(t, 1) for t in rises] + [(t, 0) for t in falls]):
        points_t += [moment - RAMP / 2, moment + RAMP / 2]
        points_v += [(1 - level) * VDD, level * VDD]
    points_t.append(time[-1] + 1)
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def waveforms(plan=None, fine=None, late=None, current=-600e-6, period=None, pairs=None):
    """Ideal DTC: FB at phase edge 4 + CSEL plus D0 plus fine(FSEL) after launch.

    late(segment, csel) delays one coarse code, in seconds.
    """
    plan = segments(period, pairs) if plan is None else plan
    fine = (lambda code: code * 1.2e-12) if fine is None else fine
    late = late or (lambda segment, code: 0.0)
    cycles, edges, start = [], [], 2e-9
    for segment in plan:
        step = 1e-6 / segment["mhz"]
        count = len(segment["pairs"])
        edges += list(start + step * np.arange(MODULUS * count))
        for index, pair in enumerate(segment["pairs"]):
            cycles.append((segment, step, start + index * MODULUS * step, pair))
        start += count * MODULUS * step
    time = np.arange(0, start + 2 * cycles[-1][1], GRID)
    edges = np.array(edges)
    periods = np.diff(np.append(edges, start))
    table = {"time": time}
    table["v(p0)"] = pulses(time, edges, edges + periods / 2)
    table["v(div)"] = pulses(time, [launch + segment["div"] * step for segment, step, launch, _ in cycles],
                             [launch + 3.2 * step for _, step, launch, _ in cycles])
    fb_rise = [launch + (4 + csel) * step / 8 + late(segment["name"], csel) + fine(fsel) + D0
               for segment, step, launch, (csel, fsel) in cycles]
    table["v(fb)"] = pulses(time, fb_rise, [launch + 4.5 * step for _, step, launch, _ in cycles])
    for name, width, index in [(dtc_post.CSEL_BITS, 4, 0), (dtc_post.FSEL_BITS, 8, 1)]:
        for position, column in enumerate(name):
            bit = width - 1 - position
            level = np.zeros_like(time)
            for _, step, launch, pair in cycles:
                inside = (time >= launch - step) & (time < launch + (MODULUS - 1) * step)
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
    result = dtc_post.figures(waveforms(late=lambda segment, code: 3e-12 * (segment == "main" and code == 9)))
    assert result["coarse_step_error_ps"] == pytest.approx(3.0, abs=0.05)


def test_reversed_coarse_order_gives_a_quarter_period():
    reversed_order = lambda segment, code: (15 - 2 * code) * PERIOD / 8 * (segment == "main")
    result = dtc_post.figures(waveforms(late=reversed_order))
    assert result["coarse_step_mean_ps"] == pytest.approx(-PERIOD / 8 * 1e12, abs=0.05)
    assert result["coarse_step_error_ps"] == pytest.approx(PERIOD / 4 * 1e12, abs=0.05)


def test_bowed_fine_curve_gives_its_inl():
    bow = lambda code: code * 1.2e-12 + 3.6e-12 * np.sin(np.pi * code / 255)
    result = dtc_post.figures(waveforms(fine=bow))
    assert result["fine_inl_lsb"] == pytest.approx(3.0, abs=0.05)
    assert result["fine_range_ps"] == pytest.approx(306.0, abs=0.05)


def test_period_follows_the_phases():
    result = dtc_post.figures(waveforms(period=1 / 600e6), segments(period=1 / 600e6))
    assert result["coarse_step_mean_ps"] == pytest.approx(1e12 / 600e6 / 8, abs=0.05)
    assert result["coarse_step_error_ps"] < 0.05


# A second segment at another rate and DIV delay, as the post script reads it
# for any segment after the main one
EXTRA = {"name": "fast", "mhz": 960.0, "div": 0.18, "pairs": [(0, 0), (0, 0), (1, 0), (14, 0), (15, 0)]}


def two_rates():
    return segments() + [EXTRA]


def test_another_rate_gives_its_period_and_delay():
    result = dtc_post.figures(waveforms(two_rates()), two_rates())
    assert result["period_fast_ps"] == pytest.approx(1e6 / 960, abs=0.05)
    assert result["coarse_error_fast_ps"] < 0.05
    assert result["div_delay_fast_ps"] == pytest.approx(0.18 * 1e6 / 960, abs=0.5)
    assert result["period_ps"] == pytest.approx(PERIOD * 1e12, abs=0.05)


def test_late_code_at_another_rate_stays_in_its_segment():
    late = lambda name, code: 4e-12 * (name == "fast" and code == 15)
    result = dtc_post.figures(waveforms(two_rates(), late=late), two_rates())
    assert result["coarse_error_fast_ps"] == pytest.approx(4.0, abs=0.05)
    assert result["coarse_step_error_ps"] < 0.05


def test_every_case_of_the_schedule_prints_its_coarse_error(ideal):
    for segment in dtc_schedule.SEGMENTS[1:]:
        assert ideal[f"coarse_error_{segment['name']}_ps"] < 0.05
        assert ideal[f"div_delay_{segment['name']}_ps"] == pytest.approx(
            segment["div"] * 1e6 / segment["mhz"], abs=0.5)


# A case at the same rate as the one before it has no settling pair, so its
# first pair is read and serves as its CSEL 0 reference.
SAME_RATE = {"name": "fast_early", "mhz": 960.0, "div": 0.18, "settle": False,
             "pairs": [(0, 0), (15, 0)]}


def test_first_pair_without_settling_is_read():
    plan = two_rates() + [SAME_RATE]
    late = lambda name, code: 3e-12 * (name == "fast_early" and code == 0)
    result = dtc_post.figures(waveforms(plan, late=late), plan)
    assert result["coarse_error_fast_early_ps"] == pytest.approx(3.0, abs=0.05)
    assert result["coarse_error_fast_ps"] < 0.05
    settled = dict(SAME_RATE, settle=True)
    with pytest.raises(MeasureError):
        dtc_post.figures(waveforms(plan, late=late), two_rates() + [settled])


def test_edge_a_whole_cycle_late_gives_a_period():
    step = 1e-6 / EXTRA["mhz"]
    late = lambda name, code: step * (name == "fast" and code == 0)
    result = dtc_post.figures(waveforms(two_rates(), late=late), two_rates())
    assert result["coarse_error_fast_ps"] == pytest.approx(step * 1e12, abs=0.1)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_reversed_fine_sense_fails():
    with pytest.raises(MeasureError):
        dtc_post.figures(waveforms(fine=lambda code: -code * 1.2e-12))


def test_missing_code_fails():
    pairs = [pair for pair in dtc_schedule.SEGMENTS[0]["pairs"] if pair != (7, 0)]
    with pytest.raises(MeasureError):
        dtc_post.figures(waveforms(pairs=pairs), segments(pairs=pairs))


def test_code_off_the_schedule_fails():
    pairs = [(8, 0) if pair == (7, 0) else pair for pair in dtc_schedule.SEGMENTS[0]["pairs"]]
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
