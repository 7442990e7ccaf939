# ============================================================================
# analysis.py  Loop response, jitter and spur measurements
# ============================================================================

import math

import numpy as np
from scipy import optimize, signal

PROPORTIONAL = 0.17
INTEGRAL     = 0.008


class AnalysisError(ValueError):
    """A record that cannot give the figure asked for."""


def _record(values, name, least=8):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise AnalysisError(f"{name} needs {least} samples or more")
    if not np.all(np.isfinite(values)):
        raise AnalysisError(f"{name} holds a value that is not finite")
    return values


# ----------------------------------------------------------------------------
# Time interval error
# ----------------------------------------------------------------------------

def tie(edges):
    """TIE of a run of edges against its least-squares ideal grid.

    Returns the TIE in seconds and the grid's period.
    """
    edges = _record(edges, "edges")
    if np.any(np.diff(edges) <= 0):
        raise AnalysisError("edges must rise strictly")
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    return edges - (intercept + slope * index), slope


def psd(samples, rate):
    """One-sided PSD of a sampled record, Hann window, in units^2/Hz."""
    samples = _record(samples, "samples")
    if not rate > 0:
        raise AnalysisError("rate must be positive")
    samples = samples - np.mean(samples)
    window = np.hanning(samples.size)
    spectrum = np.fft.rfft(samples * window)
    density = 2 * np.abs(spectrum) ** 2 / (rate * np.sum(window**2))
    density[0] /= 2
    return np.fft.rfftfreq(samples.size, 1 / rate), density


def integrated(frequencies, density, low, high):
    """Integral of a PSD from low to high, with partial end bins."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.size < 2 or frequencies.shape != density.shape:
        raise AnalysisError("frequencies and density must match")
    if not (0 < low < high <= frequencies[-1]):
        raise AnalysisError(f"band {low:g} to {high:g} Hz lies outside the record")
    resolution = frequencies[1] - frequencies[0]
    if low < 2 * resolution:
        raise AnalysisError(f"record too short for {low:g} Hz (resolution {resolution:g} Hz)")
    edges_low = frequencies - resolution / 2
    edges_high = frequencies + resolution / 2
    overlap = np.clip(np.minimum(edges_high, high) - np.maximum(edges_low, low), 0, None)
    return float(np.sum(density * overlap))


def jitter_rms(edges, low=10e3, high=50e6):
    """Integrated rms jitter of a clock's edges in seconds."""
    error, period = tie(edges)
    frequencies, density = psd(error, 1 / period)
    return math.sqrt(integrated(frequencies, density, low, high))


# ----------------------------------------------------------------------------
# Spurs
# ----------------------------------------------------------------------------

def spur_offsets(fraction_word, reference, harmonics=8, bits=20):
    """Offsets in Hz at which a written fraction puts its spurs.

    The offsets come from the integer word that the register holds, not
    from the fraction asked for. A third, for example, is written as
    349525 * 2^-20, so its third harmonic lies at reference / 2^20 (95 Hz)
    and not at the carrier.
    """
    if isinstance(fraction_word, bool) or not isinstance(fraction_word, (int, np.integer)):
        raise AnalysisError(f"the fraction must be given as its {bits}-bit word, not {fraction_word!r}")
    modulus = 1 << bits
    if not 0 <= fraction_word < modulus:
        raise AnalysisError(f"fraction word {fraction_word} lies outside 0 to 2^{bits} - 1")
    if not reference > 0:
        raise AnalysisError("the reference frequency must be positive")
    offsets = set()
    for harmonic in range(1, harmonics + 1):
        part = (harmonic * int(fraction_word)) % modulus
        folded = min(part, modulus - part)
        if folded:
            offsets.add(folded * reference / modulus)
    if not offsets:
        raise AnalysisError(f"fraction word {fraction_word} gives no fractional spur")
    return sorted(offsets)


def offsets_in_reach(edges, offsets):
    """Offsets that a record of these edges resolves, and those that it does not.

    spur_dbc reads a tone only from 8 bins above the carrier up to the
    Nyquist rate of the edges.
    """
    error, period = tie(edges)
    frequencies = np.fft.rfftfreq(error.size, period)
    least, most = 8 * frequencies[1], frequencies[-1]
    reached = [offset for offset in offsets if least <= offset <= most]
    return reached, [offset for offset in offsets if not least <= offset <= most]


