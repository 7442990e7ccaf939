# ============================================================================
# loop.py  Presets and lock verdict for the transistor loop
# ============================================================================

import math

import numpy as np

from ustix import measure

# Loop normalisation: Kp*(T/step)*K*Tr and Ki*(T/step)*K*Tr
PROPORTIONAL = 0.17
INTEGRAL     = 0.008

KP_FRACTION  = 4                  # fractional bits of the KP code
KI_FRACTION  = 8                  # fractional bits of the KI code
FINE_TOP     = 1023


class ChannelError(ValueError):
    """Measured tuning that cannot serve the channel."""


# ----------------------------------------------------------------------------
# Presets from the tuning runs
# ----------------------------------------------------------------------------

def pick_band(mid_frequencies, target):
    """Band whose mid-code frequency lies nearest the target.

    Raises when the target lies outside the span of the band centres by more
    than half a band spacing, because no preset could then reach it.
    """
    frequencies = np.asarray(mid_frequencies, dtype=float)
    if frequencies.size < 2 or not np.all(np.isfinite(frequencies)):
        raise ChannelError("need finite mid-code frequencies for two bands or more")
    spacing = np.max(np.abs(np.diff(frequencies)))
    if target < frequencies.min() - spacing / 2 or target > frequencies.max() + spacing / 2:
        raise ChannelError(f"target {target / 1e6:.1f} MHz lies outside the band centres")
    return int(np.argmin(np.abs(frequencies - target)))


