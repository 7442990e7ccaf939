# ============================================================================
# test_model_dtc_pass.py  DTC bit weights and fine table
# ============================================================================

import numpy as np
import pytest

from model import dtc_pass
from model.dtc_pass import PassError

ZERO = 700e-12


def measured(weights, extra=0.0):
    """Delays of the pass's sequence for given bit weights (s)."""
    sequence = [0] * dtc_pass.LEAD_CYCLES + dtc_pass.CODES
    delays = []
    for code in sequence:
        delays.append(ZERO + sum(weights[bit] for bit in range(8) if (code >> bit) & 1)
                      + (extra if code == 255 else 0.0))
    return sequence, np.array(delays)


def test_binary_weights_give_a_straight_table():
    weights = [1.2e-12 * 2**bit for bit in range(8)]
    table, checks = dtc_pass.fine_table(*measured(weights))
    assert table[0] == 0.0
    assert table[255] == pytest.approx(255 * 1.2, rel=1e-9)
    assert table[100] == pytest.approx(120.0, rel=1e-9)
    assert checks["superposition_ps"] == pytest.approx(0.0, abs=1e-9)
    assert checks["delay_ps"] == pytest.approx(700.0)


def test_half_msb_bends_the_table_at_128():
    weights = [1.2e-12 * 2**bit for bit in range(8)]
    weights[7] /= 2
    table, checks = dtc_pass.fine_table(*measured(weights))
    assert table[128] - table[127] == pytest.approx(1.2 * 128 / 2 - 1.2 * 127, rel=1e-9)
    assert checks["weights_ps"][7] == pytest.approx(76.8)


def test_superposition_error_is_reported():
    weights = [1.0e-12 * 2**bit for bit in range(8)]
    _, checks = dtc_pass.fine_table(*measured(weights, extra=3e-12))
    assert checks["superposition_ps"] == pytest.approx(3.0)


def test_dead_bit_fails():
    weights = [1.0e-12 * 2**bit for bit in range(8)]
    weights[3] = 0.0
    with pytest.raises(PassError):
        dtc_pass.fine_table(*measured(weights))


def test_short_or_garbled_record_fails():
    sequence, delays = measured([1e-12 * 2**bit for bit in range(8)])
    with pytest.raises(PassError):
        dtc_pass.fine_table(sequence, delays[:-1])
    with pytest.raises(PassError):
        dtc_pass.fine_table(list(reversed(sequence)), delays)


def test_delays_pair_each_div_with_its_fb():
    div = np.arange(4) * 7e-9
    fb = div + np.array([1.1e-9, 1.2e-9, 1.3e-9, 1.4e-9])
    assert dtc_pass.delays(div, fb, 4) == pytest.approx([1.1e-9, 1.2e-9, 1.3e-9, 1.4e-9])


def test_delays_fail_on_a_missing_fb_edge():
    div = np.arange(4) * 7e-9
    fb = div[[0, 2, 3]] + 1e-9
    with pytest.raises(PassError):
        dtc_pass.delays(div, fb, 4)
    with pytest.raises(PassError):
        dtc_pass.delays(div[:2], fb, 4)


def test_pwl_switches_at_the_change_times():
    text = dtc_pass.pwl([0, 1, 1, 0], [1e-9, 2e-9, 3e-9], 1.8)
    values = [float(item) for item in text.split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points[1] == (1e-9, 0.0) and points[2][1] == 1.8
    assert points[3] == (3e-9, 1.8) and points[4][1] == 0.0
