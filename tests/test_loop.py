# ============================================================================
# test_loop.py  Known answers for the loop bench's presets and verdict
# ============================================================================

import numpy as np
import pytest

from ustix import loop
from ustix.loop import ChannelError
from ustix.measure import MeasureError

VDD = 1.8


def clock(rising_edges, stop, high_time=5e-9, ramp=20e-12):
    points = [(0.0, 0.0)]
    for edge in rising_edges:
        points += [(edge - ramp / 2, 0.0), (edge + ramp / 2, VDD),
                   (edge + high_time - ramp / 2, VDD), (edge + high_time + ramp / 2, 0.0)]
    points.append((stop, 0.0))
    time, values = zip(*points)
    return np.array(time), np.array(values)


def resample(time, values, grid):
    return np.interp(grid, time, values)


def run_data(errors, lock_rise=None, lock_fall=None, code=7, current=-2e-3, release=30e-9):
    """A closed-loop run whose feedback trails the reference by errors[k] at cycle k."""
    period = 10e-9
    cycles = len(errors)
    stop = release + (cycles + 2) * period
    reference = release - 7e-9 + period * np.arange(cycles + 2)
    feedback = reference[1:cycles + 1] + np.asarray(errors)
    grid = np.union1d(
        np.linspace(0, stop, 20000),
        np.concatenate([reference - 1e-11, reference + 1e-11, feedback - 1e-11, feedback + 1e-11]),
    )
    grid = grid[(grid >= 0) & (grid <= stop)]
    data = {"time": grid}
    data["v(REF)"] = resample(*clock(reference, stop), grid)
    data["v(FB)"] = resample(*clock(feedback, stop), grid)
    lock = np.zeros_like(grid)
    if lock_rise is not None:
        lock[grid >= release + lock_rise] = VDD
    if lock_fall is not None:
        lock[grid >= release + lock_fall] = 0.0
    data["v(lock_a)"] = lock
    for bit in range(4):
        data[f"v(code{bit}_a)"] = np.full_like(grid, VDD * ((code >> bit) & 1))
    data["i(Vdd)"] = np.full_like(grid, current)
    return data


def verdict(data, step=30e-12):
    return loop.lock_verdict(data, VDD / 2, 30e-9, step, 100, 3, 100e6)


# ----------------------------------------------------------------------------
# Presets
# ----------------------------------------------------------------------------

def test_band_nearest_the_target_from_either_side():
    centres = [450e6, 500e6, 560e6, 620e6, 690e6]
    assert loop.pick_band(centres, 600e6) == 3
    assert loop.pick_band(centres, 575e6) == 2
    assert loop.pick_band(centres, 440e6) == 0


def test_band_out_of_reach_fails():
    with pytest.raises(ChannelError):
        loop.pick_band([450e6, 500e6, 560e6], 700e6)
    with pytest.raises(ChannelError):
        loop.pick_band([450e6], 450e6)
    with pytest.raises(ChannelError):
        loop.pick_band([450e6, float("nan")], 450e6)


def test_fine_preset_on_a_known_line():
    codes = [256, 512, 768]
    line = [700e6 + 150e3 * (code - 512) for code in codes]
    assert loop.preset_fine(codes, line, 701.5e6) == 522
    half = [700e6 + 75e3 * (code - 512) for code in codes]
    assert loop.preset_fine(codes, half, 701.5e6) == 532


def test_fine_preset_refuses_a_falling_or_short_band():
    codes = [256, 512, 768]
    with pytest.raises(ChannelError):
        loop.preset_fine(codes, [710e6, 700e6, 690e6], 700e6)
    with pytest.raises(ChannelError):
        loop.preset_fine(codes, [690e6, 700e6, 710e6], 800e6)
    with pytest.raises(ChannelError):
        loop.preset_fine([512], [700e6], 700e6)


def test_gains_follow_the_normalisation():
    kp, ki = loop.kp_ki_codes(1 / 730e6, 30e-12, 150e3, 10e-9)
    assert (kp, ki) == (40, 30)
    kp_double, ki_double = loop.kp_ki_codes(1 / 730e6, 30e-12, 300e3, 10e-9)
    assert kp_double == 20 and ki_double == 15
    with pytest.raises(ChannelError):
        loop.kp_ki_codes(1 / 730e6, 30e-12, 1e3, 10e-9)
    with pytest.raises(ChannelError):
        loop.kp_ki_codes(1 / 730e6, -30e-12, 150e3, 10e-9)


def test_code_bits_most_significant_first():
    assert loop.code_bits(10, 4) == [1, 0, 1, 0]
    assert loop.code_bits(1, 4) == [0, 0, 0, 1]
    with pytest.raises(ChannelError):
        loop.code_bits(16, 4)


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

def settling(cycles=150, start=200e-12, tau=10):
    return start * np.exp(-np.arange(cycles) / tau)


def test_a_settling_loop_is_locked():
    errors = settling()
    result = verdict(run_data(errors, lock_rise=500e-9))
    assert result["locked"] == 1
    # 200 ps falls below 90 ps after ln(200/90)*10 = 8 cycles
    assert result["settle"] == pytest.approx(3e-9 + 8 * 10e-9 + 200e-12 * np.exp(-0.8), abs=1e-12)
    assert result["errors"][0] == pytest.approx(200e-12, abs=1e-13)
    assert abs(result["final_error"]) < 1e-12
    assert result["peak_code"] == 0
    assert result["supply_current"] == pytest.approx(2e-3)


