# ============================================================================
# test_dco_post.py  Checks of the DCO bench measurements
# ============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dco_post.py"

spec = importlib.util.spec_from_file_location("dco_post", SCRIPT)
dco_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dco_post)

from ustix.measure import MeasureError  # noqa: E402
from tables import write_table  # noqa: E402

VDD = 1.8


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def ring_run(frequency, cycles=10, steps=400, skew=None, current=-1e-3, vdd=VDD):
    """Eight phases of a ring at frequency, P[k] k*T/8 after P0 plus skew[k]."""
    skew = skew or {}
    period = 1 / frequency
    time = np.arange(cycles * steps + 1) * period / steps
    table = {"time": time}
    for phase in range(8):
        delay = phase * period / 8 + skew.get(phase, 0.0)
        argument = 2 * np.pi * frequency * (time - delay - 0.3 * period)
        table[f"v(p{phase})"] = vdd / 2 * (1 + np.tanh(4 * np.sin(argument)))
    table["v(vdd)"] = np.full_like(time, vdd)
    table["i(vdd)"] = np.full_like(time, current)
    return table


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def test_frequency_of_a_known_ring():
    assert dco_post.ring_frequency(ring_run(750e6)) == pytest.approx(750e6, rel=1e-4)
    assert dco_post.ring_frequency(ring_run(450e6, steps=50)) == pytest.approx(450e6, rel=1e-3)


def test_frequency_refuses_a_drifting_ring():
    table = ring_run(700e6)
    time = table["time"]
    chirp = np.sin(2 * np.pi * (700e6 * time + 0.5 * 3e16 * time ** 2))
    table["v(p0)"] = VDD / 2 * (1 + np.tanh(4 * chirp))
    with pytest.raises(MeasureError):
        dco_post.ring_frequency(table)


def test_frequency_needs_the_supply_and_edges():
    table = ring_run(700e6)
    del table["v(vdd)"]
    with pytest.raises(MeasureError):
        dco_post.ring_frequency(table)
    with pytest.raises(MeasureError):
        dco_post.ring_frequency(ring_run(700e6, cycles=4))


def test_phase_spacing_gives_size_and_sign():
    late = dco_post.phase_spacing_error(ring_run(800e6, skew={3: 4e-12}))
    assert late == pytest.approx(4e-12, abs=0.05e-12)
    early = dco_post.phase_spacing_error(ring_run(800e6, skew={5: -6e-12}))
    assert early == pytest.approx(-6e-12, abs=0.05e-12)


def test_phase_spacing_picks_the_worst_in_either_order():
    first = dco_post.phase_spacing_error(ring_run(800e6, skew={2: 3e-12, 6: -7e-12}))
    second = dco_post.phase_spacing_error(ring_run(800e6, skew={2: -7e-12, 6: 3e-12}))
    assert first == pytest.approx(-7e-12, abs=0.05e-12)
    assert second == pytest.approx(-7e-12, abs=0.05e-12)
    assert abs(dco_post.phase_spacing_error(ring_run(800e6))) < 0.05e-12


def test_phase_spacing_refuses_a_missing_phase():
    table = ring_run(800e6)
    del table["v(p6)"]
    with pytest.raises(MeasureError):
        dco_post.phase_spacing_error(table)


def test_power_of_a_known_current():
    assert dco_post.supply_power(ring_run(800e6, current=-1.5e-3)) == pytest.approx(2.7e-3, rel=1e-6)
    assert dco_post.supply_power(ring_run(800e6, current=1.5e-3)) == pytest.approx(-2.7e-3, rel=1e-6)


def test_power_refuses_an_unsteady_supply():
    table = ring_run(800e6)
    table["v(vdd)"] = table["v(vdd)"] * (1 + 0.05 * np.sin(table["time"] * 1e9))
    with pytest.raises(MeasureError):
        dco_post.supply_power(table)


# ----------------------------------------------------------------------------
# Tuning
# ----------------------------------------------------------------------------

