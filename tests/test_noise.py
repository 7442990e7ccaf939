# ============================================================================
# test_noise.py  Known answers for the ISF and device-noise estimate
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from model import noise
from ustix.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "noise"
PERIOD = 1.6e-9
CHARGE = 2e-15


def ring_isf(phase):
    """Crossing shift per charge (s/C) of a made-up ring node, mean 300."""
    return 800 * np.cos(2 * np.pi * phase) - 250 * np.sin(4 * np.pi * phase) + 300


def kicked_edges(schedule, offset, drift=2e-12, unsettled=0.3e-12, cycles=90):
    """Edge train of a ring with start-up drift and the kicks of schedule.

    Each kick moves every later edge by h(phase) times its charge, and the
    edges in the first cycle after it by a further decaying amount.
    """
    count = np.arange(cycles)
    edges = 0.137e-9 + offset + count * PERIOD + drift * (count / cycles) ** 2
    for time, _, sign in schedule:
        phase = ((time - 0.137e-9) / PERIOD) % 1.0
        later = edges > time
        cycles_after = (edges[later] - time) / PERIOD
        edges[later] += ring_isf(phase) * sign * CHARGE + sign * unsettled * np.exp(-cycles_after / 0.4)
    return edges


# ----------------------------------------------------------------------------
# ISF from kicks
# ----------------------------------------------------------------------------

def test_isf_from_synthetic_kicks():
    schedule = noise.kick_schedule(10 * PERIOD, PERIOD, {"p0": 24}, spacing=3)
    times = np.array([time for time, _, _ in schedule])
    signs = np.array([sign for _, _, sign in schedule])
    trains = [kicked_edges(schedule, 0.0), kicked_edges(schedule, PERIOD / 2)]
    shifts = noise.kick_shifts(trains, times, PERIOD, settle=1.5)
    phases = noise.kick_phases(trains[0], times, PERIOD)
    measured = shifts / (signs * CHARGE)
    truth = ring_isf(phases)
    assert np.max(np.abs(measured - truth)) < 40
    assert np.mean(measured) == pytest.approx(np.mean(truth), abs=15)
    grid = noise.periodic_grid(phases, measured, 24)
    assert grid[0] == pytest.approx(ring_isf(0.0), abs=60)
    assert grid[6] == pytest.approx(ring_isf(0.25), abs=60)


def test_isf_sign_of_kicks_matters():
    schedule = noise.kick_schedule(10 * PERIOD, PERIOD, {"p0": 24}, spacing=3)
    times = np.array([time for time, _, _ in schedule])
    signs = np.array([sign for _, _, sign in schedule])
    trains = [kicked_edges(schedule, 0.0), kicked_edges(schedule, PERIOD / 2)]
    shifts = noise.kick_shifts(trains, times, PERIOD, settle=1.5)
    # read as if every kick had been positive, the mean is lost
    assert abs(np.mean(shifts / CHARGE) - 300) > 150


def test_schedule_alternates_and_spreads():
    schedule = noise.kick_schedule(0.0, 1.0, {"p0": 8, "vp": 4}, spacing=3, half={"vp"})
    assert len(schedule) == 12
    p0 = [(time % 1.0, sign) for time, node, sign in schedule if node == "p0"]
    vp = [time % 1.0 for time, node, _ in schedule if node == "vp"]
    assert [sign for _, sign in p0] == [1, -1] * 4
    assert max(vp) < 0.5
    assert np.all(np.diff([time for time, _, _ in schedule]) > 2.5)


def test_common_shift_is_taken_out():
    phases = (np.arange(20) + 0.5) / 20
    signs = np.array([1, -1] * 10)
    inverse = 1 / (signs * CHARGE)
    truth = ring_isf(phases)
    # a 0.2 ps shift on every kick, read through alternating signs
    common = noise.common_shift({"p0": (truth + 0.2e-12 * inverse, inverse)})
    assert common == pytest.approx(0.2e-12, rel=0.1)
    assert noise.common_shift({"p0": (truth - 0.2e-12 * inverse, inverse)}) == pytest.approx(-0.2e-12, rel=0.1)
    with pytest.raises(MeasureError):
        noise.common_shift({"p0": (truth, np.full(20, 1 / CHARGE))})