def test_the_start_error_is_read_at_the_first_steady_cycle():
    # two reset cycles off the reference period, then the loop's own; the
    # edge after the reset cycles still starts a long cycle, so the first
    # edge with a steady cycle on both sides is the one after it
    errors = np.concatenate([[2.5e-9, -0.5e-9], settling(start=150e-12)])
    result = verdict(run_data(errors, lock_rise=500e-9))
    assert result["start_error"] == pytest.approx(150e-12 * np.exp(-0.1), abs=1e-13)
    assert verdict(run_data(-errors, lock_rise=500e-9))["start_error"] == pytest.approx(
        -150e-12 * np.exp(-0.1), abs=1e-13)
    # a run with no steady cycle has no start error, but still a verdict
    wild = verdict(run_data(np.tile([1.5e-9, -1.5e-9], 75), lock_rise=500e-9))
    assert np.isnan(wild["start_error"]) and wild["locked"] == 0
    # without reset cycles the first steady edge is the second one
    assert verdict(run_data(settling(), lock_rise=500e-9))["start_error"] == pytest.approx(
        200e-12 * np.exp(-0.1), abs=1e-13)


def test_an_early_feedback_edge_reads_negative():
    result = verdict(run_data(-settling(), lock_rise=500e-9))
    assert result["errors"][0] == pytest.approx(-200e-12, abs=1e-13)
    assert result["locked"] == 1


def test_a_standing_error_beyond_three_steps_is_not_locked():
    errors = np.full(150, 100e-12)
    result = verdict(run_data(errors, lock_rise=500e-9))
    assert result["locked"] == 0
    assert result["final_error"] == pytest.approx(100e-12, abs=1e-13)
    # the same error is inside three steps of 40 ps
    assert verdict(run_data(errors, lock_rise=500e-9), step=40e-12)["locked"] == 1


def test_a_lock_flag_that_falls_or_never_rises_is_not_locked():
    errors = settling()
    assert verdict(run_data(errors, lock_rise=300e-9, lock_fall=900e-9))["locked"] == 0
    assert verdict(run_data(errors))["locked"] == 0


def test_the_peak_code_reads_either_side_of_mid():
    errors = settling()
    assert verdict(run_data(errors, lock_rise=500e-9, code=10))["peak_code"] == 3
    assert verdict(run_data(errors, lock_rise=500e-9, code=5))["peak_code"] == 2


def test_a_short_or_incomplete_run_fails():
    data = run_data(settling(50), lock_rise=200e-9)
    with pytest.raises(MeasureError):
        verdict(data)
    data = run_data(settling(), lock_rise=500e-9)
    del data["v(lock_a)"]
    with pytest.raises(MeasureError):
        verdict(data)
    data = run_data(settling(), lock_rise=500e-9)
    del data["v(code2_a)"]
    with pytest.raises(MeasureError):
        verdict(data)


# ----------------------------------------------------------------------------
# Tuning segments and the reference's placement
# ----------------------------------------------------------------------------

def segments_of(frequencies, length=10e-9):
    time = np.linspace(0, length * len(frequencies), 200000)
    frequency = np.asarray(frequencies)[np.minimum((time // length).astype(int), len(frequencies) - 1)]
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    return time, np.sin(2 * np.pi * phase + 0.3)


def test_segment_frequencies_follow_each_segment():
    time, values = segments_of([600e6, 900e6, 450e6])
    found = loop.segment_frequencies(time, values, 0.0, [0.0, 10e-9, 20e-9], 10e-9, 1.5e-9)
    assert found == pytest.approx([600e6, 900e6, 450e6], rel=2e-3)


def test_a_short_segment_fails():
    time, values = segments_of([100e6])
    with pytest.raises(MeasureError):
        loop.segment_frequencies(time, values, 0.0, [0.0], 10e-9, 1.5e-9)


def test_reference_lands_the_given_error_before_the_first_steady_edge():
    # two reset cycles of 13.7 ns, then steady 10 ns cycles
    feedback = np.array([8.8, 22.5, 36.2, 50.0, 60.05, 70.1, 80.12]) * 1e-9
    reference = np.array([0.1, 10.1, 20.1]) * 1e-9
    delay = loop.reference_delay(feedback, reference, 5e-9, 10e-9, 200e-12)
    # pin crossing = delay + 0.1 ns, lands 200 ps before the edge at 60.05 ns
    assert delay == pytest.approx(9.75e-9, abs=1e-13)
    early = loop.reference_delay(feedback, reference, 5e-9, 10e-9, -300e-12)
    assert early == pytest.approx(0.25e-9, abs=1e-13)


def test_reference_placement_counts_the_probe_delay():
    feedback = np.array([8.8, 22.5, 36.2, 50.0, 60.05, 70.1, 80.12]) * 1e-9
    reference = np.array([2.1, 12.1]) * 1e-9
    delay = loop.reference_delay(feedback, reference, 5e-9, 10e-9, 200e-12, probe_delay=2e-9)
    assert delay == pytest.approx(9.75e-9, abs=1e-13)


def test_no_steady_cycle_fails():
    feedback = np.array([8.8, 22.5, 36.2, 50.0]) * 1e-9
    with pytest.raises(MeasureError):
        loop.reference_delay(feedback, [0.1e-9], 5e-9, 10e-9, 200e-12)
    with pytest.raises(MeasureError):
        loop.reference_delay(np.array([60.05, 70.1, 80.12]) * 1e-9, [], 5e-9, 10e-9, 200e-12)
