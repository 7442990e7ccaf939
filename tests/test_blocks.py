# ============================================================================
# test_blocks.py  Known answers for the trimmed pass's measurements
# ============================================================================

import numpy as np
import pytest

from model import params as model_params
from ustix import blocks, measure
from ustix.measure import MeasureError


def band_tables(centres, slope=110e3):
    return {band: {code: centre + slope * (code - 512) for code in (0, 512, 1023)}
            for band, centre in enumerate(centres)}


CENTRES = [420e6 * 1.056**band for band in range(16)]


def bank(lowest=400e6, span=3.4, weights=(1, 2, 4, 8, 16, 32)):
    """Frequency of all 64 bands whose period is linear in the units off."""
    units = 63 / (span - 1)
    off = [sum(weight for bit, weight in enumerate(weights) if not band >> bit & 1) for band in range(64)]
    return np.array([lowest * (units + off[0]) / (units + value) for value in off])


# ----------------------------------------------------------------------------
# Bank law
# ----------------------------------------------------------------------------

def test_bank_law_from_every_eighth_band():
    frequencies = bank()
    read = {band: frequencies[band] for band in blocks.COARSE_BANDS}
    law = blocks.bank_law(read)
    assert law.shape == (64,)
    assert np.allclose(law, frequencies, rtol=1e-9)
    assert law[63] / law[0] == pytest.approx(3.4)


def test_bank_law_weighs_each_bit_where_the_reads_allow():
    frequencies = bank(weights=(1, 2, 4.4, 8, 16, 32))
    spread = {band: frequencies[band] for band in (0, 1, 2, 5, 10, 12, 17, 22, 24, 29, 34, 36, 41, 46, 48, 53, 63)}
    assert np.allclose(blocks.bank_law(spread), frequencies, rtol=1e-9)
    # binary weights alone miss bit 2 by a tenth of a unit, well within tolerance
    assert not np.allclose(blocks.bank_law(spread, per_bit=False), frequencies, rtol=1e-4)
    with pytest.raises(blocks.BenchError):
        blocks.bank_law({band: frequencies[band] for band in blocks.COARSE_BANDS}, per_bit=True)


def test_bank_law_refuses_a_bank_off_its_law_or_garbled_reads():
    frequencies = bank()
    read = {band: frequencies[band] for band in blocks.COARSE_BANDS}
    with pytest.raises(blocks.BenchError):
        blocks.bank_law({**read, 24: 1.05 * read[24]})
    # falling with the band code is the wrong sign
    with pytest.raises(blocks.BenchError):
        blocks.bank_law({band: frequencies[63 - band] for band in blocks.COARSE_BANDS})
    with pytest.raises(blocks.BenchError):
        blocks.bank_law({**read, 24: float("nan")})
    with pytest.raises(blocks.BenchError):
        blocks.bank_law({0: 4e8, 63: 1.3e9})
    with pytest.raises(blocks.BenchError):
        blocks.bank_law({**read, 64: 1.4e9})


# ----------------------------------------------------------------------------
# Bands and FINE
# ----------------------------------------------------------------------------

def test_the_band_nearest_the_target_is_picked_from_either_side():
    tables = band_tables(CENTRES)
    assert blocks.pick_band(tables, CENTRES[9] + 1e6) == 9
    assert blocks.pick_band(tables, CENTRES[9] - 1e6) == 9
    assert blocks.pick_band(tables, 0.5 * (CENTRES[9] + CENTRES[10]) + 1e6) == 10
    with pytest.raises(blocks.BenchError):
        blocks.pick_band(tables, 3e9)


def test_reach_bands_cover_600_to_800_mhz_only():
    tables = band_tables(CENTRES)
    bands = blocks.reach_bands(tables)
    assert bands == sorted(bands)
    for band in bands:
        assert tables[band][blocks.FINE_TOP] >= 600e6
        assert tables[band][0] <= 800e6
    assert 0 not in bands and 15 not in bands
    with pytest.raises(blocks.BenchError):
        blocks.reach_bands(band_tables([100e6] * 16))


def test_fine_code_on_a_known_line_and_out_of_reach():
    table = {0: 700e6, 512: 756.32e6, 1023: 812.53e6}
    assert blocks.fine_at(table, 730e6) == pytest.approx(273, abs=1)
    with pytest.raises(blocks.BenchError):
        blocks.fine_at(table, 850e6)
    with pytest.raises(blocks.BenchError):
        blocks.fine_at({0: 800e6, 512: 760e6, 1023: 700e6}, 750e6)


