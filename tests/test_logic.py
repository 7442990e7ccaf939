# ============================================================================
# test_logic.py  Logic bench runner and reset test
# ============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

FINISHED = """CHECK pass case_a: first
CHECK FAIL case_a: second 12 us
case case_a: 2 checks, 1 failed
"""


def test_checks_are_read():
    assert logic.parse_checks("case_a", FINISHED, 0) == [
        ("pass", "case_a: first"), ("FAIL", "case_a: second 12 us")]


@pytest.mark.parametrize("output, returncode", [
    (FINISHED, 1),
    (FINISHED.replace("case case_a: 2 checks, 1 failed\n", ""), 0),
    (FINISHED.replace("2 checks", "3 checks"), 0),
    (FINISHED.replace("1 failed", "0 failed"), 0),
    ("case case_a: 0 checks, 0 failed\n", 0),
    ("", 0),
])
def test_unfinished_case_fails(output, returncode):
    with pytest.raises(RuntimeError):
        logic.parse_checks("case_a", output, returncode)


def test_band_targets_lie_between_bands():
    words = logic.band_targets("typical")
    assert len(words) == 3 and words == sorted(words)
    assert all(6.1 < word < 7.9 for word in words)


# ----------------------------------------------------------------------------
# Stand-in DCO table
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner, span, fine_range", [
    ("typical", 3.4, 0.13), ("slow", 3.3, 0.09), ("fast", 3.6, 0.18)])
def test_table_is_a_linear_bank(corner, span, fine_range):
    table = logic.band_table(corner)
    assert table.shape == (64, 1024)
    mid = table[:, 512]
    assert mid[63] / mid[0] == pytest.approx(span, rel=1e-3)
    assert np.all(np.diff(mid) > 0) and np.all(np.diff(table, axis=1) > 0)
    assert table[20, -1] / table[20, 0] == pytest.approx(1 + fine_range, rel=2e-3)

    # 1/f is linear in the band code, so its second difference vanishes
    inverse = 1.0 / mid
    assert np.max(np.abs(np.diff(inverse, 2))) < 1e-9 * np.max(inverse)


def test_table_covers_the_word_and_keeps_the_reset_band_low():
    for corner in ("typical", "slow", "fast"):
        table = logic.band_table(corner)
        assert table[0, 0] < 600 and table[63, -1] > 800
        assert table[52, -1] < 1330


def test_window_targets_sit_outside_the_window():
    for corner in ("slow", "fast"):
        table = logic.band_table(corner)
        words = logic.window_targets(corner)
        assert len(words) == 6
        for word in words:
            mhz = word * 100.0
            codes = [np.interp(mhz, table[band], np.arange(1024)) for band in range(64)
                     if table[band, 0] <= mhz <= table[band, -1]]
            assert any(abs(code - 287) < 2 or abs(code - 737) < 2 for code in codes)


def test_presets_reach_the_target():
    table = logic.band_table("typical")
    band, fine, kp, ki = logic.table_presets(table, 730.0, 1 / 730e6, 30e-12, 10e-9)
    assert abs(table[band, fine] - 730.0) < table[band, fine] - table[band, fine - 1]
    assert abs(fine - 512) < 300 and 1 <= kp <= 255 and 1 <= ki <= 255

    # The fast corner's wider FINE range has the larger gain a code, so
    # smaller gain codes, in about the ratio of the ranges
    fast = logic.table_presets(logic.band_table("fast"), 730.0, 1 / 730e6, 30e-12, 10e-9)
    assert fast[2] / kp == pytest.approx(0.13 / 0.18, rel=0.1)


def test_presets_outside_every_band_fail():
    table = logic.band_table("typical")
    with pytest.raises(ValueError):
        logic.table_presets(table, 2000.0, 1 / 2e9, 30e-12, 10e-9)


COLD = "CHECK pass cold_7p4: locks\ncalibrated kp=51 ki=38 span=3135 step=84 band=14 fine=355\n"


def test_calibration_is_read():
    assert logic.parse_calibration("cold_7p4", COLD) == {
        "kp_cold": 51, "ki_cold": 38, "span_cold": 3135, "step_cold": 84, "band_cold": 14,
        "fine_cold": 355}


@pytest.mark.parametrize("output", [
    "",
    COLD + "calibrated kp=52 ki=38 span=3135 step=84 band=14 fine=355\n",
    COLD.replace(" fine=355", ""),
    COLD.replace("ki=38", "ki=x"),
    COLD.replace("span=3135", "span=0"),
])
def test_missing_or_garbled_calibration_fails(output):
    with pytest.raises(RuntimeError):
        logic.parse_calibration("cold_7p4", output)


def test_every_reference_is_a_cold_start_at_the_word():
    for name, case in logic.CASES.items():
        if "reference" in case:
            reference = logic.CASES[case["reference"]]
            assert reference["start"] == "cold" and reference["fcw"] == case["word"], name
            assert case["write_state"] in logic.STATES.values()


