# ============================================================================
# test_model_corner_pass.py  Known answers for the model's transistor pass
# ============================================================================

import numpy as np
import pytest

from model import corner_pass
from ustix import blocks, measure

SPAN = 3.4
UNITS = 63 / (SPAN - 1)
FINE_RATIO = 1.15


def bottoms(lowest=400e6, weights=(1, 2, 4, 8, 16, 32)):
    """FINE 0 of all 64 bands of a bank whose period is linear in its units off."""
    off = {band: sum(weight for bit, weight in enumerate(weights) if not band >> bit & 1)
           for band in range(64)}
    scale = lowest * (UNITS + off[0])
    return {band: scale / (UNITS + off[band]) for band in range(64)}


# ----------------------------------------------------------------------------
# Band selection
# ----------------------------------------------------------------------------

def test_candidates_keep_every_band_that_can_reach():
    found = corner_pass.candidate_bands(bottoms())
    table = bottoms()
    assert all(table[band] <= 800e6 for band in found)
    assert all(table[band] * corner_pass.RANGE_LIMIT >= 600e6 for band in found)
    skipped = [band for band in range(64) if band not in found]
    assert all(table[band] > 800e6 or table[band] * corner_pass.RANGE_LIMIT < 600e6 for band in skipped)
    assert found == list(range(found[0], found[-1] + 1))


def test_law_bands_set_every_bit_apart():
    design = blocks.bank_design(corner_pass.LAW_BANDS, True)
    assert np.linalg.matrix_rank(design) == 7
    assert len(corner_pass.LAW_BANDS) == 13 and min(corner_pass.LAW_BANDS) == 16
    assert max(np.diff(corner_pass.LAW_BANDS)) <= 5


def fake_sweeps(monkeypatch, fine_ratio, table=None, slope=0.0):
    table = bottoms() if table is None else table
    reads = []

    def sweep(env, ic, name, segments, floors=None):
        reads.append(segments)
        return [table[band] * ((fine_ratio + slope * (band - 32)) if fine else 1.0) for band, fine in segments]
    monkeypatch.setattr(corner_pass, "sweep", sweep)
    return reads


def test_band_tables_from_two_sweeps(monkeypatch):
    reads = fake_sweeps(monkeypatch, FINE_RATIO, slope=-5e-4)
    tables = corner_pass.band_tables({}, [])
    assert sorted(tables) == list(range(64))
    for band, table in tables.items():
        assert table[0] == pytest.approx(bottoms()[band], rel=1e-9)
        ratio = FINE_RATIO - 5e-4 * (band - 32)
        assert table[blocks.FINE_TOP] == pytest.approx(ratio * bottoms()[band], rel=1e-9)
    # FINE 0 in the law's bands only, FINE 1023 in a few of them
    assert [band for band, _ in reads[0]] == list(corner_pass.LAW_BANDS)
    tops = [band for band, _ in reads[1]]
    assert set(tops) < set(corner_pass.LAW_BANDS) and len(tops) < 10
    assert FINE_RATIO * bottoms()[min(tops)] < 600e6


def test_a_bit_off_its_binary_weight_is_followed(monkeypatch):
    # bit 4 at 16.5 units in place of 16, as a mismatch sample might leave it
    table = bottoms(weights=(1, 2, 4, 8, 16.5, 32))
    fake_sweeps(monkeypatch, FINE_RATIO, table=table)
    tables = corner_pass.band_tables({}, [])
    for band in (15, 16, 47, 48):
        assert tables[band][0] == pytest.approx(table[band], rel=1e-9)


def test_a_bank_off_its_law_fails(monkeypatch):
    table = bottoms()
    table[32] *= 1.03
    fake_sweeps(monkeypatch, FINE_RATIO, table=table)
    with pytest.raises(corner_pass.PassError):
        corner_pass.band_tables({}, [])


def test_a_fine_range_wider_than_assumed_fails(monkeypatch):
    # a range of 1.45 lets a skipped band reach 600 MHz, which the guard must catch
    fake_sweeps(monkeypatch, 1.45, table=bottoms(320e6))
    with pytest.raises(corner_pass.PassError):
        corner_pass.band_tables({}, [])
    # with the lowest law band among the candidates, the law gives the bands below
    fake_sweeps(monkeypatch, FINE_RATIO, table=bottoms(450e6))
    assert corner_pass.band_tables({}, [])[0][0] == pytest.approx(450e6, rel=1e-9)


def test_bands_that_do_not_rise_fail(monkeypatch):
    def sweep(env, ic, name, segments, floors=None):
        return [700e6 - 1e6 * band for band, _ in segments]
    monkeypatch.setattr(corner_pass, "sweep", sweep)
    with pytest.raises(corner_pass.PassError):
        corner_pass.band_tables({}, [])


def test_law_miss_against_the_long_holds():
    law = {0: 700e6, blocks.FINE_TOP: 800e6}
    assert corner_pass.law_miss(law, {0: 707e6, 512: 750e6, blocks.FINE_TOP: 800e6}) == pytest.approx(7 / 707)
    assert corner_pass.law_miss(law, {0: 700e6, blocks.FINE_TOP: 792e6}) == pytest.approx(8 / 792)


