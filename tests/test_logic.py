# ============================================================================
# test_logic.py  Logic bench runner and reset test
# ============================================================================

import shutil
import sys
from pathlib import Path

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
    params = logic.schema.default_params("typical")
    words = logic.band_targets(params)
    assert len(words) == 3 and words == sorted(words)
    assert all(6.1 < word < 7.9 for word in words)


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
# One short case around the block models
# ----------------------------------------------------------------------------

def test_close_bit_case(tmp_path):
    image = logic.compile_bench(tmp_path)
    checks = logic.run_case(image, "close_bit", tmp_path / "close_bit")
    assert checks and all(verdict == "pass" for verdict, _ in checks)