def test_table_slope_follows_the_segment_of_the_code():
    table = {0: 700e6, 512: 751.2e6, 1023: 812.5e6}
    assert blocks.table_slope(table, 100) == pytest.approx(100e3)
    assert blocks.table_slope(table, 560) == pytest.approx(61.3e6 / 511)
    assert blocks.table_slope(table, 1023) == pytest.approx(61.3e6 / 511)


def test_gain_codes_are_balanced_and_uncorrelated():
    codes = np.array(blocks.gain_codes(560)) - 560
    swing = blocks.GAIN_SWING
    assert codes.size == 7
    assert set(codes) == {-swing, swing}
    assert abs(codes.sum()) == swing
    assert abs(np.dot(codes[1:], codes[:-1])) <= swing**2
    # no sign pattern of three codes repeats
    triples = {tuple(np.sign(codes[k:k + 3])) for k in range(codes.size - 2)}
    assert len(triples) == codes.size - 2


def test_seven_codes_separate_the_two_gains_under_drift_and_noise():
    codes = np.array(blocks.gain_codes(560), dtype=float)
    generator = np.random.default_rng(3)
    for same, later in ((105e3, 8e3), (60e3, 40e3)):
        frequencies = (730e6 + same * (codes - 560) + later * (np.roll(codes, 1) - 560)
                       + 20e3 * np.arange(codes.size) + generator.normal(0, 10e3, codes.size))
        found = measure.lagged_gain(codes, frequencies, lags=2, trend=True)
        assert found == pytest.approx([same, later], abs=6e3)


def test_segment_frequencies_and_a_short_segment():
    # phase-continuous clock: 700 MHz to 5 ns, then 720 MHz
    cycles = np.arange(8)
    first = cycles[cycles / 700e6 <= 5e-9] / 700e6
    later = 5e-9 + (np.arange(1, 9) - (5e-9 * 700e6 % 1)) / 720e6
    edges = np.concatenate([first, later])
    found = blocks.segment_frequencies(edges, [0.0, 5e-9], 4e-9, 1e-9)
    assert found == pytest.approx([700e6, 720e6], rel=1e-9)
    # the window ends on the last edge, so a disturbed cycle past the segment is not read
    disturbed = np.concatenate([first, 5e-9 + np.array([0.5, 3.0, 4.0]) * 1e-9])
    assert blocks.segment_frequencies(disturbed, [0.0], 5e-9, 1e-9) == pytest.approx([700e6], rel=1e-9)
    with pytest.raises(MeasureError):
        blocks.segment_frequencies(edges, [20e-9], 4e-9, 1e-9)


def test_settled_frequencies_skip_the_cycle_after_each_step():
    # 700 MHz, then at 6 ns a step whose first whole cycle runs at 650 MHz, then 720 MHz
    steady = np.arange(6) / 700e6 + 0.2e-9
    after = steady[-1] + 1 / 650e6 + np.arange(5) / 720e6
    edges = np.concatenate([steady, after])
    found = blocks.settled_frequencies(edges, [0.0, 6e-9], [6e-9, 6e-9])
    assert found == pytest.approx([700e6, 720e6], rel=1e-9)
    with pytest.raises(MeasureError):
        blocks.settled_frequencies(edges, [6e-9], [1.9e-9])


def test_segments_hold_three_periods_at_the_floor():
    lengths = [blocks.segment_length(band) for band in range(64)]
    assert all(later <= earlier for earlier, later in zip(lengths, lengths[1:]))
    assert lengths[0] == pytest.approx(3 / 180e6)
    # a band read earlier sizes its own segment
    assert blocks.segment_length(10, 400e6) == pytest.approx(7.5e-9)
    assert blocks.segment_length(10, 900e6) == blocks.DCO_SEGMENT
    assert lengths[63] == pytest.approx(max(blocks.DCO_SEGMENT, 3 / (3 * 180e6)))


