# ============================================================================
# test_measure.py  Known answers for the shared waveform measurements
# ============================================================================

import math

import numpy as np
import pytest

from ustix import measure
from ustix.measure import MeasureError


def square(frequency, duration, delay=0.0, points=20000, high=1.8):
    time = np.linspace(0.0, duration, points)
    phase = (time - delay) * frequency
    values = np.where((phase % 1.0) < 0.5, high, 0.0)
    values[time < delay] = 0.0
    return time, values


def sine(frequency, duration, delay=0.0, points=40000):
    time = np.linspace(0.0, duration, points)
    return time, 0.9 + 0.9 * np.sin(2 * math.pi * frequency * (time - delay))


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def test_crossings_of_a_sine_fall_where_expected():
    time, values = sine(100e6, 50e-9)
    rising = measure.crossings(time, values, 0.9, "rise")
    falling = measure.crossings(time, values, 0.9, "fall")
    assert rising[0] == pytest.approx(10e-9, abs=2e-12)
    assert rising[1] == pytest.approx(20e-9, abs=2e-12)
    assert falling[0] == pytest.approx(5e-9, abs=2e-12)


def test_rising_and_falling_edges_are_not_swapped():
    time, values = square(100e6, 40e-9, delay=1e-9)
    rising = measure.crossings(time, values, 0.9, "rise")
    falling = measure.crossings(time, values, 0.9, "fall")
    assert rising[0] == pytest.approx(1e-9, abs=5e-12)
    assert falling[0] == pytest.approx(6e-9, abs=5e-12)


def test_frequency_of_a_known_clock():
    time, values = sine(730e6, 40e-9)
    assert measure.frequency(time, values, 0.9) == pytest.approx(730e6, rel=1e-4)


def test_frequency_tells_a_factor_of_two():
    time, values = sine(365e6, 40e-9)
    assert measure.frequency(time, values, 0.9) == pytest.approx(365e6, rel=1e-4)


def test_frequency_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.9)


def test_garbled_waveforms_fail():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.crossings(time, np.zeros(99), 0.9)
    values = np.zeros_like(time)
    values[5] = np.nan
    with pytest.raises(MeasureError):
        measure.crossings(time, values, 0.9)
    with pytest.raises(MeasureError):
        measure.crossings(time[::-1], np.zeros_like(time), 0.9)
    with pytest.raises(MeasureError):
        measure.crossings(time, np.zeros_like(time), 0.9, edge="both")


def test_periods_follow_the_clock():
    time, values = sine(500e6, 20e-9)
    assert np.allclose(measure.periods(time, values, 0.9), 2e-9, atol=2e-12)


# ----------------------------------------------------------------------------
# Phase between edge trains
# ----------------------------------------------------------------------------

def test_late_feedback_is_positive_and_early_negative():
    reference = np.arange(10) * 10e-9
    late = measure.phase_error(reference, reference[1:-1] + 200e-12)
    early = measure.phase_error(reference, reference[1:-1] - 150e-12)
    assert np.allclose(late, 200e-12)
    assert np.allclose(early, -150e-12)


def test_phase_error_pairs_the_nearest_edge():
    reference = np.arange(10) * 10e-9
    feedback = reference[2:5] + np.array([4e-9, -4e-9, 6e-9])
    error = measure.phase_error(reference, feedback)
    assert np.allclose(error, [4e-9, -4e-9, -4e-9])


def test_phase_error_needs_edges_in_order():
    with pytest.raises(MeasureError):
        measure.phase_error([1e-9], [1e-9])
    with pytest.raises(MeasureError):
        measure.phase_error([2e-9, 1e-9, 3e-9], [2e-9])
    with pytest.raises(MeasureError):
        measure.phase_error([1e-9, 2e-9], [5e-9])


def test_spacing_error_finds_a_late_phase_in_either_place():
    period = 1.6e-9
    ideal = [np.array([k * period / 8]) for k in range(8)]
    for late_phase in (2, 6):
        edges = [edge.copy() for edge in ideal]
        edges[late_phase] += 12e-12
        assert measure.edge_spacing_error(edges, period) == pytest.approx(12e-12)
    edges = [edge.copy() for edge in ideal]
    edges[3] -= 5e-12
    edges[5] += 9e-12
    assert measure.edge_spacing_error(edges, period) == pytest.approx(9e-12)
    edges[3] -= 10e-12
    assert measure.edge_spacing_error(edges, period) == pytest.approx(-15e-12)


# ----------------------------------------------------------------------------
# Tuning tables
# ----------------------------------------------------------------------------

def test_overlap_of_known_bands():
    bands = [(400.0, 500.0), (450.0, 560.0), (540.0, 640.0)]
    # 50 of 100, then 20 of 100
    assert measure.band_overlap_pct(bands) == pytest.approx(20.0)
    assert measure.band_overlap_pct(bands[:2]) == pytest.approx(50.0)


