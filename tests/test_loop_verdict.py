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
# A z^-2 loop with a quantised TDC and subtractive dither
# ----------------------------------------------------------------------------

def small_loop(gain, seed, cycles=36, step=6.0, delta=TDC_STEP, noise=0.5e-12, share=1.0):
    """Pin errors, TDC counts, FINE codes and dither delays of a phase step.

    FINE written after edge k comes from the count of edge k-1 and moves
    edge k+1, as in the logic. gain scales the DCO against the normalised
    loop.
    """
    generator = np.random.default_rng(seed)
    dco_step = 0.17 / KP * delta * gain
    error = 0.3 * delta * generator.standard_normal()
    integral = fraction = last = code_before = 0.0
    errors, counts, fine, dither = [], [], [], []
    for edge in range(cycles):
        delay = generator.integers(0, 2) * delta
        pin = error + delay
        count = int(np.clip(np.round(pin / delta) + 7, 0, 14))
        errors.append(pin)
        counts.append(count)
        dither.append(delay)
        integral += KI * last
        value = KP * last + integral + fraction
        code = np.round(value)
        fraction = value - code
        fine.append(code)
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
    assert loop.bandwidth(0.17, 0.008) == pytest.approx(4.8e6, rel=0.02)
    assert loop.bandwidth(0.17 * 0.76, 0.008 * 0.76) == pytest.approx(3.5e6, rel=0.02)
    assert loop.bandwidth(0.17 * 1.25, 0.008 * 1.25) == pytest.approx(6.5e6, rel=0.02)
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