def linear_bias(extra=None):
    vbp = 0.70 - 50e-6 * np.arange(1024)
    if extra is not None:
        code, volts = extra
        vbp[code:] -= volts
    return vbp


def test_dac_reversals_count_codes_that_fail_to_lower_vbp():
    assert dco_post.dac_reversals(linear_bias()) == 0
    vbp = linear_bias()
    vbp[512:] += 60e-6
    assert dco_post.dac_reversals(vbp) == 1
    vbp[700] = vbp[699]
    assert dco_post.dac_reversals(vbp) == 2
    assert dco_post.dac_reversals(linear_bias()[::-1]) == 1023


def test_dac_reversals_refuse_a_short_sweep():
    with pytest.raises(MeasureError, match="1024 expected"):
        dco_post.dac_reversals(linear_bias()[:1000])


def test_fine_step_of_a_straight_dac():
    vbp = linear_bias()
    codes = [0, 512, 1023]
    hertz_per_volt = 120e6 / (vbp[0] - vbp[1023])
    points = {0: {code: 600e6 + hertz_per_volt * (vbp[0] - vbp[code]) for code in codes}}
    step = dco_post.fine_step_max(vbp, points, [(points[0][0], points[0][1023])])
    assert step == pytest.approx(120e6 / 1023, rel=1e-6)


def test_fine_step_finds_a_bad_carry():
    vbp = linear_bias(extra=(512, 100e-6))
    codes = [0, 512, 1023]
    hertz_per_volt = 2.2e6 / 1e-3
    points = {0: {code: 700e6 - hertz_per_volt * (vbp[code] - vbp[0]) for code in codes}}
    step = dco_post.fine_step_max(vbp, points, [(points[0][0], points[0][1023])])
    assert step == pytest.approx(3 * 50e-6 * hertz_per_volt, rel=1e-3)


def test_fine_step_skips_bands_outside_600_to_800_mhz():
    vbp = linear_bias()
    steep = {0: 300e6, 1023: 500e6}
    gentle = {0: 700e6, 512: 700e6 + 100e6 * 512 / 1023, 1023: 800e6}
    bands = [(300e6, 500e6), (700e6, 800e6)]
    step = dco_post.fine_step_max(vbp, {0: steep, 1: gentle}, bands)
    assert step == pytest.approx(100e6 / 1023, rel=1e-3)


def test_fine_step_needs_midpoints_at_both_ends():
    vbp = linear_bias()
    with pytest.raises(MeasureError):
        dco_post.fine_step_max(vbp, {0: {0: 650e6, 1023: 750e6}}, [(650e6, 750e6)])
    points = {0: {0: 600e6, 512: 650e6, 1023: 700e6}, 1: {0: 650e6, 1023: 760e6}}
    bands = [(600e6, 700e6), (650e6, 760e6)]
    with pytest.raises(MeasureError):
        dco_post.fine_step_max(vbp, points, bands)


def test_fine_step_interpolates_the_midpoint_between_bands():
    vbp = linear_bias()
    # Straight bands put FINE 512 at 512/1023 of the range. The outer bands say
    # so, and the middle band, the steepest, must come out straight as well.
    share = 512 / 1023
    bands = [(600e6, 680e6), (640e6, 790e6), (700e6, 800e6)]
    points = {0: {0: 600e6, 512: 600e6 + share * 80e6, 1023: 680e6},
              1: {0: 640e6, 1023: 790e6},
              2: {0: 700e6, 512: 700e6 + share * 100e6, 1023: 800e6}}
    step = dco_post.fine_step_max(vbp, points, bands)
    assert step == pytest.approx(150e6 / 1023, rel=1e-6)
    bent = dict(points)
    bent[0] = {**points[0], 512: 600e6 + 0.6 * 80e6}
    bent[2] = {**points[2], 512: 700e6 + 0.6 * 100e6}
    assert dco_post.fine_step_max(vbp, bent, bands) > 1.3 * step


