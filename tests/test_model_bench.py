# ============================================================================
# test_model_bench.py  Known answers for the model bench's own figures
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

REFERENCE = 100e6


def started(frequency, count, windows=1, lock_ns=20000.0):
    """A run whose DCO runs at frequency and whose monitor read count."""
    edges = np.arange(0, 100e-6 * frequency) / frequency
    boundaries = np.array([30e-6, 30e-6 + 4096 / REFERENCE, 30e-6 + 2 * 4096 / REFERENCE])
    registers = {address: 0 for address in bench.READS}
    registers[bench.COUNT] = count
    registers[bench.WINDOWS] = windows
    reads = np.array([[99000.0 + 200 * index, address, registers[address]]
                      for index, address in enumerate(bench.READS)])
    return {
        "edges": edges, "windows": boundaries, "registers": registers, "reads": reads,
        "summary": {"lock_ns": lock_ns, "reset_ns": 400.0},
    }


@pytest.mark.parametrize("count, expected", [(29901, 0.0033), (29899, -0.0033)])
def test_monitor_error_sign_and_size(count, expected):
    # 730 MHz over 4,096 reference cycles is 29,900.8 DCO cycles
    result = started(730e6, count)
    error = bench.monitor_error_pct(result, REFERENCE)
    assert error == pytest.approx(100 * (count * REFERENCE / 4096 / 730e6 - 1), abs=2e-5)
    assert np.sign(error) == np.sign(expected)


def test_monitor_error_catches_a_factor_of_two():
    result = started(730e6, 2 * 29901)
    assert bench.monitor_error_pct(result, REFERENCE) == pytest.approx(100.0, rel=0.01)


def test_monitor_without_a_window_fails():
    with pytest.raises(bench.BenchError):
        bench.monitor_error_pct(started(730e6, 29901, windows=0), REFERENCE)
    result = started(730e6, 29901)
    result["windows"] = result["windows"][:1]
    with pytest.raises(bench.BenchError):
        bench.monitor_error_pct(result, REFERENCE)


def test_calibrated_codes_from_the_registers():
    # band 45 is 0b10_1101: its two upper bits sit above FINE
    registers = {bench.BANDFINE: (0b10 << 14) | (562 << 4) | 0b1101, bench.GAIN: 557,
                 bench.KPKI: (55 << 8) | 74, bench.TDC: 105}
    assert bench.calibrated(registers) == {"band": 45, "fine": 562, "gain": 557,
                                           "kp": 74, "ki": 55, "tdc": 105}
    registers[bench.BANDFINE] = (0b01 << 14) | (562 << 4) | 0b1101
    assert bench.calibrated(registers)["band"] == 29


def test_lock_time_from_release():
    assert bench.lock_time_us(started(730e6, 0, lock_ns=20400.0)) == pytest.approx(20.0)
    assert bench.lock_time_us(started(730e6, 0, lock_ns=-1.0)) == float("inf")


def test_record_starts_after_lock_and_settling():
    result = started(730e6, 0, lock_ns=20000.0)
    edges = bench.record(result, 5.0, 50.0, "test")
    assert edges[0] >= 25e-6 and edges[0] < 25e-6 + 2 / 730e6
    assert edges[-1] - edges[0] == pytest.approx(50e-6, abs=2 / 730e6)
    with pytest.raises(bench.BenchError):
        bench.record(result, 5.0, 90.0, "test")


def test_read_back_needs_every_register():
    result = started(730e6, 29901)
    result["reads"] = result["reads"][:-1]
    with pytest.raises(bench.BenchError):
        bench.read_back(result)


# ----------------------------------------------------------------------------
# DCO temperature ratio
# ----------------------------------------------------------------------------