def test_kick_fit_refuses_garbled_edges():
    schedule = noise.kick_schedule(10 * PERIOD, PERIOD, {"p0": 12}, spacing=3)
    times = np.array([time for time, _, _ in schedule])
    edges = kicked_edges(schedule, 0.0)
    with pytest.raises(MeasureError):
        noise.kick_shifts([np.delete(edges, 40)], times, PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_shifts([edges], times[::-1], PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_shifts([edges[:2]], times, PERIOD)
    with pytest.raises(MeasureError):
        noise.periodic_grid([0.1, 0.2, 0.3], [1.0, np.nan, 2.0], 8)


# ----------------------------------------------------------------------------
# Phase noise formulas
# ----------------------------------------------------------------------------

def test_white_noise_against_hand_value():
    # Gamma_rms 0.5, q_max 100 fC, 1e-22 A^2/Hz white, 600 MHz carrier:
    # L(1 MHz) = Gamma_rms^2 S / (2 q_max^2 (2 pi 1 MHz)^2) = -104.99 dBc/Hz
    carrier, q_max, white = 600e6, 100e-15, 1e-22
    phase = np.arange(64) / 64
    gamma = 0.5 * math.sqrt(2) * np.cos(2 * np.pi * phase)
    h = gamma / (q_max * 2 * np.pi * carrier)
    white_part, flicker_part = noise.timing_psd(h, np.full(64, white), np.zeros((1, 64)))
    level = noise.single_sideband(np.array([1e6]), carrier, white_part + flicker_part)
    assert level[0] == pytest.approx(-104.99, abs=0.03)
    # no DC in the ISF, so no flicker upconversion
    _, flicker_only = noise.timing_psd(h, np.zeros(64), np.full((1, 64), 1e-20))
    assert flicker_only[0] < 1e-12 * np.mean(np.abs(h)) ** 2 * 1e-20


def test_flicker_through_isf_mean():
    # Gamma_dc 0.1 and 1e-20 A^2/Hz flicker at 100 kHz, 100 fC, 600 MHz:
    # L = Gamma_dc^2 S / (2 q_max^2 (2 pi f)^2) = -78.97 dBc/Hz
    carrier, q_max = 600e6, 100e-15
    h = np.full(32, 0.1 / (q_max * 2 * np.pi * carrier))
    white_part, flicker_part = noise.timing_psd(h, np.zeros(32), np.full((1, 32), 1e-20))
    level = noise.single_sideband(np.array([1e5]), carrier, white_part + flicker_part)
    assert level[0] == pytest.approx(-78.97, abs=0.03)


def test_modulated_noise_weights_by_phase():
    # noise only where h is zero gives nothing, where h is large gives all
    h = np.array([0.0, 0.0, 1000.0, 1000.0])
    quiet, _ = noise.timing_psd(h, np.array([1e-20, 1e-20, 0.0, 0.0]), np.zeros((1, 4)))
    loud, _ = noise.timing_psd(h, np.array([0.0, 0.0, 1e-20, 1e-20]), np.zeros((1, 4)))
    assert quiet == 0.0
    assert loud == pytest.approx(0.5 * 1e6 * 1e-20)


def test_frequency_noise_and_fit():
    offsets = np.logspace(3, 8, 21)
    # 1 Hz^2/Hz of frequency noise is L = 1/(2 f^2): -63.01 dBc/Hz at 1 kHz
    assert noise.frequency_noise_dbc(offsets[:1], np.array([1.0]))[0] == pytest.approx(-63.01, abs=0.01)
    white = 10 ** (-110 / 10) * (1e6 / offsets) ** 2
    dbc = 10 * np.log10(white * (1 + 200e3 / offsets))
    level, corner = noise.fit_white_flicker(offsets, dbc)
    assert level == pytest.approx(-110, abs=0.05)
    assert corner == pytest.approx(200e3, rel=0.02)
    with pytest.raises(MeasureError):
        noise.frequency_noise_dbc(offsets[:1], np.array([-1.0]))
    with pytest.raises(MeasureError):
        noise.single_sideband(offsets, 600e6, np.zeros(offsets.size))
    with pytest.raises(MeasureError):
        noise.timing_psd(np.ones(4), np.ones(3), np.zeros((1, 4)))


# ----------------------------------------------------------------------------
# TDC edges
# ----------------------------------------------------------------------------

def test_node_and_source_variance():
    # 1e-22 A^2/Hz over 20 ps into 100 uA: 1e-22*20e-12/(2*1e-8) = 1e-28 s^2
    assert noise.node_variance(1e-22, 0.0, 20e-12, 100e-6) == pytest.approx(1e-28)
    # a 1e-16 A^2 offset over 20 ps into 100 uA adds (20e-12*1e-8/1e-4)^2
    assert noise.node_variance(0.0, 1e-16, 20e-12, 100e-6) == pytest.approx(4e-30)
    # kT/C at 300 K on 10 fF seen through a 1e10 V/s edge (I = 100 uA)
    kelvin = 300.0
    expected = noise.BOLTZMANN * kelvin / 10e-15 / 1e10 ** 2
    assert noise.settled_variance(kelvin, 100e-6, 1e10) == pytest.approx(expected)
    with pytest.raises(MeasureError):
        noise.node_variance(1e-22, 0.0, 20e-12, 0.0)
    with pytest.raises(MeasureError):
        noise.settled_variance(kelvin, 100e-6, -1e10)


def test_path_takes_rank_means():
    variances = {("a", "x"): 4e-26, ("a", "y"): 0.0, ("b", "x"): 9e-26}
    ranks = [[("a", "x"), ("a", "y")], [("b", "x")]]
    assert noise.path_jitter(ranks, variances) == pytest.approx(math.sqrt(2e-26 + 9e-26))


def test_band_power_of_flicker():
    frequency = np.logspace(3, 10, 29)
    psd = 1e-14 / frequency + 1e-24
    # integral of 1e-14/f from 10 kHz to 50 MHz is 1e-14 ln(5000)
    assert noise.band_power(frequency, psd) == pytest.approx(1e-14 * math.log(5000), rel=0.01)
    with pytest.raises(MeasureError):
        noise.band_power(frequency[10:], psd[10:])


# ----------------------------------------------------------------------------
# Netlist and simulator output
# ----------------------------------------------------------------------------

NETLIST = """* cells
.subckt cell VDD VSS A Y
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ nf=1 mult=2 m=2
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
.ends
.subckt top VDD VSS IN OUT
Xa VDD VSS IN MID cell $ first
Xb VDD VSS MID
+ OUT cell
.ends
"""


def test_netlist_reading():
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / "cells.spice"
    path.write_text(NETLIST)
    devices = noise.subckt_devices(path, "cell")
    assert sorted(devices) == ["xmn1", "xmp1"]
    assert devices["xmn1"][-1] == "m=2"
    assert noise.subckt_ports(path, "cell") == ["vdd", "vss", "a", "y"]
    instances = noise.subckt_instances(path, "top")
    assert instances["xb"] == (["vdd", "vss", "mid", "out"], "cell")
    with pytest.raises(noise.NoiseError):
        noise.subckt_devices(path, "nothing")


def test_dco_deck_holds_reset_released():
    CASES.mkdir(parents=True, exist_ok=True)
    phases = " ".join(f"P{k}" for k in range(7, -1, -1))
    codes = " ".join(f"BAND{bit}" for bit in range(5, -1, -1)) + " " + " ".join(f"FINE{bit}" for bit in range(9, -1, -1))
    path = CASES / "dco_reset.spice"
    path.write_text(f".subckt dco VDD VSS IBIAS IDAC {codes}\n+ {phases} RESETB\n.ends\n")
    env = {"SIGNOFF_HEADER": str(path), "SIGNOFF_NETLIST": str(path), "vdd": 1.8}
    lines = noise.dco_top(env, 42, 300)
    assert any(line.startswith("Xdco") and line.endswith("RESETB dco") for line in lines)
    assert "V_resetb resetb_d VSS 1.8000" in lines
    # band 42 is 101010
    assert "V_band5 band5_d VSS 1.8000" in lines and "V_band4 band4_d VSS 0.0000" in lines
    assert "V_band1 band1_d VSS 1.8000" in lines and "V_band0 band0_d VSS 0.0000" in lines
    # FINE 300 is 0100101100
    assert "V_fine8 fine8_d VSS 1.8000" in lines and "V_fine9 fine9_d VSS 0.0000" in lines
    path.write_text(f".subckt dco VDD VSS IBIAS IDAC {codes} {phases} TRIM\n.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.dco_top(env, 42, 300)
    with pytest.raises(noise.NoiseError):
        noise.dco_top(env, 64, 300)


def test_spectrum_and_currents_reading():
    CASES.mkdir(parents=True, exist_ok=True)
    good = CASES / "spectrum_good.dat"
    good.write_text("frequency onoise_spectrum\n1e3 2e-9\n1e10 1e-11\n")
    frequency, psd = noise.read_spectrum(good)
    assert psd[0] == pytest.approx(4e-18)
    bad = CASES / "spectrum_bad.dat"
    bad.write_text("frequency onoise_spectrum\n1e3 -2e-9\n1e10 1e-11\n")
    with pytest.raises(MeasureError):
        noise.read_spectrum(bad)
    garbled = CASES / "spectrum_garbled.dat"
    garbled.write_text("frequency onoise_spectrum\n1e3 abc\n")
    with pytest.raises(MeasureError):
        noise.read_spectrum(garbled)
    text = "bias point 0\ni(vsense_a) = 1.5e-05\ni(vsense_b) = -2e-05\nbias point 1\ni(vsense_a) = 3e-05\n"
    with pytest.raises(MeasureError):
        noise.drain_currents(text, ["a", "b"], 2)
    currents = noise.drain_currents(text + "i(vsense_b) = 0\n", ["a", "b"], 2)
    assert currents["b"][0] == pytest.approx(-2e-5)


def test_environment_must_be_complete():
    with pytest.raises(noise.NoiseError):
        noise.environment({"SIGNOFF_HEADER": "x"})
    CASES.mkdir(parents=True, exist_ok=True)
    header = CASES / "header.spice"
    header.write_text("* header\n")
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CASES / "none.spice"),
                "SIGNOFF_DIR": str(CASES), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    with pytest.raises(noise.NoiseError):
        noise.environment(settings)
    with pytest.raises(noise.NoiseError):
        noise.environment(dict(settings, SIGNOFF_NETLIST=str(header), SIGNOFF_VDD="high"))
