# ============================================================================
# test_loop_verdict.py  Verdict and model comparison of the loop bench
# ============================================================================

import numpy as np
import pytest

from ustix import loop
from ustix.measure import MeasureError

PERIOD    = 1 / 730e6
TDC_STEP  = 32e-12
KP, KI    = 52 / 16, 39 / 256
STEP_EDGE = 3


# ----------------------------------------------------------------------------
# A loop with a quantised TDC and subtractive dither
# ----------------------------------------------------------------------------

def small_loop(gain, seed, cycles=36, step=6.0, delta=TDC_STEP, noise=0.5e-12, share=1.0):
    """Pin errors, TDC counts, FINE codes and dither delays of a phase step.

    FINE written after edge k comes from the count of edge k-1 through the
    proportional path and from the counts up to edge k-2 through the
    integral, and moves edge k+1, as in the logic. gain scales the DCO
    against the normalised loop.
    """
    generator = np.random.default_rng(seed)
    dco_step = 0.17 / KP * delta * gain
    error = 0.3 * delta * generator.standard_normal()
    integral = fraction = last = older = code_before = 0.0
    errors, counts, fine, dither = [], [], [], []
    for edge in range(cycles):
        delay = generator.integers(0, 2) * delta
        pin = error + delay
        count = int(np.clip(np.round(pin / delta) + 7, 0, 14))
        errors.append(pin)
        counts.append(count)
        dither.append(delay)
        integral += KI * older
        value = KP * last + integral + fraction
        code = np.round(value)
        fraction = value - code
        fine.append(code)
        older = last
        last = count - 7 - delay / delta
        error += -dco_step * (share * code + (1 - share) * code_before) + noise * generator.standard_normal()
        code_before = code
        if edge + 1 == STEP_EDGE:
            error += step * delta
    return np.array(errors), np.array(counts), np.array(fine), np.array(dither)


def fit(gain, seed):
    errors, counts, fine, dither = small_loop(gain, seed)
    return loop.fitted_loop(errors, counts, fine, KP, KI, steps=[STEP_EDGE], dither=dither)


# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------

def test_the_normalised_loop_has_its_designed_bandwidth():
    # 4.82 MHz with the integral in step with the proportional path
    assert loop.bandwidth(0.17, 0.008) == pytest.approx(4.59e6, rel=0.005)
    assert loop.bandwidth(0.17 * 0.79, 0.008 * 0.79) == pytest.approx(3.52e6, rel=0.01)
    assert loop.bandwidth(0.17 * 1.30, 0.008 * 1.30) == pytest.approx(6.50e6, rel=0.01)
    with pytest.raises(MeasureError):
        loop.bandwidth(-0.17, 0.008)


# ----------------------------------------------------------------------------
# Loop fit and model comparison
# ----------------------------------------------------------------------------

def test_the_fit_recovers_the_loop_gain():
    for seed in range(4):
        result = fit(1.0, seed)
        assert result["tdc_step"] == pytest.approx(TDC_STEP, rel=0.06)
        assert result["proportional"] == pytest.approx(0.17, rel=0.06)
    assert fit(0.5, 1)["proportional"] == pytest.approx(0.085, rel=0.1)


def test_the_share_of_a_fine_step_in_its_own_cycle():
    for seed in range(3):
        errors, counts, fine, dither = small_loop(1.0, seed)
        result = loop.fitted_loop(errors, counts, fine, KP, KI, steps=[STEP_EDGE], dither=dither)
        assert result["same_cycle_share"] == pytest.approx(1.0, abs=0.05)
        errors, counts, fine, dither = small_loop(1.0, seed, share=0.7)
        result = loop.fitted_loop(errors, counts, fine, KP, KI, steps=[STEP_EDGE], dither=dither)
        assert result["same_cycle_share"] == pytest.approx(0.7, abs=0.05)