def test_gain_near_700_mhz():
    vbp = linear_bias()
    share = 512 / 1023
    bands = [(500e6, 620e6), (650e6, 750e6), (720e6, 900e6)]
    points = {0: {0: 500e6, 512: 500e6 + share * 120e6, 1023: 620e6},
              1: {0: 650e6, 1023: 750e6},
              2: {0: 720e6, 512: 720e6 + share * 180e6, 1023: 900e6}}
    band, code, gain = dco_post.gain_near(vbp, points, bands, 700e6)
    assert band == 1
    assert code == pytest.approx(511.5, abs=1)
    assert gain == pytest.approx(100e6 / 1023, rel=1e-6)


def test_gain_near_700_mhz_is_local():
    vbp = linear_bias()
    bands = [(600e6, 800e6)]
    curve = {code: 600e6 + 200e6 * np.sqrt(code / 1023) for code in (0, 256, 512, 1023)}
    points = {0: {code: curve[code] for code in (0, 512, 1023)}}
    # The parabola through FINE 0, 512 and 1023 of a square-root curve crosses
    # 700 MHz at FINE 327 with a slope of 254 kHz, against 196 kHz on average.
    _, code, gain = dco_post.gain_near(vbp, points, bands, 700e6)
    assert code == pytest.approx(327, abs=1)
    assert gain == pytest.approx(254e3, rel=0.01)


def test_band_table_refuses_a_gap_or_a_falling_band():
    with pytest.raises(MeasureError):
        dco_post.band_table({band: {0: 1e8, 1023: 2e8} for band in range(63)})
    points = {band: {0: 1e8 * (band + 1), 1023: 1.1e8 * (band + 1)} for band in range(64)}
    points[4] = {0: 5e8, 1023: 4e8}
    with pytest.raises(MeasureError):
        dco_post.band_table(points)


def gray_order():
    sweep = np.arange(1024)
    return sweep ^ (sweep >> 1)


def test_read_dac_puts_a_gray_sweep_in_code_order(tmp_path):
    codes = gray_order()
    assert codes[512] == 768
    path = tmp_path / "dac.dat"
    write_table(path, {"v-sweep": np.arange(1024.0), "v(code)": codes.astype(float),
                       "v(xdut.vbp)": linear_bias()[codes]})
    vbp = dco_post.read_dac(path)
    assert vbp[1023] == pytest.approx(0.70 - 50e-6 * 1023)
    assert vbp[768] == pytest.approx(0.70 - 50e-6 * 768)
    assert dco_post.dac_reversals(vbp) == 0


def test_read_dac_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        dco_post.read_dac(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("v-sweep v(code) v(xdut.vbp)\n0 0 0.7\n1 1 abc\n")
    with pytest.raises(MeasureError):
        dco_post.read_dac(garbled)
    short = tmp_path / "short.dat"
    write_table(short, {"v-sweep": np.arange(10.0), "v(code)": np.arange(10.0),
                        "v(xdut.vbp)": linear_bias()[:10]})
    with pytest.raises(MeasureError, match="every code"):
        dco_post.read_dac(short)
    uncoded = tmp_path / "uncoded.dat"
    write_table(uncoded, {"v-sweep": np.arange(1024.0), "v(xdut.vbp)": linear_bias()})
    with pytest.raises(MeasureError, match="v\\(code\\)"):
        dco_post.read_dac(uncoded)


def test_read_dac_refuses_a_repeated_or_fractional_code(tmp_path):
    codes = gray_order().astype(float)
    repeated = codes.copy()
    repeated[5] = repeated[4]
    path = tmp_path / "repeated.dat"
    write_table(path, {"v-sweep": np.arange(1024.0), "v(code)": repeated,
                       "v(xdut.vbp)": linear_bias()})
    with pytest.raises(MeasureError, match="every code"):
        dco_post.read_dac(path)
    fractional = codes.copy()
    fractional[7] += 0.5
    path = tmp_path / "fractional.dat"
    write_table(path, {"v-sweep": np.arange(1024.0), "v(code)": fractional,
                       "v(xdut.vbp)": linear_bias()})
    with pytest.raises(MeasureError, match="between integers"):
        dco_post.read_dac(path)


def test_script_fails_on_an_empty_run_folder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "f_lowest_mhz" not in result.stdout


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

STEP_F0 = 700e6
STEP_PERIOD = 1 / STEP_F0


def clean(delta):
    return lambda age: np.full_like(age, delta)


def kicked(delta, share, length=2 * STEP_PERIOD):
    """Moves by share*delta for length, then jumps to delta."""
    return lambda age: np.where(age < length, share * delta, delta)


def settling(delta, tau):
    return lambda age: delta * (1 - np.exp(-age / tau))


def stepped_pair(steps, first=3e-9, spacing=8e-9, stop=None, step=2e-12):
    """Held and stepped ring runs; steps holds (old, new, response) in order."""
    stop = stop or first + spacing * len(steps)
    time = np.arange(0, stop, step)
    moved = np.zeros_like(time)
    code = np.full(time.size, steps[0][0])
    level = 0.0
    for index, (_, new, response) in enumerate(steps):
        start = first + index * spacing
        later = time >= start
        moved[later] = level + response(time[later] - start)
        level = float(response(np.array([1.0]))[0]) + level
        code[later] = new
    runs = []
    for shift in (np.zeros_like(time), moved):
        frequency = STEP_F0 + shift
        phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * step)))
        table = {"time": time}
        for k in range(8):
            table[f"v(p{k})"] = VDD / 2 * (1 + np.tanh(4 * np.sin(phase - 2 * np.pi * (k / 8 + 0.3))))
        table["v(vdd)"] = np.full_like(time, VDD)
        runs.append(table)
    for bit in range(10):
        runs[1][f"v(s{bit})"] = ((code >> bit) & 1).astype(float)
    return runs