def preset_fine(codes, frequencies, target):
    """FINE code that gives the target, from a quadratic through the points."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size < 2 or codes.shape != frequencies.shape:
        raise ChannelError("need two or more matching points")
    order = min(2, codes.size - 1)
    fit = np.polynomial.Polynomial.fit(codes, frequencies, order)
    grid = np.arange(FINE_TOP + 1)
    curve = fit(grid)
    if np.any(np.diff(curve) <= 0):
        raise ChannelError("frequency does not rise with FINE")
    if not (curve[0] <= target <= curve[-1]):
        raise ChannelError(f"target {target / 1e6:.3f} MHz lies outside the band's FINE range")
    return int(np.argmin(np.abs(curve - target)))


def kp_ki_codes(period, tdc_step, gain_hz, reference_period):
    """KP and KI codes that normalise the loop gain."""
    if min(period, tdc_step, gain_hz, reference_period) <= 0:
        raise ChannelError("period, TDC step, DCO gain and reference period must be positive")
    loop_gain = (period / tdc_step) * gain_hz * reference_period
    kp = round(PROPORTIONAL / loop_gain * 2**KP_FRACTION)
    ki = round(INTEGRAL / loop_gain * 2**KI_FRACTION)
    if not (1 <= kp <= 255 and 1 <= ki <= 255):
        raise ChannelError(f"gains out of range for the codes (KP {kp}, KI {ki})")
    return kp, ki


def code_bits(value, width):
    """Bits of an unsigned code, most significant first."""
    if not (0 <= value < 2**width):
        raise ChannelError(f"{value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


# ----------------------------------------------------------------------------
# Tuning runs and the reference's placement
# ----------------------------------------------------------------------------

def segment_frequencies(time, values, level, starts, length, settle):
    """Mean frequency of a clock over each segment, after settle into it."""
    edges = measure.crossings(time, values, level)
    frequencies = []
    for start in starts:
        inside = edges[(edges >= start + settle) & (edges < start + length)]
        if inside.size < 3:
            raise measure.MeasureError(f"the segment at {start * 1e9:.1f} ns has {inside.size} edges")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return frequencies


def reference_delay(feedback, reference, release, period, start_error, probe_delay=0.0,
                    tolerance=0.03):
    """Reference source delay that puts the first steady feedback edge start_error late.

    feedback and reference are the edges at the TDC pins in a probe run whose
    reference source had the delay probe_delay. A steady edge ends and starts
    a cycle within tolerance of the reference period.
    """
    feedback = np.asarray(feedback, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if reference.size < 1:
        raise measure.MeasureError("the probe run has no reference edge")
    after = feedback[feedback > release]
    index = first_steady(after, period, tolerance)
    source_to_pin = reference[0] - probe_delay
    target = after[index] - start_error - source_to_pin
    return float(target - np.floor(target / period) * period)


def first_steady(edges, period, tolerance=0.03):
    """Index of the first edge that ends and starts a cycle within tolerance of period.

    The divider's cycles while the logic leaves reset are longer or shorter
    than a reference period; the first steady edge is where the loop's own
    cycles begin.
    """
    edges = np.asarray(edges, dtype=float)
    for index in range(1, edges.size - 1):
        before_ok = abs(edges[index] - edges[index - 1] - period) < tolerance * period
        after_ok = abs(edges[index + 1] - edges[index] - period) < tolerance * period
        if before_ok and after_ok:
            return index
    raise measure.MeasureError("no steady feedback cycle after release")


# ----------------------------------------------------------------------------
# Lock verdict from the waveforms
# ----------------------------------------------------------------------------

def sampled_code(time, bits, instants, level):
    """Unsigned code from bit waveforms (most significant first) at given instants."""
    code = np.zeros(len(instants), dtype=int)
    for bit in bits:
        code = 2 * code + (np.interp(instants, time, bit) > level)
    return code


def lock_verdict(data, level, release, tdc_step, window, bound, reference_frequency):
    """Lock decision, settling and final error from one closed-loop run.

    data holds time, v(REF), v(FB), v(lock_a), v(code3_a) .. v(code0_a) and i(Vdd).
    """
    for name in ("time", "v(REF)", "v(FB)", "v(lock_a)", "i(Vdd)"):
        if name not in data:
            raise measure.MeasureError(f"the run holds no {name}")
    time = data["time"]
    reference = measure.crossings(time, data["v(REF)"], level)
    feedback = measure.crossings(time, data["v(FB)"], level)
    feedback = feedback[feedback > release]
    errors = measure.phase_error(reference, feedback)
    edge_times = feedback[(feedback >= reference[0]) & (feedback <= reference[-1])]
    if errors.size < window + 1:
        raise measure.MeasureError(f"only {errors.size} feedback edges after release")

    limit = bound * tdc_step
    outside = np.nonzero(np.abs(errors) > limit)[0]
    within = np.abs(errors[-window:]).max() <= limit
    settle_index = 0 if outside.size == 0 else outside[-1] + 1
    if settle_index >= errors.size:
        settle = time[-1] - release
    else:
        settle = edge_times[settle_index] - release

    lock = data["v(lock_a)"]
    rises = measure.crossings(time, lock, level, "rise")
    falls = measure.crossings(time, lock, level, "fall")
    rose = rises.size > 0
    stayed = rose and not np.any(falls > rises[0]) and lock[-1] > level
    lock_rise = rises[0] - release if rose else math.nan

    code_names = [f"v(code{bit}_a)" for bit in range(3, -1, -1)]
    if not all(name in data for name in code_names):
        raise measure.MeasureError("the run holds no CODE bits")
    middles = edge_times[-window:] + 0.5 / reference_frequency
    middles = middles[middles < time[-1]]
    codes = sampled_code(time, [data[name] for name in code_names], middles, level)
    peak_code = int(np.max(np.abs(codes - 7)))

    last = time >= edge_times[-window]
    supply = -np.trapezoid(data["i(Vdd)"][last], time[last]) / (time[last][-1] - time[last][0])

    try:
        start_error = float(errors[first_steady(edge_times, 1 / reference_frequency)])
    except measure.MeasureError:
        start_error = math.nan

    return {
        "locked": int(bool(within and stayed)),
        "start_error": start_error,
        "settle": settle,
        "lock_rise": lock_rise if rose else time[-1] - release,
        "errors": errors,
        "edge_times": edge_times,
        "final_error": float(np.mean(errors[-window:])),
        "peak_code": peak_code,
        "supply_current": supply,
    }


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def dco_start_lines(vdd, instance="xtop"):
    """Initial condition that starts the ring from one side of its P0/P4 pair."""
    return [f".ic v({instance}.p0)=0 v({instance}.p4)={vdd:.3f}"]