def test_phase_spacing_reads_each_phase_error():
    period = 1 / 730e6
    p0 = np.arange(20) * period
    offsets = np.array([0.0, 1e-12, -2e-12, 0.0, 3e-12, 0.0, -1e-12, 0.5e-12])
    edges = [p0 + k * period / 8 + offsets[k] for k in range(8)]
    assert blocks.phase_spacing(edges, 0.0, 20 * period) == pytest.approx(offsets, abs=1e-16)
    with pytest.raises(MeasureError):
        blocks.phase_spacing([p0[:2]] + edges[1:], 0.0, 20 * period)


# ----------------------------------------------------------------------------
# DTC tables
# ----------------------------------------------------------------------------

def dtc_delays(period=1 / 730e6, coarse_error=0.0, weights=None, full_scale=None):
    weights = weights or [1.2e-12 * 2**bit for bit in range(8)]
    codes = blocks.dtc_codes()[blocks.DTC_SETTLE:]
    delays = []
    for csel, fsel in codes:
        fine = sum(weight for bit, weight in enumerate(weights) if fsel >> bit & 1)
        if fsel == 255 and full_scale is not None:
            fine = full_scale
        error = coarse_error if csel == 5 else 0.0
        delays.append(520e-12 + csel * period / 8 + fine + error)
    return codes, delays


def test_dtc_tables_from_a_known_stage():
    period = 1 / 730e6
    codes, delays = dtc_delays(period, coarse_error=3e-12)
    tables = blocks.dtc_tables(codes, delays, period)
    assert tables["offset"] == pytest.approx(520e-12)
    assert tables["step"] == pytest.approx(1.2e-12)
    assert tables["fine"][200] == pytest.approx(240e-12)
    assert tables["coarse_errors"][5] == pytest.approx(3e-12)
    assert tables["coarse_errors"][13] == pytest.approx(3e-12)
    assert tables["coarse_errors"][6] == pytest.approx(0.0, abs=1e-18)
    assert tables["superposition_error"] == pytest.approx(0.0, abs=1e-18)


def test_a_full_scale_short_of_the_bits_sum_scales_the_table():
    codes, delays = dtc_delays(full_scale=0.9 * 306e-12)
    tables = blocks.dtc_tables(codes, delays, 1 / 730e6)
    assert tables["step"] == pytest.approx(0.9 * 1.2e-12)
    assert tables["fine"][255] == pytest.approx(0.9 * 306e-12)
    assert tables["fine"][128] == pytest.approx(0.9 * 153.6e-12)
    assert tables["superposition_error"] == pytest.approx(0.1 * 306e-12)


def test_a_short_fine_bit_shows_in_the_table():
    weights = [1.2e-12 * 2**bit for bit in range(8)]
    weights[7] *= 0.5
    codes, delays = dtc_delays(weights=weights)
    tables = blocks.dtc_tables(codes, delays, 1 / 730e6)
    assert tables["fine"][128] == pytest.approx(76.8e-12)
    assert tables["fine"][127] > tables["fine"][128]


def test_dtc_tables_refuse_a_missing_code():
    codes, delays = dtc_delays()
    with pytest.raises(MeasureError):
        blocks.dtc_tables(codes[:5] + codes[6:], delays[:5] + delays[6:], 1 / 730e6)
    with pytest.raises(MeasureError):
        blocks.dtc_tables(codes[:-1], delays[:-1], 1 / 730e6)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def pass_result():
    period = 1 / 730e6
    codes, delays = dtc_delays(period)
    tables = band_tables(CENTRES)
    return {
        "tables": tables,
        "band": 9,
        "spacing": np.zeros(8),
        "realised_gain": 0.92,
        "next_gain": 0.07,
        "top": {"clock_to_output": 190e-12},
        "dtc": blocks.dtc_tables(codes, delays, period),
        "tdc": {"thresholds": (np.arange(14) - 6.5) * 32e-12},
    }


def test_parameters_carry_the_measured_keys():
    params = blocks.parameters("typical", pass_result())
    assert params["dco"]["realised_gain"] == pytest.approx(0.92)
    assert params["dco"]["next_gain"] == pytest.approx(0.07)
    assert params["mmd"]["clock_to_output_ps"] == pytest.approx(190.0)
    assert params["dtc"]["fine_ps"][255] == pytest.approx(306.0)
    assert blocks.tdc_step(params) == pytest.approx(32e-12)
    assert set(params["dco"]["bands"]) == {str(band) for band in blocks.reach_bands(pass_result()["tables"])}


