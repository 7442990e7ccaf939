# ============================================================================
# test_model_analysis.py  Known answers for the model's measurements
# ============================================================================

import math

import numpy as np
import pytest

from model import analysis
from model.analysis import AnalysisError

CARRIER = 750e6


def clock(tie_values, period=1 / CARRIER):
    return np.arange(len(tie_values)) * period + 3e-9 + np.asarray(tie_values)


# ----------------------------------------------------------------------------
# Bandwidth and peaking
# ----------------------------------------------------------------------------

def second_order(frequencies, natural, damping):
    s = 1j * 2 * math.pi * frequencies
    omega = 2 * math.pi * natural
    return np.abs(omega**2 / (s**2 + 2 * damping * omega * s + omega**2))


@pytest.mark.parametrize("damping", [0.3, 0.5, 0.9])
def test_second_order_bandwidth_and_peaking(damping):
    natural = 4e6
    frequencies = np.logspace(5, 8, 4000)
    bandwidth, peaking = analysis.bandwidth_peaking(frequencies, second_order(frequencies, natural, damping))
    expected = natural * math.sqrt(1 - 2 * damping**2 + math.sqrt(4 * damping**4 - 4 * damping**2 + 2))
    assert bandwidth == pytest.approx(expected, rel=0.005)
    if damping < 1 / math.sqrt(2):
        assert peaking == pytest.approx(-20 * math.log10(2 * damping * math.sqrt(1 - damping**2)), abs=0.02)
    else:
        assert peaking == pytest.approx(0.0, abs=1e-9)


def test_bandwidth_needs_the_fall():
    frequencies = np.logspace(5, 6, 50)
    with pytest.raises(AnalysisError):
        analysis.bandwidth_peaking(frequencies, second_order(frequencies, 4e6, 0.5))


def test_bandwidth_fails_on_garbled_input():
    with pytest.raises(AnalysisError):
        analysis.bandwidth_peaking([1.0, 2.0, float("nan"), 4.0], [1.0, 0.9, 0.5, 0.1])
    with pytest.raises(AnalysisError):
        analysis.bandwidth_peaking([4.0, 3.0, 2.0, 1.0], [1.0, 0.9, 0.5, 0.1])


def test_design_loop_gives_its_bandwidth():
    frequencies = np.logspace(5, math.log10(49e6), 3000)
    response = analysis.closed_loop(frequencies, analysis.PROPORTIONAL, analysis.INTEGRAL, 10e-9)
    bandwidth, peaking = analysis.bandwidth_peaking(frequencies, np.abs(response))
    assert bandwidth == pytest.approx(4.59e6, rel=0.005)
    assert peaking == pytest.approx(1.79, abs=0.03)


def test_integral_path_runs_a_cycle_behind():
    # with both paths at z^-2 the loop gives 4.82 MHz and 1.66 dB, and with
    # the delays swapped 6.54 MHz and 1.97 dB
    frequencies = np.array([1e6, 4e6, 20e6])
    gain = analysis.loop_gain(frequencies, 0.17, 0.008, 10e-9)
    z = np.exp(2j * math.pi * frequencies * 10e-9)
    expected = (0.17 * z**-2 + 0.008 * z**-3 / (1 - 1 / z)) / (1 - 1 / z)
    assert gain == pytest.approx(expected, rel=1e-12)
    swapped = (0.17 * z**-3 + 0.008 * z**-2 / (1 - 1 / z)) / (1 - 1 / z)
    assert np.all(np.abs(gain - swapped) > 0.01 * np.abs(gain))


@pytest.mark.parametrize("gain", [0.6, 1.0, 1.4])
def test_fit_recovers_the_gain(gain):
    frequencies = np.array([1e6, 2e6, 3e6, 4.5e6, 6e6, 8e6, 12e6])
    measured = analysis.closed_loop(frequencies, gain * 0.17, gain * 0.008, 10e-9)
    noise = np.random.default_rng(1).normal(0, 0.01, (2, frequencies.size))
    fitted = analysis.fit_gain(frequencies, measured + noise[0] + 1j * noise[1], 0.17, 0.008, 10e-9)
    assert fitted == pytest.approx(gain, rel=0.05)


def test_tone_responses_read_amplitude_and_sign():
    times = np.arange(4000) * 10e-9
    record = (20e-12 * np.sin(2 * math.pi * 1e6 * times)
              - 5e-12 * np.cos(2 * math.pi * 3e6 * times) + 1e-15 * times / 10e-9 + 7e-12)
    tones = analysis.tone_responses(times, record, [1e6, 3e6])
    assert tones[0] == pytest.approx(20e-12, abs=1e-14)
    assert tones[1] == pytest.approx(-5e-12j, abs=1e-14)


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def test_jitter_of_white_tie():
    rate = CARRIER
    sigma = 2e-12
    error = np.random.default_rng(2).normal(0, sigma, 1 << 18)
    jitter = analysis.jitter_rms(clock(error), 10e3, 50e6)
    # white TIE spreads sigma^2 evenly up to rate/2
    expected = sigma * math.sqrt((50e6 - 10e3) / (rate / 2))
    assert jitter == pytest.approx(expected, rel=0.05)


def test_jitter_of_a_tone_inside_and_outside_the_band():
    count = 1 << 18
    times = np.arange(count) / CARRIER
    inside = 3e-12 * np.sin(2 * math.pi * 5e6 * times)
    outside = 3e-12 * np.sin(2 * math.pi * 120e6 * times)
    assert analysis.jitter_rms(clock(inside)) == pytest.approx(3e-12 / math.sqrt(2), rel=0.03)
    assert analysis.jitter_rms(clock(outside)) < 0.1e-12