def fake_runs(monkeypatch, reference_verdict="pass"):
    runs = []

    def simulate(image, name, folder, extra=None):
        runs.append((name, dict(extra or {})))
        verdict = reference_verdict if name.startswith("cold_") else "pass"
        output = f"CHECK {verdict} {name}: one\n"
        if name.startswith("cold_"):
            output += "calibrated kp=51 ki=38 span=3135 step=84 band=14 fine=355\n"
        return output + f"case {name}: 1 checks, {int(verdict == 'FAIL')} failed\n", 0

    monkeypatch.setattr(logic, "simulate", simulate)
    return runs


def test_reference_runs_once_and_reaches_the_case(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch)
    references = {}
    for name in ("cal_search", "cal_gain"):
        assert logic.run_case(None, name, tmp_path / name, references) == [("pass", f"{name}: one")]
    assert [name for name, _ in runs] == ["cold_7p4", "cal_search", "cal_gain"]
    assert runs[1][1] == runs[2][1] == {"kp_cold": 51, "ki_cold": 38, "span_cold": 3135,
                                        "step_cold": 84, "band_cold": 14, "fine_cold": 355}


def test_failing_reference_fails_the_case(monkeypatch, tmp_path):
    fake_runs(monkeypatch, "FAIL")
    checks = logic.run_case(None, "cal_tdc", tmp_path / "cal_tdc", {})
    assert checks[0][0] == "FAIL" and "cold_7p9" in checks[0][1]


def test_case_settings_reach_the_bench(tmp_path):
    slow = logic.case_arguments("loss_300ns", tmp_path)
    assert slow["host_period_ns"] == 1000.0 and slow["ref_stop_length_ns"] == 300.0
    window = logic.case_arguments("window_stop", tmp_path)
    assert window["window_lead_ns"] == 1000.0 and window["window_stop_ns"] == 60000.0
    tdc = logic.case_arguments("cal_tdc", tmp_path)
    assert tdc["write_state"] == 6 and tdc["word_next"] == logic.model_run.fcw_word(7.9)
    assert logic.case_arguments("hreset_odd", tmp_path)["parity"] == 1
    assert logic.case_arguments("hreset_even", tmp_path)["parity"] == 0
    assert "host_period_ns" not in logic.case_arguments("close_bit", tmp_path)


def test_unknown_case_is_refused(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["logic.py", "nocase"])
    with pytest.raises(SystemExit):
        logic.main()


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def test_reset_leaves_no_unknown(tmp_path):
    assert logic.reset_test(tmp_path) == (0, 0)


def test_reset_test_sees_an_unknown_output(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    top = rtl / "ustix_logic.sv"
    text = top.read_text()
    assert "assign LOL  = lol;" in text
    top.write_text(text.replace("assign LOL  = lol;", "assign LOL  = 1'bx;"))
    sources = [path for path in sorted(rtl.glob("*.sv")) if path.name != "ustix_cosim.sv"]
    unknowns, wrong = logic.reset_test(tmp_path, sources)
    # One bit at every sample, and LOL is wrong at reset as well
    assert unknowns == 221 and wrong == 1


# ----------------------------------------------------------------------------
# Monitor window sum
# ----------------------------------------------------------------------------

def window_counts(tmp_path, *args):
    image = tmp_path / "window_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "window_tb", "-o", str(image),
                               str(ROOT / "tb" / "window_tb.sv"), str(ROOT / "rtl" / "monitor.sv")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(image), *args], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    windows = re.search(r"^window_windows = (\d+)$", result.stdout, re.MULTILINE)
    assert windows, result.stdout
    return [int(value) for value in re.findall(r"^window_count = (\d+)$", result.stdout, re.MULTILINE)]


def test_window_sums_the_moduli(tmp_path):
    # A partial window first, which is not counted
    assert window_counts(tmp_path) == [7 * 4096, 10 * 4096]
    assert window_counts(tmp_path, "+first=10", "+second=7") == [10 * 4096, 7 * 4096]


def test_window_sum_saturates(tmp_path):
    # 70,000 would wrap to 4,464 in 16 bits
    assert window_counts(tmp_path, "+cycles=7000") == [49000, 65535]


# ----------------------------------------------------------------------------
# One short case around the block models
# ----------------------------------------------------------------------------

def test_close_bit_case(tmp_path):
    image = logic.compile_bench(tmp_path)
    checks = logic.run_case(image, "close_bit", tmp_path / "close_bit")
    assert checks and all(verdict == "pass" for verdict, _ in checks)


def test_short_dco_table_stops_the_run(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.skip("no iverilog")
    image = logic.compile_bench(tmp_path)
    args = logic.case_arguments("close_bit", tmp_path)
    table = (tmp_path / "dco_mhz.hex").read_text().splitlines()
    (tmp_path / "dco_mhz.hex").write_text("\n".join(table[:16 * 1024]) + "\n")
    command = ["vvp", "-n", str(image)] + [logic.model_run.plusarg(key, value) for key, value in args.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert "fewer than 64 bands" in result.stdout + result.stderr
    with pytest.raises(RuntimeError):
        logic.parse_checks("close_bit", result.stdout + result.stderr, result.returncode)