def test_garbled_measurements_fail_the_parameters():
    result = pass_result()
    result["tdc"]["thresholds"] = result["tdc"]["thresholds"][::-1]
    with pytest.raises(model_params.ParamsError):
        blocks.parameters("typical", result)
    result = pass_result()
    result["realised_gain"] = float("nan")
    with pytest.raises(model_params.ParamsError):
        blocks.parameters("typical", result)
    result = pass_result()
    result["next_gain"] = float("nan")
    with pytest.raises(model_params.ParamsError):
        blocks.parameters("typical", result)


def test_unknown_or_unordered_parts_fail_before_any_run():
    env = {"corner": "typical"}
    with pytest.raises(blocks.BenchError):
        blocks.run_pass(env, 730e6, parts=("dco", "pll"))
    with pytest.raises(blocks.BenchError):
        blocks.run_pass(env, 730e6, parts=("top",))
    with pytest.raises(blocks.BenchError):
        blocks.run_pass(env, 730e6, parts=("dco", "top"))


def test_repeated_time_points_are_dropped(tmp_path):
    (tmp_path / "run.dat").write_text(" time v(a)\n 0 0\n 1e-9 0.5\n 1e-9 0.6\n 2e-9 1.8\n")
    data = blocks.written({"dir": tmp_path}, "run", ["v(a)"])
    assert list(data["time"]) == [0.0, 1e-9, 2e-9]
    assert list(data["v(a)"]) == [0.0, 0.5, 1.8]
    with pytest.raises(blocks.BenchError):
        blocks.written({"dir": tmp_path}, "run", ["v(b)"])


# ----------------------------------------------------------------------------
# Top-level run with the logic
# ----------------------------------------------------------------------------

def test_presets_follow_the_loop_normalisation():
    result = {"band": 13, "tdc": {"step": 30e-12}, "dtc": {"step": 1.25e-12}}
    registers = blocks.preset_registers(result, 730e6, 569.4, 150e3)
    assert (registers["kp"], registers["ki"]) == (40, 30)
    assert registers["fcw"] == round(7.3 * 2**20)
    assert registers["fine"] == 569
    # a quarter FSEL LSB: T/8 of 171.2 ps over 1.25 ps, and 30 ps over 1.25 ps
    assert registers["gain"] == 548
    assert registers["tdc"] == 96
    doubled = blocks.preset_registers(dict(result, dtc={"step": 2.5e-12}), 730e6, 569, 150e3)
    assert doubled["gain"] == 274 and doubled["tdc"] == 48


def test_the_logic_takes_its_presets_after_the_reset_edge():
    reset, written = blocks.preset_times()
    assert 0 < reset < written < blocks.RELEASE
    # reset at the first HCLK edge, the band and FINE preset at the third write
    assert reset == pytest.approx(0.5e-9 + 0.3e-9)
    assert written == pytest.approx(3.5e-9 + 0.3e-9)


def test_sourced_buses_leave_the_logic_on_spare_nets():
    nodes = blocks.logic_nodes(("band", "fine"))
    assert nodes["FINE"] == [f"fine{bit}_x" for bit in range(9, -1, -1)]
    assert nodes["BAND"] == [f"band{bit}_x" for bit in range(5, -1, -1)]
    assert nodes["M"] == [f"m{bit}_d" for bit in range(3, -1, -1)]
    assert blocks.logic_nodes()["FINE"][0] == "fine9_d"


def test_two_point_bands_take_the_bow_of_the_loop_band():
    tables = {9: {0: 700e6, 512: 745e6, 1023: 780e6}, 10: {0: 740e6, 1023: 820e6}, 8: {0: 660e6, 1023: 740e6}}
    shaped = blocks.shaped_tables(tables, 9)
    assert shaped[9] == tables[9]
    # 45 of 80 MHz at FINE 512 in the loop's band, so 45 of 80 in its neighbours too
    assert shaped[10][512] == pytest.approx(740e6 + 80e6 * 45 / 80)
    assert shaped[8][512] == pytest.approx(660e6 + 80e6 * 45 / 80)
    assert shaped[10][0] == 740e6 and shaped[10][1023] == 820e6
    # a loop band with its two ends only leaves every table as it was
    assert blocks.shaped_tables({1: {0: 1.0, 1023: 2.0}, 2: {0: 2.0, 1023: 3.0}}, 1)[2] == {0: 2.0, 1023: 3.0}
