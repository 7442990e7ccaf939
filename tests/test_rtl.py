# ============================================================================
# test_rtl.py  Lint, synthesis and behavioural loop of the logic
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
SYNTHESISED = [path for path in RTL if path.name != "ustix_cosim.sv"]
CASES = 3
CHECKS_PER_CASE = 10


def run(command, timeout=120, cwd=ROOT):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                          timeout=timeout)


# ----------------------------------------------------------------------------
# Lint and synthesis
# ----------------------------------------------------------------------------

def test_rtl_present():
    names = {path.stem for path in RTL}
    assert {"mash2", "residue_split", "loop_filter", "lock_detect", "regs",
            "handshake", "sync2", "sequencer", "calibration", "divider", "multiplier", "lms",
            "monitor", "ustix_logic", "ustix_cosim"} <= names


@pytest.mark.parametrize("path", RTL, ids=lambda path: path.name)
def test_lint(path):
    result = run(["verilator", "--lint-only", "-Wall", "-y", "rtl",
                  str(path.relative_to(ROOT))])
    assert result.returncode == 0, result.stderr


def test_synthesis():
    files = " ".join(str(path.relative_to(ROOT)) for path in SYNTHESISED)
    script = (f"read_slang --top ustix_logic {files}; synth -top ustix_logic; "
              "check -assert; select -assert-none t:$_DLATCH*; stat")
    result = run(["yosys", "-p", script], timeout=300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    flops = re.findall(r"(\d+)\s+\$_DFFE?_\w+", result.stdout)
    assert sum(int(count) for count in flops) > 100


# ----------------------------------------------------------------------------
# Behavioural closed loop
# ----------------------------------------------------------------------------

def test_loop_locks(tmp_path):
    binary = tmp_path / "loop_tb"
    sources = ["tb/loop_tb.sv"] + [str(path.relative_to(ROOT)) for path in RTL]
    compiled = run(["iverilog", "-g2012", "-s", "loop_tb", "-o", str(binary), *sources])
    assert compiled.returncode == 0, compiled.stderr
    result = run(["vvp", "-n", str(binary)])
    assert result.returncode == 0, result.stderr
    print(result.stdout)

    summary = re.search(r"loop_tb: (\d+) passed, (\d+) failed", result.stdout)
    assert summary, result.stdout
    passed, failed = int(summary[1]), int(summary[2])
    assert failed == 0, result.stdout
    assert passed == CASES * CHECKS_PER_CASE
    locks = [int(cycle) for cycle in re.findall(r"lock at cycle (-?\d+)", result.stdout)]
    assert len(locks) == CASES and all(0 < cycle < 200 for cycle in locks)
