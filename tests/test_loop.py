# ============================================================================
# test_loop.py  Known answers for the loop bench's gains and reference
# ============================================================================

import numpy as np
import pytest

from ustix import loop
from ustix.loop import ChannelError
from ustix.measure import MeasureError


# ----------------------------------------------------------------------------
# Gains
# ----------------------------------------------------------------------------

def test_gains_follow_the_normalisation():
    kp, ki = loop.kp_ki_codes(1 / 730e6, 30e-12, 150e3, 10e-9)
    assert (kp, ki) == (40, 30)
    kp_double, ki_double = loop.kp_ki_codes(1 / 730e6, 30e-12, 300e3, 10e-9)
    assert kp_double == 20 and ki_double == 15
    with pytest.raises(ChannelError):
        loop.kp_ki_codes(1 / 730e6, 30e-12, 1e3, 10e-9)
    with pytest.raises(ChannelError):
        loop.kp_ki_codes(1 / 730e6, -30e-12, 150e3, 10e-9)


# ----------------------------------------------------------------------------
# Reference placement
# ----------------------------------------------------------------------------

def test_reference_edges_land_the_error_and_the_step():
    # two reset cycles of 13.7 ns, then steady 10 ns cycles; the probe's
    # source edge at 0.075 ns reached the pin at 0.175 ns
    feedback = np.array([8.8, 22.5, 36.2, 50.0, 60.05, 70.1, 80.12]) * 1e-9
    edges, first = loop.reference_edges(feedback, [0.175e-9], 5e-9, 10e-9, 200e-12, 0.075e-9,
                                        120e-9, step=190e-12, step_after=3)
    assert first == pytest.approx(60.05e-9)
    pins = edges + 0.1e-9
    assert np.min(np.abs(pins - (60.05e-9 - 200e-12))) < 1e-15
    # the step moves the reference from the third steady edge on
    lead = pins[np.argmin(np.abs(pins - 80e-9))]
    late = pins[np.argmin(np.abs(pins - 90e-9))]
    assert late - lead == pytest.approx(10e-9 + 190e-12, abs=1e-15)
    assert pins[np.argmin(np.abs(pins - 70e-9))] == pytest.approx(69.85e-9, abs=1e-15)
    early, _ = loop.reference_edges(feedback, [0.175e-9], 5e-9, 10e-9, -300e-12, 0.075e-9, 120e-9)
    assert np.min(np.abs(early + 0.1e-9 - 60.35e-9)) < 1e-15
    with pytest.raises(MeasureError):
        loop.reference_edges(feedback, [], 5e-9, 10e-9, 200e-12, 0.075e-9, 120e-9)


def test_no_steady_cycle_fails():
    feedback = np.array([8.8, 22.5, 36.2, 50.0]) * 1e-9
    with pytest.raises(MeasureError):
        loop.reference_edges(feedback, [0.175e-9], 5e-9, 10e-9, 200e-12, 0.075e-9, 120e-9)
    with pytest.raises(MeasureError):
        loop.first_steady(np.array([60.05, 70.1]) * 1e-9, 10e-9)


def test_open_loop_fine_from_the_dco_rate():
    # 731 MHz at FINE 400 with 100 kHz a step, so 10 codes down to 730 MHz
    p0 = np.arange(60) / 731e6
    assert loop.open_loop_fine(p0, 0.0, 70e-9, 400, 730e6, 100e3) == pytest.approx(390.0, abs=0.05)
    # a slow DCO wants a higher code
    p0 = np.arange(60) / 729.5e6
    assert loop.open_loop_fine(p0, 0.0, 70e-9, 400, 730e6, 100e3) == pytest.approx(405.0, abs=0.05)
    # only the edges inside the span count
    p0 = np.concatenate([np.arange(30) / 731e6, 30 / 731e6 + np.arange(1, 30) / 700e6])
    assert loop.open_loop_fine(p0, 0.0, 29.5 / 731e6, 400, 730e6, 100e3) == pytest.approx(390.0, abs=0.05)
    with pytest.raises(MeasureError):
        loop.open_loop_fine(p0, 0.0, 5e-9, 400, 730e6, 100e3)
    with pytest.raises(MeasureError):
        loop.open_loop_fine(p0, 0.0, 70e-9, 400, 730e6, 0.0)
    with pytest.raises(MeasureError):
        loop.open_loop_fine(np.array([np.nan] * 20), 0.0, 70e-9, 400, 730e6, 100e3)