def test_a_correct_model_passes_and_one_thirty_percent_off_fails():
    limit = 20.0
    for seed in range(8):
        transistors = fit(1.0, 100 + seed)
        assert loop.step_error_pct(transistors, fit(1.0, seed)) < limit
        assert loop.step_error_pct(transistors, fit(0.72, seed)) > limit
        assert loop.step_error_pct(transistors, fit(1.22, seed)) > limit
        # the roles swapped still tell them apart
        assert loop.step_error_pct(fit(0.72, seed), transistors) > limit


def test_the_fit_refuses_short_flat_or_garbled_responses():
    errors, counts, fine, dither = small_loop(1.0, 0)
    with pytest.raises(MeasureError):
        loop.fitted_loop(errors[:6], counts[:6], fine[:6], KP, KI)
    with pytest.raises(MeasureError):
        loop.fitted_loop(errors, np.full(counts.size, 7), fine, KP, KI)
    with pytest.raises(MeasureError):
        loop.fitted_loop(errors, counts, np.full(fine.size, 512.0), KP, KI)
    with pytest.raises(MeasureError):
        loop.fitted_loop(errors, counts[:-1], fine, KP, KI)
    garbled = errors.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        loop.fitted_loop(garbled, counts, fine, KP, KI)
    with pytest.raises(MeasureError):
        loop.fitted_loop(errors, counts, fine, KP, KI, steps=[40])
    with pytest.raises(MeasureError):
        loop.step_error_pct({"proportional": 0.0, "bandwidth": 1e6}, fit(1.0, 0))


# ----------------------------------------------------------------------------
# Phase verdict
# ----------------------------------------------------------------------------

def residue_codes(cycles, fraction=0.3):
    """Phase residue of the fraction in DCO periods, CSEL and FSEL at nominal gain."""
    residue = (np.arange(cycles) * fraction) % 1.0
    csel = np.floor(residue * 8).astype(int)
    fsel = np.round((residue * 8 - csel) * 139).astype(int)
    return residue, csel, fsel


def wander(cycles, seed, rms=0.45 * TDC_STEP):
    generator = np.random.default_rng(seed)
    return rms * generator.standard_normal(cycles)


def judged(errors, csel, fsel, frequency=730e6):
    return loop.phase_verdict(errors, TDC_STEP, csel, fsel, frequency, 730e6)


def test_a_clean_residue_passes():
    for seed in range(5):
        residue, csel, fsel = residue_codes(20)
        assert judged(wander(20, seed), csel, fsel)["passed"]


def test_a_coarse_only_residue_fails():
    # the fine stage dead: the error is what CSEL leaves, up to T/8
    for seed in range(5):
        residue, csel, fsel = residue_codes(20)
        left = (residue * 8 - csel) * PERIOD / 8
        errors = left - np.mean(left) + wander(20, seed)
        result = judged(errors, csel, np.zeros(20, dtype=int))
        assert not result["passed"]
        assert not result["checks"]["rms"]