def test_overlap_picks_the_worst_pair_in_either_order():
    narrow_first = [(400.0, 500.0), (490.0, 600.0), (520.0, 640.0)]
    narrow_last = [(400.0, 500.0), (420.0, 520.0), (510.0, 620.0)]
    assert measure.band_overlap_pct(narrow_first) == pytest.approx(10.0)
    assert measure.band_overlap_pct(narrow_last) == pytest.approx(10.0)


def test_a_gap_between_bands_is_negative():
    assert measure.band_overlap_pct([(400.0, 500.0), (510.0, 610.0)]) == pytest.approx(-10.0)


def test_overlap_refuses_bad_tables():
    with pytest.raises(MeasureError):
        measure.band_overlap_pct([(400.0, 500.0)])
    with pytest.raises(MeasureError):
        measure.band_overlap_pct([(500.0, 600.0), (400.0, 550.0)])
    with pytest.raises(MeasureError):
        measure.band_overlap_pct([(400.0, 400.0), (390.0, 600.0)])


def test_fitted_gain_and_its_sign():
    codes = np.arange(0, 1024, 64)
    assert measure.fitted_gain(codes, 600e6 + 150e3 * codes) == pytest.approx(150e3)
    assert measure.fitted_gain(codes, 600e6 - 75e3 * codes) == pytest.approx(-75e3)
    with pytest.raises(MeasureError):
        measure.fitted_gain([5, 5], [1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.fitted_gain([1, 2, 3], [1.0, 2.0])


def test_largest_step_finds_a_carry_in_either_order():
    codes = np.arange(8)
    values = codes * 100.0
    values[4:] += 80.0
    assert measure.largest_step(codes, values) == pytest.approx(180.0)
    assert measure.largest_step(codes[::-1], values[::-1]) == pytest.approx(180.0)
    assert measure.largest_step([0, 2], [0.0, 300.0]) == pytest.approx(150.0)
    with pytest.raises(MeasureError):
        measure.largest_step([1, 1], [0.0, 1.0])


def test_inl_of_a_bowed_line():
    codes = np.arange(9)
    values = codes * 2.0
    values[4] += 1.0
    assert measure.inl(codes, values)[4] == pytest.approx(0.5)
    assert measure.inl(codes, -values)[4] == pytest.approx(0.5)


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def test_wrdata_is_read_by_name(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) v(b)\n 0 0.1 1.7\n 1e-9 1.7 0.1\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][1] == pytest.approx(0.1)


def test_missing_or_garbled_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat")
    short = tmp_path / "short.dat"
    short.write_text(" time v(a)\n 0 0.1\n 1e-9\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(short)
    words = tmp_path / "words.dat"
    words.write_text(" time v(a)\n 0 nan\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(words)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(MeasureError):
        measure.read_wrdata(empty)


RAW = """Title: * t
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xtop.a)\tvoltage
\t2\tv(xtop.b)\tvoltage
\t3\ti(v1)\tcurrent
Values:
 0\t1.0e-09
\t0.2
\t1.6
\t-1e-3

 1\t2.0e-09
\t1.7
\t0.1
\t-2e-3
"""


def test_raw_last_point_is_read_by_node(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    state = measure.read_raw_last(path)
    assert state == {"xtop.a": pytest.approx(1.7), "xtop.b": pytest.approx(0.1)}


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw_last(tmp_path / "absent.raw")
    short = tmp_path / "short.raw"
    short.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(MeasureError):
        measure.read_raw_last(short)
    words = tmp_path / "words.raw"
    words.write_text(RAW.replace("\t0.1\n", "\tnan\n"))
    with pytest.raises(MeasureError):
        measure.read_raw_last(words)
    headless = tmp_path / "headless.raw"
    headless.write_text(RAW.replace("Values:\n", ""))
    with pytest.raises(MeasureError):
        measure.read_raw_last(headless)


# ----------------------------------------------------------------------------
# Interval frequency and lagged gain
# ----------------------------------------------------------------------------

def test_cycle_phase_interpolates_between_edges():
    edges = np.array([1.0, 2.0, 4.0, 5.0])
    assert measure.cycle_phase(edges, [1.0, 1.5, 3.0, 5.0]) == pytest.approx([0.0, 0.5, 1.5, 3.0])
    with pytest.raises(MeasureError):
        measure.cycle_phase(edges, [0.5])
    with pytest.raises(MeasureError):
        measure.cycle_phase(edges[::-1], [2.0])


def test_interval_frequencies_follow_a_stepped_clock():
    # 700 MHz for 10 ns, then 710 MHz for 10 ns
    rate = np.where(np.arange(0, 20e-9, 1e-13) < 10e-9, 700e6, 710e6)
    phase = np.cumsum(rate) * 1e-13
    time = np.arange(0, 20e-9, 1e-13)
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    found = measure.interval_frequencies(edges, [2e-9, 10e-9, 18e-9])
    assert found == pytest.approx([700e6, 710e6], rel=1e-4)
    with pytest.raises(MeasureError):
        measure.interval_frequencies(edges, [10e-9, 2e-9])
    with pytest.raises(MeasureError):
        measure.interval_frequencies(edges, [2e-9])


def test_lagged_gain_separates_the_cycles():
    generator = np.random.default_rng(3)
    codes = generator.choice([-8.0, 8.0], 40)
    previous = np.concatenate([[0.0], codes[:-1]])
    values = 730e6 + 80e3 * codes + 30e3 * previous
    same, later = measure.lagged_gain(codes, values, lags=2)
    assert same == pytest.approx(80e3, rel=1e-6)
    assert later == pytest.approx(30e3, rel=1e-6)
    # the lags swapped give the gains swapped
    swapped = 730e6 + 30e3 * codes + 80e3 * previous
    assert measure.lagged_gain(codes, swapped)[0] == pytest.approx(30e3, rel=1e-6)
    # a falling response reads negative
    assert measure.lagged_gain(codes, 730e6 - 80e3 * codes)[0] == pytest.approx(-80e3, rel=1e-6)


def test_lagged_gain_leaves_a_drift_out():
    codes = np.tile([-8.0, -8.0, 8.0, 8.0, -8.0, 8.0, -8.0], 3)
    previous = np.concatenate([[0.0], codes[:-1]])
    drift = 27e3 * np.arange(codes.size)
    values = 730e6 + 105e3 * codes + 7e3 * previous + drift
    same, later = measure.lagged_gain(codes, values, lags=2, trend=True)
    assert same == pytest.approx(105e3, rel=1e-6)
    assert later == pytest.approx(7e3, rel=1e-4)
    # without the trend term the drift leaks into the gains
    assert abs(measure.lagged_gain(codes, values, lags=2)[0] - 105e3) > 10.0


def test_lagged_gain_refuses_flat_or_garbled_codes():
    with pytest.raises(MeasureError):
        measure.lagged_gain(np.full(20, 5.0), np.arange(20.0))
    with pytest.raises(MeasureError):
        measure.lagged_gain([1.0, -1.0, 1.0], [1.0, 2.0, 3.0])
    codes = np.tile([1.0, -1.0, -1.0, 1.0], 5)
    values = codes.copy()
    values[3] = np.nan
    with pytest.raises(MeasureError):
        measure.lagged_gain(codes, values)


# ----------------------------------------------------------------------------
# Divider cycles
# ----------------------------------------------------------------------------

def test_divider_cycles_count_clock_edges_and_delay():
    clock = np.arange(60) * 1.4e-9
    launch = [3, 10, 15, 23, 29]
    divider = clock[launch] + 0.3e-9
    counts, delays = measure.divider_cycles(clock, divider)
    assert list(counts) == [7, 5, 8, 6]
    assert delays == pytest.approx(np.full(5, 0.3e-9))
    # a divider edge on the clock edge itself belongs to the edge before
    counts, _ = measure.divider_cycles(clock, clock[launch])
    assert list(counts) == [7, 5, 8, 6]


def test_divider_cycles_refuse_short_or_disordered_trains():
    clock = np.arange(20) * 1.4e-9
    with pytest.raises(MeasureError):
        measure.divider_cycles(clock, [3e-9])
    with pytest.raises(MeasureError):
        measure.divider_cycles(clock, [9e-9, 3e-9])


# ----------------------------------------------------------------------------
# TDC thresholds and delay tables
# ----------------------------------------------------------------------------

def test_skew_thresholds_of_a_known_transfer():
    skews = np.arange(-200e-12, 201e-12, 10e-12)
    counts = np.clip(np.floor((skews + 105e-12) / 30e-12) + 0, 0, 7)
    thresholds = measure.skew_thresholds(skews, counts, 7)
    assert thresholds[0] == pytest.approx(-75e-12, abs=1e-15)
    assert np.diff(thresholds) == pytest.approx(np.full(6, 30e-12), abs=10e-12)
    # the sweep in the other order gives the same thresholds
    assert measure.skew_thresholds(skews[::-1], counts[::-1], 7) == pytest.approx(thresholds)


def test_skew_thresholds_refuse_a_sweep_that_misses_a_level():
    skews = np.arange(-50e-12, 51e-12, 10e-12)
    with pytest.raises(MeasureError):
        measure.skew_thresholds(skews, np.clip(np.round(skews / 30e-12) + 2, 0, 7), 7)
    with pytest.raises(MeasureError):
        measure.skew_thresholds(skews, np.full(skews.size, 2.5), 7)


def test_superposed_table_adds_bit_weights():
    weights = [1.0, 2.1, 3.9, 8.0]
    delays = {0: 100.0}
    delays.update({1 << bit: 100.0 + weight for bit, weight in enumerate(weights)})
    table = measure.superposed_table(delays, 4)
    assert table[0] == 100.0
    assert table[5] == pytest.approx(100.0 + 1.0 + 3.9)
    assert table[15] == pytest.approx(100.0 + sum(weights))
    del delays[4]
    with pytest.raises(MeasureError):
        measure.superposed_table(delays, 4)
