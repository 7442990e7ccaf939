# ============================================================================
# loop.py  Loop gains, fit and verdict for the loop bench
# ============================================================================

import math

import numpy as np

from ustix import measure

# Loop normalisation: Kp*(T/step)*K*Tr and Ki*(T/step)*K*Tr
PROPORTIONAL = 0.17
INTEGRAL     = 0.008

KP_FRACTION  = 4                  # fractional bits of the KP code
KI_FRACTION  = 8                  # fractional bits of the KI code


class ChannelError(ValueError):
    """Measured tuning that cannot serve the channel."""


# ----------------------------------------------------------------------------
# Loop gains
# ----------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------
# Steady feedback cycles
# ----------------------------------------------------------------------------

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
# Loop response: bandwidth of the type-II loop
# ----------------------------------------------------------------------------

def closed_loop(proportional, integral, frequencies, reference_period=1e-8):
    """|T| of the loop (Kp' z^-2 + Ki' z^-3/(1-z^-1))/(1-z^-1), at each frequency."""
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * reference_period)
    accumulate = 1 / (1 - 1 / z)
    gain = (proportional / z**2 + integral * accumulate / z**3) * accumulate
    return np.abs(gain / (1 + gain))


def bandwidth(proportional, integral, reference_period=1e-8):
    """-3 dB frequency of the closed loop, searched from low frequency up."""
    if not (proportional > 0 and integral > 0):
        raise measure.MeasureError("loop gains must be positive")
    grid = np.linspace(1e3, 0.5 / reference_period, 20000)
    response = closed_loop(proportional, integral, grid, reference_period)
    below = np.nonzero(response < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise measure.MeasureError("the loop has no -3 dB point below half the reference rate")
    index = below[0]
    if index == 0:
        return float(grid[0])
    low, high = grid[index - 1], grid[index]
    return float(np.interp(1 / np.sqrt(2), [response[index], response[index - 1]], [high, low]))


# ----------------------------------------------------------------------------
# Loop gain fitted to a response
# ----------------------------------------------------------------------------

def fitted_loop(errors, codes, fine, kp, ki, steps=(), dither=None, reference_period=1e-8):
    """Loop gains fitted to one response, cycle by cycle.

    errors[k] is the phase error at the TDC pins at FB edge k (FB late is
    positive), codes[k] the TDC count of that edge and fine[k] the FINE code
    written after it, which moves FB edge k+1. The TDC's own gain comes from
    the error against its count, the DCO's from the error's change against
    FINE, so that quantization does not bias either. kp and ki are the
    filter's gains in FINE steps per TDC step. steps lists the edges k
    whose change from edge k-1 holds a step of the reference phase, which
    are left out of the DCO's fit. dither holds the delay that a subtractive
    dither added to each FB edge, which the DCO's fit takes out again.
    """
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes, dtype=float)
    fine = np.asarray(fine, dtype=float)
    if not (errors.shape == codes.shape == fine.shape) or errors.ndim != 1:
        raise measure.MeasureError("errors, codes and FINE differ in length")
    if errors.size < 8:
        raise measure.MeasureError(f"{errors.size} cycles are too few to fit a loop")
    dither = np.zeros(errors.size) if dither is None else np.asarray(dither, dtype=float)
    if dither.shape != errors.shape or not np.all(np.isfinite(dither)):
        raise measure.MeasureError("the dither differs in length from the errors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(codes)) and np.all(np.isfinite(fine))):
        raise measure.MeasureError("a cycle holds a value that is not finite")
    if np.ptp(codes) < 2:
        raise measure.MeasureError("the TDC count moves by less than two levels")
    if np.ptp(fine) == 0:
        raise measure.MeasureError("FINE never moves")

    tdc_step = measure.fitted_gain(codes, errors)
    keep = np.ones(errors.size - 1, dtype=bool)
    for index in steps:
        if not 1 <= index < errors.size:
            raise measure.MeasureError(f"step edge {index} lies outside the response")
        keep[index - 1] = False
    dco_step = -measure.fitted_gain(fine[:-1][keep], np.diff(errors - dither)[keep])
    if tdc_step <= 0:
        raise measure.MeasureError("the error falls as the TDC count rises")
    proportional = kp * dco_step / tdc_step
    integral = ki * dco_step / tdc_step

    # share of a FINE step that reaches the next FB edge, the rest the one after
    rows = np.nonzero(keep[1:])[0] + 1
    matrix = np.column_stack([fine[1:-1][rows - 1], fine[:-2][rows - 1], np.ones(rows.size)])
    change = np.diff(errors - dither)[rows]
    share = math.nan
    if rows.size >= 6 and np.linalg.matrix_rank(matrix) == 3:
        (now, later, _), *_ = np.linalg.lstsq(matrix, change, rcond=None)
        share = float(now / (now + later)) if now + later != 0 else math.nan
    return {
        "tdc_step": tdc_step,
        "dco_step": dco_step,
        "proportional": proportional,
        "integral": integral,
        "bandwidth": bandwidth(proportional, integral, reference_period) if dco_step > 0 else math.nan,
        "same_cycle_share": share,
    }


def step_error_pct(transistor, model):
    """Largest relative difference of loop gain and bandwidth, model against transistors."""
    for fit in (transistor, model):
        if not (fit["proportional"] > 0 and np.isfinite(fit["bandwidth"])):
            raise measure.MeasureError("a response has no positive loop gain")
    gain = abs(model["proportional"] / transistor["proportional"] - 1)
    width = abs(model["bandwidth"] / transistor["bandwidth"] - 1)
    return 100.0 * max(gain, width)


# ----------------------------------------------------------------------------
# Verdict on a run started in lock
# ----------------------------------------------------------------------------

RMS_STEPS      = 0.7              # rms phase error bound, TDC steps
PEAK_STEPS     = 2.0              # peak phase error bound, TDC steps
FREQUENCY_TOL  = 1e-3             # output frequency against the word
LEAST_FSEL     = 3                # distinct FSEL codes over the window
LEAST_CSEL     = 2                # distinct CSEL codes over the window


def phase_verdict(errors, tdc_step, csel, fsel, frequency, target):
    """Verdict on the settled window of a run in lock.

    The rms and peak error are judged in TDC steps, so that a coarse-only
    residue (up to T/16 either side) or a fine gain off by two fails. CSEL
    and FSEL must move, and the mean output frequency must match the word.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 8 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("the settled window holds too few finite errors")
    if not (tdc_step > 0 and target > 0 and np.isfinite(frequency)):
        raise measure.MeasureError("TDC step, target and frequency must be finite and positive")
    if len(csel) != errors.size or len(fsel) != errors.size:
        raise measure.MeasureError("CSEL and FSEL differ in length from the errors")
    rms = float(np.sqrt(np.mean(errors**2)))
    peak = float(np.max(np.abs(errors)))
    moved = len(set(int(code) for code in fsel)) >= LEAST_FSEL and len(set(int(code) for code in csel)) >= LEAST_CSEL
    frequency_error = frequency / target - 1
    checks = {
        "rms": rms <= RMS_STEPS * tdc_step,
        "peak": peak <= PEAK_STEPS * tdc_step,
        "codes_move": moved,
        "frequency": abs(frequency_error) <= FREQUENCY_TOL,
    }
    return {
        "passed": all(checks.values()),
        "checks": checks,
        "rms": rms,
        "peak": peak,
        "frequency_error": frequency_error,
        "errors": errors,
    }


# ----------------------------------------------------------------------------
# Verdict on the residue about the fitted step response
# ----------------------------------------------------------------------------

FINE_GAIN_TOL  = 0.25             # fitted fine-gain error either side of zero


def linear_response(fine, fit, step_index):
    """Columns of the loop's linear response to its own FINE codes.

    fine[k] is the code written after edge k. The fitted DCO gain and the
    fitted share of a FINE step in its own cycle give the phase that the
    codes move each edge by. Returns that phase and the columns whose sizes
    are free: a constant (start error and the TDC's own zero), a steady
    phase a cycle (start frequency offset) and the reference step from
    step_index on.
    """
    fine = np.asarray(fine, dtype=float)
    share = fit["same_cycle_share"]
    share = 1.0 if not np.isfinite(share) else float(np.clip(share, 0.0, 1.0))
    before = np.concatenate([fine[:1], fine[:-1]])
    drive = share * fine + (1 - share) * before
    moved = -fit["dco_step"] * np.concatenate([[0.0], np.cumsum(drive[:-1])])
    edges = np.arange(fine.size, dtype=float)
    free = np.column_stack([np.ones(fine.size), edges, (edges >= step_index).astype(float)])
    return moved, free


def step_residue(errors, counts, fine, kp, ki, step_index, fit=None):
    """Phase error less the loop's linear response fitted to the same run.

    The DCO gain and share come from fitted_loop on the same edges, and the
    start error, start offset and reference step are fitted by least
    squares. Every nonlinearity of the filter and the TDC (quantization,
    saturation) acts through the FINE codes read, so the residue holds what
    the DTC and the DCO leave uncancelled.
    """
    errors = np.asarray(errors, dtype=float)
    if fit is None:
        fit = fitted_loop(errors, counts, fine, kp, ki, steps=[step_index])
    if not (fit["dco_step"] > 0 and fit["tdc_step"] > 0):
        raise measure.MeasureError("the fitted loop has no positive gain")
    if not 1 <= step_index < errors.size - 1:
        raise measure.MeasureError(f"step edge {step_index} lies outside the response")
    moved, free = linear_response(fine, fit, step_index)
    sizes, *_ = np.linalg.lstsq(free, errors - moved, rcond=None)
    response = moved + free @ sizes
    return {"residue": errors - response, "response": response, "step": float(sizes[2]),
            "offset": float(sizes[1]), "fit": fit}


def fine_gain_error(residue, fine_delay):
    """Slope of the residue on the fine delay that each edge used.

    A fine stage that delays g times what its code asks leaves (g - 1)
    times that delay in the phase error, so the slope is g - 1. A fine
    delay that never moves gives nan.
    """
    residue = np.asarray(residue, dtype=float)
    fine_delay = np.asarray(fine_delay, dtype=float)
    if residue.shape != fine_delay.shape or not np.all(np.isfinite(fine_delay)):
        raise measure.MeasureError("the fine delays differ in length from the residue or are not finite")
    if np.ptp(fine_delay) == 0:
        return math.nan
    return measure.fitted_gain(fine_delay, residue)


def step_verdict(residue, tdc_step, csel, fsel, fine_step, frequency, target):
    """Verdict on the residue of a run in lock about its fitted step response.

    The rms and peak residue are judged in TDC steps and the fine gain by
    the residue's slope on each edge's fine delay (FSEL times the DTC's
    measured fine step). CSEL and FSEL must move, and the mean output
    frequency must match the word.
    """
    if not fine_step > 0:
        raise measure.MeasureError("the fine step must be positive")
    verdict = phase_verdict(residue, tdc_step, csel, fsel, frequency, target)
    gain_error = fine_gain_error(verdict["errors"], np.asarray(fsel, dtype=float) * fine_step)
    verdict["checks"]["fine_gain"] = bool(np.isfinite(gain_error) and abs(gain_error) <= FINE_GAIN_TOL)
    verdict["passed"] = all(verdict["checks"].values())
    verdict["fine_gain_error"] = gain_error
    verdict["fsel_codes"] = len(set(int(code) for code in fsel))
    return verdict


# ----------------------------------------------------------------------------
# Reference edges for a run that starts from a probe
# ----------------------------------------------------------------------------

def reference_edges(feedback, reference, release, period, start_error, first_source_edge,
                    stop, step=0.0, step_after=0):
    """Source edges that put the first steady FB edge start_error late.

    feedback and reference are the pin crossings of a probe run whose
    source had its first edge at first_source_edge. From step_after steady
    edges on, the reference comes later by step. Returns the source edges
    up to stop and the time of the first steady FB edge.
    """
    feedback = np.asarray(feedback, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if reference.size < 1:
        raise measure.MeasureError("the probe run has no reference edge")
    after = feedback[feedback > release]
    first = after[first_steady(after, period)]
    source_to_pin = reference[0] - first_source_edge
    start = first - start_error - source_to_pin
    start -= math.floor(start / period) * period
    edges = start + period * np.arange(int(math.ceil((stop - start) / period)) + 1)
    moved = edges + source_to_pin > first + (step_after - 0.5) * period
    return edges + np.where(moved, step, 0.0), first


# ----------------------------------------------------------------------------
# FINE at lock from the DCO's rate
# ----------------------------------------------------------------------------

def open_loop_fine(p0, start, stop, fine, target, gain_hz):
    """FINE that gives the target, from the DCO's rate at a fixed FINE.

    p0 holds the DCO's P0 crossings, of which those from start to stop,
    while FINE stays at fine, give its frequency. gain_hz is the frequency
    a FINE step.
    """
    p0 = np.asarray(p0, dtype=float)
    if not np.all(np.isfinite(p0)) or not (gain_hz > 0 and target > 0 and stop > start):
        raise measure.MeasureError("P0 edges, gain and target must be finite and positive, and stop after start")
    edges = p0[(p0 >= start) & (p0 <= stop)]
    if edges.size < 8:
        raise measure.MeasureError(f"{edges.size} P0 edges at fixed FINE are too few")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    return float(fine + (target - frequency) / gain_hz)