def spur_dbc(edges, offsets, bins=3):
    """Largest sideband in dBc at the given offsets of a clock's edges.

    A sinusoidal TIE of amplitude A at offset f gives each sideband the
    level 20 log10(pi f0 A). The amplitude is read from the flat-top
    windowed spectrum, its largest bin within a few bins of each offset.
    """
    error, period = tie(edges)
    carrier = 1 / period
    window = signal.windows.flattop(error.size, sym=False)
    spectrum = np.fft.rfft((error - np.mean(error)) * window)
    amplitude = 2 * np.abs(spectrum) / np.sum(window)
    frequencies = np.fft.rfftfreq(error.size, period)
    resolution = frequencies[1]
    worst = -math.inf
    for offset in offsets:
        if offset < 8 * resolution or offset > frequencies[-1]:
            raise AnalysisError(f"offset {offset:g} Hz lies outside the record's reach")
        centre = int(round(offset / resolution))
        low, high = max(centre - bins, 1), min(centre + bins + 1, amplitude.size)
        tone = amplitude[low:high].max()
        worst = max(worst, 20 * math.log10(max(math.pi * carrier * tone, 1e-30)))
    return worst


# ----------------------------------------------------------------------------
# Loop response
# ----------------------------------------------------------------------------

def tone_responses(times, deviation, frequencies):
    """Complex amplitude of each tone in a sampled record, jointly fitted.

    The record may carry a constant and a linear drift, which are fitted
    with the tones.
    """
    times = _record(times, "times")
    deviation = _record(deviation, "deviation")
    if times.shape != deviation.shape:
        raise AnalysisError("times and deviation must match")
    columns = [np.ones_like(times), times - times[0]]
    for frequency in frequencies:
        columns += [np.sin(2 * math.pi * frequency * times), np.cos(2 * math.pi * frequency * times)]
    design = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(design, deviation, rcond=None)
    tones = solution[2:].reshape(-1, 2)
    return tones[:, 0] + 1j * tones[:, 1]


def loop_gain(frequencies, proportional, integral, period):
    """Open-loop gain, proportional path z^-2 and integral path a cycle later."""
    z = np.exp(1j * 2 * math.pi * np.asarray(frequencies, dtype=float) * period)
    accumulate = 1 / (1 - 1 / z)
    return (proportional * z**-2 + integral * z**-3 * accumulate) * accumulate


def closed_loop(frequencies, proportional, integral, period):
    gain = loop_gain(frequencies, proportional, integral, period)
    return gain / (1 + gain)


def fit_gain(frequencies, measured, proportional, integral, period):
    """Gain factor g that best matches the measured closed-loop response."""
    frequencies = _record(frequencies, "frequencies", 2)
    measured = np.asarray(measured, dtype=complex)
    if measured.shape != frequencies.shape or not np.all(np.isfinite(measured)):
        raise AnalysisError("measured response must match the frequencies")

    def misfit(log_gain):
        gain = math.exp(log_gain)
        model = closed_loop(frequencies, gain * proportional, gain * integral, period)
        return float(np.sum(np.abs(model - measured) ** 2))

    result = optimize.minimize_scalar(misfit, bounds=(math.log(0.05), math.log(10)), method="bounded")
    return math.exp(result.x)


def bandwidth_peaking(frequencies, magnitude):
    """-3 dB bandwidth (Hz) and peaking (dB, at least 0) of a low-pass response."""
    frequencies = _record(frequencies, "frequencies", 4)
    magnitude = _record(magnitude, "magnitude", 4)
    if frequencies.shape != magnitude.shape or np.any(np.diff(frequencies) <= 0):
        raise AnalysisError("frequencies must rise and match the magnitude")
    decibels = 20 * np.log10(np.maximum(magnitude, 1e-30))
    peak = int(np.argmax(decibels))
    below = np.nonzero(decibels[peak:] < -3.0)[0]
    if below.size == 0:
        raise AnalysisError("the response does not fall 3 dB within the frequencies given")
    upper = peak + int(below[0])
    lower = upper - 1
    fraction = (decibels[lower] + 3.0) / (decibels[lower] - decibels[upper])
    bandwidth = math.exp(math.log(frequencies[lower])
                         + fraction * (math.log(frequencies[upper]) - math.log(frequencies[lower])))
    return bandwidth, max(0.0, float(decibels[peak]))


def worst(values, key=lambda value: value):
    """Largest entry by key; fails on an empty or non-finite set."""
    values = list(values)
    if not values:
        raise AnalysisError("no values to pick the worst of")
    keys = [key(value) for value in values]
    if not all(math.isfinite(item) for item in keys):
        raise AnalysisError("a value to pick the worst of is not finite")
    return values[int(np.argmax(keys))]