def fake_dco(monkeypatch, megahertz):
    """DCO runs whose frequency follows the header's own .temp line."""
    def state(env, band, fine):
        return []

    def deck(env, ic, name, segments, length):
        text = Path(env["SIGNOFF_HEADER"]).read_text()
        celsius = float(text.split(".temp ")[1].split()[0])
        return [np.array([megahertz[celsius]])]

    monkeypatch.setattr(bench.blocks, "dco_state", state)
    monkeypatch.setattr(bench.blocks, "dco_deck", deck)
    monkeypatch.setattr(bench.blocks, "segment_frequencies", lambda edges, *args: [edges[0] * 1e6])


def test_temperature_ratio_from_three_runs(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.temp 125\n.param vdd=1.71\n")
    fake_dco(monkeypatch, {-40.0: 549.0, 27.0: 720.0, 125.0: 926.0})
    env = {"SIGNOFF_HEADER": str(header), "dir": tmp_path}
    table = bench.dco_temperature(env, 13)
    assert table["celsius"] == [-40.0, 27.0, 125.0]
    assert table["ratio"] == pytest.approx([549 / 720, 1.0, 926 / 720], abs=1e-5)


def test_temperature_needs_one_temp_line(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* no temperature here\n")
    fake_dco(monkeypatch, {})
    with pytest.raises(bench.BenchError):
        bench.dco_temperature({"SIGNOFF_HEADER": str(header), "dir": tmp_path}, 13)


# ----------------------------------------------------------------------------
# Spur channels
# ----------------------------------------------------------------------------

def band_set(*ranges):
    return {"ref": {"mhz": 100.0},
            "dco": {"bands": {str(band): {"fine": [0, 1023], "mhz": list(span)}
                              for band, span in enumerate(ranges)}}}


def test_reachable_within_a_band_and_not_in_a_gap_or_above():
    params = band_set((600.0, 690.0), (700.0, 764.8))
    assert bench.reachable(params, 7 + 2**-10)
    assert bench.reachable(params, 6.2)
    assert not bench.reachable(params, 6.95)
    assert not bench.reachable(params, 8 - 2**-10)
    assert bench.band_set_mhz(params) == (600.0, 764.8)


def test_fraction_word_is_the_written_one():
    assert bench.fraction_word(7 + 1 / 3) == 349525
    assert bench.fraction_word(7 + 2**-10) == 1024
    assert bench.fraction_word(8.0) == 0


def fake_spurs(monkeypatch, fractions, levels):
    """Spur runs whose level is looked up by channel; returns the offsets asked for."""
    asked = {}
    monkeypatch.setattr(bench, "SPUR_FRACTIONS", fractions)
    monkeypatch.setattr(bench, "MISSED_FRACTIONS", [])
    monkeypatch.setattr(bench, "cold_start", lambda params, fcw, *args, **options: {"fcw": fcw})
    monkeypatch.setattr(bench, "check_run", lambda *args, **options: None)
    monkeypatch.setattr(bench, "record", lambda result, *args: result["fcw"])

    def level(fcw, offsets):
        asked[fcw] = offsets
        return levels[round(fcw - 7, 9)]

    monkeypatch.setattr(bench.analysis, "spur_dbc", level)
    return asked


def test_spurs_take_offsets_from_the_word(monkeypatch):
    asked = fake_spurs(monkeypatch, [1 / 3], {round(1 / 3, 9): -50.0})
    figures = bench.spurs(band_set((690.0, 765.0)), None)
    assert figures["worst_dbc"] == -50.0
    assert asked[7 + 1 / 3][0] == pytest.approx(100e6 / 2**20)


def test_spurs_pick_the_worst_channel_in_either_order(monkeypatch):
    for first, second in ((-48.0, -41.0), (-41.0, -48.0)):
        fake_spurs(monkeypatch, [2**-10, 0.3], {round(2**-10, 9): first, 0.3: second})
        figures = bench.spurs(band_set((690.0, 765.0)), None)
        assert figures["worst_dbc"] == -41.0
        assert figures["worst_fraction"] == (2**-10 if first == -41.0 else 0.3)
        assert figures["unreached_channels"] == 0


def test_an_unreached_channel_fails_the_row_and_the_rest_are_printed(monkeypatch):
    fake_spurs(monkeypatch, [2**-10, 1 - 2**-10], {round(2**-10, 9): -52.0})
    figures = bench.spurs(band_set((600.0, 690.0), (690.0, 764.8)), None)
    assert figures["unreached_channels"] == 1
    assert figures["worst_dbc"] == bench.UNREACHED_DBC
    assert figures["worst_dbc"] > -32
    assert figures["worst_fraction"] == 1 - 2**-10
    assert figures["reached_worst_dbc"] == -52.0
    assert figures["channel1_dbc"] == -52.0
    assert "channel2_dbc" not in figures
    assert figures["band_set_high_mhz"] == 764.8


# ----------------------------------------------------------------------------
# Jitter channels
# ----------------------------------------------------------------------------

def fake_jitter(monkeypatch, levels):
    """Jitter runs whose rms is looked up by channel and dither."""
    made = []

    def start(params, fcw, workdir, stop_us, **options):
        made.append((round(fcw - bench.JITTER_INTEGER, 9), options["dither"]))
        return {"key": made[-1]}

    monkeypatch.setattr(bench, "cold_start", start)
    monkeypatch.setattr(bench, "check_run", lambda *args, **options: None)
    monkeypatch.setattr(bench, "record", lambda result, *args: result["key"])
    monkeypatch.setattr(bench.analysis, "jitter_rms", lambda key: levels[key])
    return made


def test_jitter_picks_the_worst_channel_in_either_order(monkeypatch):
    for first, second in ((8.1e-12, 7.9e-12), (7.9e-12, 8.1e-12)):
        fake_jitter(monkeypatch, {(0.3, True): first, (0.7, True): second})
        level, channel = bench.jitter(None, None, True, [0.3, 0.7])
        assert level == 8.1e-12
        assert channel == (0.3 if first > second else 0.7)


def test_jitter_without_dither_runs_the_channel_asked_for(monkeypatch):
    made = fake_jitter(monkeypatch, {(0.7, False): 9.8e-12})
    assert bench.jitter(None, None, False, [0.7]) == (9.8e-12, 0.7)
    assert made == [(0.7, False)]


def test_every_spur_channel_is_resolved_by_its_record():
    # the flat-top read needs each offset at least 8 bins from the carrier
    least = 8 / (bench.SPUR_RECORD * 1e-6)
    for fraction in bench.SPUR_FRACTIONS:
        offsets = bench.analysis.spur_offsets(bench.fraction_word(bench.SPUR_INTEGER + fraction), 100e6)
        assert min(offsets) >= least, fraction


def test_a_plain_six_tenths_puts_its_fifth_harmonic_at_191_hz():
    word = bench.fraction_word(7.6)
    assert word == 629146
    assert bench.analysis.spur_offsets(word, 100e6)[0] == pytest.approx(2 * 100e6 / 2**20)


def test_a_missed_channel_is_run_and_printed_but_held_out_of_the_worst(monkeypatch):
    for first, missed in ((-48.0, -30.0), (-30.0, -48.0)):
        fake_spurs(monkeypatch, [2**-10], {round(2**-10, 9): first, 0.6: missed})
        monkeypatch.setattr(bench, "MISSED_FRACTIONS", [0.6])
        monkeypatch.setattr(bench.analysis, "offsets_in_reach",
                            lambda edges, offsets: (offsets[1:], offsets[:1]))
        figures = bench.spurs(band_set((690.0, 765.0)), None)
        assert figures["worst_dbc"] == first
        assert figures["worst_fraction"] == 2**-10
        assert figures["missed_channels"] == 1
        assert figures["missed1_reached_dbc"] == missed
        assert figures["missed1_unreached_offsets"] == 1


def test_the_missed_channel_is_plain_six_tenths_and_its_record_misses_191_hz():
    assert bench.MISSED_FRACTIONS == [0.6]
    offsets = bench.analysis.spur_offsets(bench.fraction_word(bench.SPUR_INTEGER + 0.6), 100e6)
    least = 8 / (bench.SPUR_RECORD * 1e-6)
    assert min(offsets) < least