def test_centre_code_on_the_line():
    table = {0: 660e6, blocks.FINE_TOP: 780e6}
    assert corner_pass.centre_code(table, 720e6) == round(60 / 120 * blocks.FINE_TOP)
    assert corner_pass.centre_code(table, 650e6) == blocks.GAIN_SWING


# ----------------------------------------------------------------------------
# Gain and divider timing from known edges
# ----------------------------------------------------------------------------

def ring_edges(codes, start, same_hz, next_hz, centre, base=730e6):
    """P0 edges of a ring whose frequency follows the codes with two lags."""
    period = corner_pass.PERIOD
    bounds = [0.0] + [start + index * period for index in range(len(codes) + 1)]
    frequencies = [base] + [base + same_hz * (code - centre)
                            + next_hz * ((codes[index - 1] if index else centre) - centre)
                            for index, code in enumerate(codes)]
    edges, phase = [], 0.0
    for low, high, frequency in zip(bounds[:-1], bounds[1:], frequencies):
        cycles = np.arange(np.ceil(phase), phase + (high - low) * frequency)
        edges += list(low + (cycles - phase) / frequency)
        phase += (high - low) * frequency
    return np.array(edges)


@pytest.mark.parametrize("same_hz, next_hz", [(110e3, 5e3), (80e3, 30e3)])
def test_fine_gain_separates_the_lags(same_hz, next_hz):
    centre = 512
    codes = blocks.gain_codes(centre)
    start = 20e-9
    edges = ring_edges(codes, start, same_hz, next_hz, centre)
    found = corner_pass.fine_gain(edges, codes, start, centre)
    # the phase between edges is interpolated linearly, so a step in the
    # middle of a cycle, which no ring makes, reads a few percent low
    assert found["same_cycle_hz"] == pytest.approx(same_hz, rel=0.1)
    assert found["next_cycle_hz"] == pytest.approx(next_hz, abs=0.1 * same_hz)


def test_fine_gain_of_the_wrong_sign_fails():
    codes = blocks.gain_codes(512)
    edges = ring_edges(codes, 20e-9, -110e3, 0.0, 512)
    with pytest.raises(corner_pass.PassError):
        corner_pass.fine_gain(edges, codes, 20e-9, 512)


def divider_edges(delay, modulus=corner_pass.DIVIDER_M, frequency=730e6, slip=None):
    """P0 edges and DIV edges every modulus P0 edges, delay after their P0 edge."""
    p0 = np.arange(0.0, corner_pass.DIVIDER_STOP, 1 / frequency)
    div, index = [], 3
    while index < p0.size:
        div.append(p0[index] + delay)
        index += modulus + (1 if slip is not None and len(div) == slip else 0)
    return p0, np.array(div)


@pytest.mark.parametrize("delay", [180e-12, 260e-12])
def test_divider_clock_to_output_and_counts(delay):
    p0, div = divider_edges(delay)
    found = corner_pass.divider_timing(p0, div, corner_pass.DIVIDER_M)
    assert found["clock_to_output"] == pytest.approx(delay, abs=1e-13)
    assert found["count_errors"] == 0


def test_divider_count_error_is_caught():
    p0, div = divider_edges(200e-12, slip=3)
    assert corner_pass.divider_timing(p0, div, corner_pass.DIVIDER_M)["count_errors"] == 1
    p0, div = divider_edges(200e-12, modulus=corner_pass.DIVIDER_M + 1, frequency=900e6)
    assert corner_pass.divider_timing(p0, div, corner_pass.DIVIDER_M)["count_errors"] >= 2


def test_divider_with_too_few_cycles_fails():
    p0, div = divider_edges(200e-12)
    with pytest.raises(corner_pass.PassError):
        corner_pass.divider_timing(p0, div[div < corner_pass.DIVIDER_FROM + 15e-9], corner_pass.DIVIDER_M)


def test_schedule_steps_fine_once_a_reference_period():
    schedule, codes, start, stop = corner_pass.loop_band_schedule(13, 600)
    steps = [(time, entry["fine"]) for time, entry in schedule if time >= start]
    assert [code for _, code in steps] == codes
    assert np.allclose(np.diff([time for time, _ in steps]), corner_pass.PERIOD)
    assert stop == pytest.approx(start + len(codes) * corner_pass.PERIOD)
    holds = [entry["fine"] for time, entry in schedule if time < start][:len(corner_pass.HOLD_CODES)]
    assert holds == list(corner_pass.HOLD_CODES)


def test_loop_band_covers_the_target():
    reach = {13: {0: 661e6, 1023: 776e6}, 14: {0: 700e6, 1023: 820e6}}
    assert corner_pass.loop_band_for(reach, 730e6) == (13, True)
    assert corner_pass.loop_band_for(reach, 790e6, nearest=True) == (14, True)