def test_step_of_known_settling():
    hold, move = stepped_pair([(511, 512, clean(5e6)), (512, 448, settling(-5e6, 0.5e-9)),
                               (448, 704, clean(10e6))])
    rows = dco_post.step_table(hold, move)
    assert [row[:2] for row in rows] == [(511, 512), (512, 448), (448, 704)]
    # A period window of an exponential reaches 2% where exp(-t/tau) times
    # sinh(x)/x, x = T/(2 tau), falls to 0.02. Windows lie T/8 apart, because
    # P[k] rising and P[k+4] falling share their middle.
    x = STEP_PERIOD / 1e-9
    expected = 0.5e-9 * np.log(50 * np.sinh(x) / x)
    assert within_last_window(rows[1][2], expected)
    assert rows[1][4] == pytest.approx(-5e6, rel=0.01)
    assert rows[1][3] == pytest.approx(0, abs=0.5)
    assert rows[2][4] == pytest.approx(10e6, rel=0.01)
    assert rows[0][2] < 0.55 * STEP_PERIOD


def within_last_window(settle, expected):
    return expected - STEP_PERIOD / 8 - 5e-12 <= settle <= expected + 5e-12


def test_step_kick_has_size_and_sign():
    hold, move = stepped_pair([(511, 512, kicked(5e6, -0.3)), (512, 448, kicked(-5e6, 1.3)),
                               (448, 704, clean(10e6))])
    rows = dco_post.step_table(hold, move)
    assert rows[0][3] == pytest.approx(30, abs=1)
    # The last window outside 2% still holds 0.02/1.3 of a period of the kick.
    assert within_last_window(rows[0][2], (2.5 - 0.02 / 1.3) * STEP_PERIOD)
    # An overshoot is no opposite excursion, but it delays the settling.
    assert rows[1][3] == pytest.approx(0, abs=0.5)
    assert within_last_window(rows[1][2], (2.5 - 0.02 / 0.3) * STEP_PERIOD)