def test_a_residue_at_half_the_fine_gain_fails():
    for seed in range(5):
        residue, csel, fsel = residue_codes(20)
        left = 0.5 * (residue * 8 - csel) * PERIOD / 8
        errors = left - np.mean(left) + wander(20, seed)
        result = judged(errors, csel, fsel // 2)
        assert not result["passed"]


def test_stuck_codes_or_a_wrong_frequency_fail():
    residue, csel, fsel = residue_codes(20)
    errors = wander(20, 1)
    assert not judged(errors, np.full(20, 3), fsel)["checks"]["codes_move"]
    assert not judged(errors, csel, np.full(20, 40))["checks"]["codes_move"]
    assert not judged(errors, csel, fsel, frequency=720e6)["checks"]["frequency"]
    assert not judged(errors, csel, fsel, frequency=740e6)["checks"]["frequency"]
    assert judged(errors, csel, fsel, frequency=730.3e6)["checks"]["frequency"]


def test_the_verdict_refuses_missing_or_garbled_data():
    residue, csel, fsel = residue_codes(20)
    errors = wander(20, 2)
    with pytest.raises(MeasureError):
        judged(errors[:5], csel[:5], fsel[:5])
    with pytest.raises(MeasureError):
        judged(errors, csel[:-1], fsel)
    garbled = errors.copy()
    garbled[3] = np.inf
    with pytest.raises(MeasureError):
        judged(garbled, csel, fsel)
    with pytest.raises(MeasureError):
        judged(errors, csel, fsel, frequency=float("nan"))


# ----------------------------------------------------------------------------
# Step verdict: residue about the fitted step response
# ----------------------------------------------------------------------------

CORNER_STEPS = {"typical": 33.3e-12, "slow": 43.8e-12, "fast": 26.0e-12}
FRACTION     = 0.3 + 3 * 2**-12
FINE_STEP    = PERIOD / 8 / 139
SEEDS        = range(6)


def locked_loop(tdc_step, seed, fine_gain=1.0, share=1.0, gain=1.0, before=STEP_EDGE, after=16,
                stuck_fsel=False):
    """A run in lock with the DTC's cancellation and a six-step reference step.

    The fine stage delays fine_gain times what its code asks. Returns pin
    errors, TDC counts, FINE, CSEL and FSEL of each edge.
    """
    generator = np.random.default_rng(seed)
    dco_step = 0.17 / KP * tdc_step * gain
    error = 0.3 * tdc_step * generator.standard_normal()
    drift = 3e-12 * generator.choice([-1.0, 1.0])
    accumulator = generator.uniform()
    integral = last = code_before = 0.0
    saturated = False
    rows = []
    for edge in range(before + after + 1):
        accumulator = (accumulator + FRACTION) % 1.0
        csel = int(np.floor(accumulator * 8))
        needed = (accumulator * 8 - csel) * PERIOD / 8
        fsel = int(round(needed / FINE_STEP))
        pin = error + fine_gain * fsel * FINE_STEP - needed + 0.3e-12 * generator.standard_normal()
        count = int(np.clip(np.round(pin / tdc_step) + 7, 0, 14))
        # the logic doubles KP and takes four KI steps while the TDC is at an end
        integral += KI * last * (4 if saturated else 1)
        code = float(np.round(KP * last * (2 if saturated else 1) + integral))
        rows.append((pin, count, code, csel, 0 if stuck_fsel else fsel))
        last, saturated = count - 7, count in (0, 14)
        error += -dco_step * (share * code + (1 - share) * code_before) + drift
        code_before = code
        if edge + 1 == before:
            error += 6 * tdc_step
    return [np.array(column) for column in zip(*rows)]


def step_judged(tdc_step, seed, **options):
    errors, counts, fine, csel, fsel = locked_loop(tdc_step, seed, **options)
    residue = loop.step_residue(errors, counts, fine, KP, KI, STEP_EDGE)["residue"]
    return loop.step_verdict(residue, tdc_step, csel, fsel, FINE_STEP, 730.1e6, 730e6)


def step_passes(tdc_step, seed, **options):
    # a loop too far off to fit fails the verdict as surely as a bound does
    try:
        return step_judged(tdc_step, seed, **options)["passed"]
    except MeasureError:
        return False


@pytest.mark.parametrize("corner", CORNER_STEPS)
def test_a_correct_loop_passes_after_the_step(corner):
    for seed in SEEDS:
        for share, gain in ((1.0, 1.0), (0.7, 1.15), (0.87, 0.9)):
            result = step_judged(CORNER_STEPS[corner], seed, share=share, gain=gain)
            assert result["passed"], (corner, seed, share, gain, result)
            assert abs(result["fine_gain_error"]) < 0.05


@pytest.mark.parametrize("corner", CORNER_STEPS)
def test_a_coarse_only_residue_fails_after_the_step(corner):
    for seed in SEEDS:
        assert not step_passes(CORNER_STEPS[corner], seed, fine_gain=0.0)
        assert not step_passes(CORNER_STEPS[corner], seed, fine_gain=0.0, stuck_fsel=True)


@pytest.mark.parametrize("corner", CORNER_STEPS)
def test_half_and_one_and_a_half_fine_gain_fail(corner):
    for seed in SEEDS:
        for fine_gain in (0.5, 1.5):
            assert not step_passes(CORNER_STEPS[corner], seed, fine_gain=fine_gain)
            try:
                result = step_judged(CORNER_STEPS[corner], seed, fine_gain=fine_gain)
            except MeasureError:
                continue
            # where the loop can be fitted, the fine-gain test alone catches it
            assert not result["checks"]["fine_gain"]
            assert np.sign(result["fine_gain_error"]) == np.sign(fine_gain - 1)


def test_the_slow_corner_needs_the_fine_gain_check():
    # half the fine gain stays inside the rms bound at 43.8 ps
    inside = [step_judged(CORNER_STEPS["slow"], seed, fine_gain=0.5)["checks"]["rms"] for seed in SEEDS]
    assert sum(inside) >= len(SEEDS) // 2


def test_the_fine_gain_error_is_the_slope_on_the_fine_delay():
    delay = np.linspace(0, 170e-12, 20)
    assert loop.fine_gain_error(0.3 * delay + 5e-12, delay) == pytest.approx(0.3)
    assert loop.fine_gain_error(-0.6 * delay, delay) == pytest.approx(-0.6)
    assert np.isnan(loop.fine_gain_error(delay, np.zeros(20)))
    with pytest.raises(MeasureError):
        loop.fine_gain_error(delay[:-1], delay)


def test_a_linear_response_leaves_no_residue():
    fit = {"tdc_step": 30e-12, "dco_step": 1.4e-12, "same_cycle_share": 0.8}
    fine = 560 + np.round(20 * np.sin(np.arange(20) / 3.0))
    moved, free = loop.linear_response(fine, fit, STEP_EDGE)
    # a code held one edge moves the next edge by its share and the one after by the rest
    assert moved[1] == pytest.approx(-1.4e-12 * fine[0])
    assert moved[2] - moved[1] == pytest.approx(-1.4e-12 * (0.8 * fine[1] + 0.2 * fine[0]))
    errors = moved + 15e-12 + 790e-12 * np.arange(20) - 180e-12 * (np.arange(20) >= STEP_EDGE)
    counts = np.clip(np.round(errors / 30e-12) + 7, 0, 14)
    result = loop.step_residue(errors, counts, fine, KP, KI, STEP_EDGE, fit=fit)
    assert np.max(np.abs(result["residue"])) < 1e-18
    assert result["step"] == pytest.approx(-180e-12)
    assert result["offset"] == pytest.approx(790e-12)


def test_the_step_verdict_refuses_missing_or_garbled_data():
    errors, counts, fine, csel, fsel = locked_loop(33.3e-12, 0)
    residue = loop.step_residue(errors, counts, fine, KP, KI, STEP_EDGE)["residue"]
    with pytest.raises(MeasureError):
        loop.step_verdict(residue[:5], 33.3e-12, csel[:5], fsel[:5], FINE_STEP, 730e6, 730e6)
    with pytest.raises(MeasureError):
        loop.step_verdict(residue, 33.3e-12, csel[:-1], fsel, FINE_STEP, 730e6, 730e6)
    with pytest.raises(MeasureError):
        loop.step_verdict(residue, 33.3e-12, csel, fsel, 0.0, 730e6, 730e6)
    garbled = residue.copy()
    garbled[4] = np.nan
    with pytest.raises(MeasureError):
        loop.step_verdict(garbled, 33.3e-12, csel, fsel, FINE_STEP, 730e6, 730e6)
    with pytest.raises(MeasureError):
        loop.step_residue(errors, counts, fine, KP, KI, 40)
    assert not loop.step_verdict(residue, 33.3e-12, csel, fsel, FINE_STEP, 729e6, 730e6)["checks"]["frequency"]