def test_a_band_set_below_the_target_gives_its_nearest_band_in_either_order():
    low, high = {0: 554.6e6, 1023: 649.3e6}, {0: 585.3e6, 1023: 684.8e6}
    for reach in ({14: low, 15: high}, {15: high, 14: low}):
        assert corner_pass.loop_band_for(reach, 730e6, nearest=True) == (15, False)
        with pytest.raises(corner_pass.PassError):
            corner_pass.loop_band_for(reach, 730e6)


def test_a_band_set_above_the_target_gives_its_lowest_band():
    reach = {3: {0: 760e6, 1023: 880e6}, 2: {0: 740e6, 1023: 850e6}}
    assert corner_pass.loop_band_for(reach, 730e6, nearest=True) == (2, False)


# ----------------------------------------------------------------------------
# Divider deck
# ----------------------------------------------------------------------------

def test_divider_replaces_its_stand_in(tmp_path):
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "vdd": 1.8}
    lines = corner_pass.divider_deck(env)
    assert "Xrx_mmd VDD VSS P0 rx_mmd phase_rx" not in lines
    assert any(line.startswith("Xmmd VDD VSS P0 m3 m2 m1 m0 HOLD DIV mmd") for line in lines)
    assert sum(line.startswith("Xtop ") and " m0_d start" in line for line in lines) == 1


def test_divider_deck_without_its_stand_in_fails(monkeypatch):
    monkeypatch.setattr(blocks, "dco_top", lambda env: ["Xtop VDD VDDL 0 start"])
    with pytest.raises(corner_pass.PassError):
        corner_pass.divider_deck({})


OPERATING_POINT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
m.xtop.xb_m0.x0.msky130_fd_pr__nfet_01v8#body = 2.262735e-11
xtop.div = 4.137748e-07
xtop.hold = 0.000000e+00
xtop.m3 = 1.062630e-08
xtop.p0 = 1.800000e+00
xtop.xmmd.ck1 = 1.750000e+00
vdd#branch = -1.2e-05
"""


def test_divider_start_holds_its_own_nodes_only():
    lines = corner_pass.divider_ic(OPERATING_POINT)
    assert lines == [".ic v(xtop.div)=0.00000", ".ic v(xtop.m3)=0.00000", ".ic v(xtop.xmmd.ck1)=1.75000"]


def test_divider_start_without_a_divider_node_fails():
    with pytest.raises(corner_pass.PassError):
        corner_pass.divider_ic(OPERATING_POINT.replace("xtop.xmmd.ck1", "xtop.other"))
    with pytest.raises(corner_pass.PassError):
        corner_pass.divider_ic("")


# ----------------------------------------------------------------------------
# TDC sweep
# ----------------------------------------------------------------------------

def test_skews_pass_the_outer_thresholds():
    expected = list(np.linspace(-200e-12, 210e-12, 14))
    skews = corner_pass.tdc_skews(expected)
    assert skews[0] == skews[1] and np.all(np.diff(skews[1:]) > 0)
    assert skews[1] <= -210e-12 - corner_pass.TDC_MARGIN + 1e-15
    assert skews[-1] >= 210e-12 + corner_pass.TDC_MARGIN - 1e-15
    assert np.max(np.diff(skews[1:])) <= corner_pass.TDC_GRID + 1e-15


def tdc_record(skews, thresholds, vdd=1.8):
    """REF and FB edges a reference period apart, and Q levels that follow the count."""
    period, first, step = corner_pass.PERIOD, 3e-9, 10e-12
    time = np.arange(0.0, first + (len(skews) + 1) * period, step)
    ref = np.where((time - first) % period < 0.5 * period, vdd, 0.0) * (time >= first)
    fb = np.zeros_like(time)
    q = np.zeros((14, time.size))
    for cycle, skew in enumerate(skews):
        edge = first + cycle * period + skew
        fb[(time >= edge) & (time < edge + 4e-9)] = vdd
        count = int(np.sum(skew >= np.asarray(thresholds)))
        for bit in range(count):
            q[bit][(time >= edge + 1e-9) & (time < edge + period)] = vdd
    data = {"time": time, "v(ref)": ref, "v(fb)": fb}
    data.update({f"v(q{bit})": q[bit] for bit in range(14)})
    return data


@pytest.mark.parametrize("tdc_step", [25e-12, 45e-12])
def test_tdc_thresholds_and_step_from_a_known_sweep(tdc_step):
    thresholds = (np.arange(14) - 6.5) * tdc_step + 5e-12
    skews = corner_pass.tdc_skews(list(thresholds))
    found = blocks.tdc_read(tdc_record(skews, thresholds), 1.8)
    assert np.allclose(found["thresholds"], thresholds, atol=corner_pass.TDC_GRID)
    assert found["step"] == pytest.approx(tdc_step, rel=0.1)


def test_tdc_sweep_that_misses_a_level_fails():
    thresholds = (np.arange(14) - 6.5) * 45e-12
    skews = corner_pass.tdc_skews(list(thresholds * 0.5))
    with pytest.raises(measure.MeasureError):
        blocks.tdc_read(tdc_record(skews, thresholds), 1.8)