def test_step_worst_in_either_order():
    # The slow step has the longest settling and the kicked one the largest
    # opposite excursion, so the worst pair comes from two different steps.
    x = STEP_PERIOD / 2e-9
    slow_settle = 1e-9 * np.log(50 * np.sinh(x) / x)
    orders = (
        [(511, 512, clean(5e6)), (512, 448, settling(-5e6, 1e-9)), (448, 704, kicked(10e6, -0.2))],
        [(511, 512, clean(5e6)), (512, 768, kicked(10e6, -0.2)), (768, 704, settling(-5e6, 1e-9))],
    )
    for steps in orders:
        settle, kick = dco_post.step_worst(dco_post.step_table(*stepped_pair(steps)))
        assert within_last_window(settle, slow_settle)
        assert kick == pytest.approx(20, abs=0.5)
    assert dco_post.step_worst([(0, 1, 1e-9, 5.0, 1.0), (1, 2, 2e-9, 3.0, 1.0)]) == (2e-9, 5.0)
    assert dco_post.step_worst([(1, 2, 2e-9, 3.0, 1.0), (0, 1, 1e-9, 5.0, 1.0)]) == (2e-9, 5.0)
    with pytest.raises(MeasureError):
        dco_post.step_worst([])


def test_step_refuses_bad_runs():
    hold, move = stepped_pair([(511, 512, clean(5e6)), (512, 448, clean(-5e6)), (448, 704, clean(10e6))])
    bare = dict(move)
    del bare["v(s3)"]
    with pytest.raises(MeasureError):
        dco_post.step_table(hold, bare)
    late = dict(move)
    late["time"] = move["time"] + 20e-12
    with pytest.raises(MeasureError):
        dco_post.step_table(hold, late)
    wrong = stepped_pair([(511, 512, clean(-5e6)), (512, 448, clean(-5e6)), (448, 704, clean(10e6))])
    with pytest.raises(MeasureError):
        dco_post.step_table(*wrong)
    short = stepped_pair([(511, 512, clean(5e6)), (512, 448, clean(-5e6))])
    with pytest.raises(MeasureError):
        dco_post.step_table(*short)