def test_jitter_needs_a_long_record():
    with pytest.raises(AnalysisError):
        analysis.jitter_rms(clock(np.zeros(5000)), 10e3, 50e6)


def test_jitter_fails_on_garbled_edges():
    edges = clock(np.zeros(1 << 17))
    edges[100] = edges[99]
    with pytest.raises(AnalysisError):
        analysis.jitter_rms(edges)
    with pytest.raises(AnalysisError):
        analysis.jitter_rms([])


# ----------------------------------------------------------------------------
# Spurs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level", [-30.0, -45.0])
def test_spur_of_a_known_tone(level):
    count = 1 << 17
    times = np.arange(count) / CARRIER
    amplitude = 10 ** (level / 20) / (math.pi * CARRIER)
    offset = 300e3
    error = amplitude * np.sin(2 * math.pi * offset * times)
    assert analysis.spur_dbc(clock(error), [offset]) == pytest.approx(level, abs=0.3)
    assert analysis.spur_dbc(clock(error), [offset * 3]) < level - 30


def test_spur_picks_the_larger_tone_in_either_order():
    count = 1 << 17
    times = np.arange(count) / CARRIER
    unit = 1 / (math.pi * CARRIER)
    for first, second in ((-40.0, -33.0), (-33.0, -40.0)):
        error = (10 ** (first / 20) * unit * np.sin(2 * math.pi * 200e3 * times)
                 + 10 ** (second / 20) * unit * np.sin(2 * math.pi * 900e3 * times))
        assert analysis.spur_dbc(clock(error), [200e3, 900e3]) == pytest.approx(-33.0, abs=0.3)


def test_spur_offsets_fold_about_half_the_reference():
    # 0.3 is written as 314573 * 2^-20
    word = round(0.3 * 2**20)
    assert analysis.spur_offsets(word, 100e6, 2) == [
        pytest.approx(100e6 * word / 2**20, abs=1e-6),
        pytest.approx(100e6 * (2**20 - 2 * word) / 2**20, abs=1e-6)]
    assert analysis.spur_offsets(2**20 - 2**10, 100e6, 1) == [pytest.approx(100e6 / 1024)]
    with pytest.raises(AnalysisError):
        analysis.spur_offsets(0, 100e6)


def test_spur_offsets_of_a_third_come_from_the_written_word():
    # a third is written as 349525 * 2^-20, so its third harmonic lies at
    # 100 MHz / 2^20 and not at the carrier
    offsets = analysis.spur_offsets(349525, 100e6, 3)
    assert offsets[0] == pytest.approx(95.367431640625, abs=1e-9)
    assert offsets[1:] == [pytest.approx(100e6 * 349525 / 2**20, abs=1e-6),
                           pytest.approx(100e6 * (2**20 - 2 * 349525) / 2**20, abs=1e-6)]


def test_spur_offsets_of_a_small_fraction_scale_with_the_harmonic():
    offsets = analysis.spur_offsets(2**10, 100e6, 8)
    assert offsets == [pytest.approx(k * 100e6 / 1024) for k in range(1, 9)]


def test_spur_offsets_refuse_a_float_or_a_word_out_of_range():
    for word in (0.3, 1 / 3, 2**20, -1, True, "349525"):
        with pytest.raises(AnalysisError):
            analysis.spur_offsets(word, 100e6)
    with pytest.raises(AnalysisError):
        analysis.spur_offsets(349525, 0.0)


def test_spur_of_a_third_fails_on_a_record_too_short_for_95_hz():
    times = np.arange(1 << 15) / CARRIER
    error = 1e-13 * np.sin(2 * math.pi * 100e6 * 349525 / 2**20 * times)
    with pytest.raises(AnalysisError):
        analysis.spur_dbc(clock(error), analysis.spur_offsets(349525, 100e6))


def test_spur_offset_beyond_the_record_fails():
    with pytest.raises(AnalysisError):
        analysis.spur_dbc(clock(np.zeros(4096)), [10e3])


def test_offsets_in_reach_split_at_eight_bins_and_nyquist():
    edges = clock(np.zeros(1 << 15))
    resolution = CARRIER / (1 << 15)
    reached, beyond = analysis.offsets_in_reach(edges, [95.4, 9 * resolution, 7 * resolution, 300e3, 1e9])
    assert reached == [9 * resolution, 300e3]
    assert beyond == [95.4, 7 * resolution, 1e9]


def test_offsets_in_reach_fail_on_garbled_edges():
    edges = clock(np.zeros(4096))
    edges[10] = edges[9]
    with pytest.raises(AnalysisError):
        analysis.offsets_in_reach(edges, [300e3])
    with pytest.raises(AnalysisError):
        analysis.offsets_in_reach([], [300e3])


# ----------------------------------------------------------------------------
# Worst of a set
# ----------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert analysis.worst([3.0, 7.0]) == 7.0
    assert analysis.worst([7.0, 3.0]) == 7.0
    assert analysis.worst([(-40, "a"), (-33, "b")], key=lambda item: item[0]) == (-33, "b")
    assert analysis.worst([(-33, "b"), (-40, "a")], key=lambda item: item[0]) == (-33, "b")


def test_worst_fails_on_empty_or_garbled():
    with pytest.raises(AnalysisError):
        analysis.worst([])
    with pytest.raises(AnalysisError):
        analysis.worst([1.0, float("nan")])