def test_collect_runs_needs_both_step_runs(tmp_path):
    hold, move = stepped_pair([(511, 512, clean(5e6)), (512, 448, clean(-5e6)), (448, 704, clean(10e6))])
    write_table(tmp_path / "near800_12_320.dat", ring_run(800e6))
    write_table(tmp_path / "step_hold_9.dat", hold)
    with pytest.raises(MeasureError):
        dco_post.collect_runs(tmp_path)
    (tmp_path / "step_move_9.dat").write_text("time v(p0)\n0 0.1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        dco_post.collect_runs(tmp_path)


def test_fixed_run_gives_its_codes_and_frequency(tmp_path):
    write_table(tmp_path / "fixed_8_512.dat", ring_run(712e6))
    write_table(tmp_path / "tran_8_0.dat", ring_run(650e6))
    band, code, frequency = dco_post.fixed_run(tmp_path)
    assert (band, code) == (8, 512)
    assert frequency == pytest.approx(712e6, rel=1e-4)


def test_fixed_run_needs_exactly_one_run(tmp_path):
    with pytest.raises(MeasureError):
        dco_post.fixed_run(tmp_path)
    write_table(tmp_path / "fixed_8_512.dat", ring_run(712e6))
    write_table(tmp_path / "fixed_9_512.dat", ring_run(760e6))
    with pytest.raises(MeasureError):
        dco_post.fixed_run(tmp_path)
    (tmp_path / "fixed_9_512.dat").unlink()
    (tmp_path / "fixed_8_512.dat").write_text("time v(p0)\n0 0.1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        dco_post.fixed_run(tmp_path)


def test_step_counts_a_small_move_the_wrong_way():
    hold, move = stepped_pair([(511, 512, clean(-60e3)), (512, 448, clean(-5e6)), (448, 704, clean(10e6))])
    rows = dco_post.step_table(hold, move)
    assert rows[0][4] == pytest.approx(-60e3, rel=0.05)
    assert dco_post.wrong_way_count(rows) == 1
    assert dco_post.wrong_way_count(rows[1:]) == 0


# ----------------------------------------------------------------------------
# Band set figures
# ----------------------------------------------------------------------------

def geometric_bands(step=0.03, tune=0.09, count=64, low=200e6):
    return [(low * (1 + step) ** band, low * (1 + step) ** band * (1 + tune)) for band in range(count)]


def test_band_step_of_a_geometric_set():
    bands = geometric_bands()
    assert dco_post.band_step_max_pct(bands) == pytest.approx(3.0, rel=1e-9)
    bands[40] = (bands[40][0] * 1.02, bands[40][1] * 1.02)
    assert dco_post.band_step_max_pct(bands) == pytest.approx(100 * (1.03 * 1.02 - 1), rel=1e-9)


def test_band_step_refuses_a_falling_band():
    bands = geometric_bands()
    bands[10] = bands[9]
    with pytest.raises(MeasureError):
        dco_post.band_step_max_pct(bands)


def test_fine_range_over_band_step():
    assert dco_post.fine_range_ratio_min(geometric_bands()) == pytest.approx(3.0, rel=1e-9)
    narrow = geometric_bands()
    narrow[5] = (narrow[5][0], narrow[5][0] * 1.06)
    # The narrow band's top also widens the step into band 6 at FINE 1023.
    step = 100 * (1.03 * 1.09 / 1.06 - 1)
    assert dco_post.fine_range_ratio_min(narrow) == pytest.approx(6.0 / step, rel=1e-6)


def test_shares_interpolate_between_measured_bands():
    bands = geometric_bands()
    points = {band: {0: low, 1023: high} for band, (low, high) in enumerate(bands)}
    points[0][512] = bands[0][0] + 0.4 * (bands[0][1] - bands[0][0])
    points[63][512] = bands[63][0] + 0.6 * (bands[63][1] - bands[63][0])
    shares = dco_post.all_shares(points, bands)
    assert shares[0] == pytest.approx(0.4)
    assert shares[63] == pytest.approx(0.6)
    assert shares[21] == pytest.approx(0.4 + 0.2 * 21 / 63)
    del points[63][512]
    with pytest.raises(MeasureError):
        dco_post.all_shares(points, bands)


def test_band_table_file_holds_every_band(tmp_path):
    bands = geometric_bands()
    points = {band: {0: low, 1023: high} for band, (low, high) in enumerate(bands)}
    for band in (0, 30, 63):
        points[band][512] = bands[band][0] + 0.5 * (bands[band][1] - bands[band][0])
    path = tmp_path / "dco_bands.csv"
    dco_post.write_band_table(path, points, bands)
    rows = path.read_text().splitlines()
    assert rows[0] == "band,fine0_mhz,fine512_mhz,fine1023_mhz,fine512_measured"
    assert len(rows) == 65
    band, low, middle, high, measured = rows[11].split(",")
    assert int(band) == 10 and measured == "0"
    assert float(low) == pytest.approx(bands[10][0] / 1e6, abs=1e-4)
    assert float(middle) == pytest.approx(0.5 * (bands[10][0] + bands[10][1]) / 1e6, abs=1e-4)
    assert float(high) == pytest.approx(bands[10][1] / 1e6, abs=1e-4)


def test_drift_from_the_reference_temperature(tmp_path):
    assert dco_post.drift_max_pct(tmp_path) is None
    write_table(tmp_path / "drift_32_512_27.dat", ring_run(700e6))
    write_table(tmp_path / "drift_32_512_-40.dat", ring_run(665e6))
    write_table(tmp_path / "drift_32_512_125.dat", ring_run(721e6))
    assert dco_post.drift_max_pct(tmp_path) == pytest.approx(5.0, rel=1e-3)
    (tmp_path / "drift_32_512_27.dat").unlink()
    with pytest.raises(MeasureError):
        dco_post.drift_max_pct(tmp_path)


def test_printed_values_are_read_and_checked(tmp_path):
    path = tmp_path / "dac_source.txt"
    path.write_text("dac_source_min_mv = 2.345000e+02\n")
    assert dco_post.printed_values(path) == {"dac_source_min_mv": pytest.approx(234.5)}
    path.write_text("dac_source_min_mv = none\n")
    with pytest.raises(MeasureError):
        dco_post.printed_values(path)
    with pytest.raises(MeasureError):
        dco_post.printed_values(tmp_path / "absent.txt")
