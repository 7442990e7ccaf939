# ============================================================================
# test_bias_post.py  Known answers for the bias bench figures
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "bias_post.py"

SUPPLY = 1.8
CURRENT = 40e-6
SUPPLY_CURRENT = 100e-6
DELAY = 1.2e-6
SETTLE = 100e-9
QUICK_DELAY = 50e-9


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def start(time, delay):
    return np.where(time < delay, 0.0, 1.0 - np.exp(-(time - delay) / SETTLE))


def bench_files(folder):
    time = np.arange(0.0, 6e-6 + 1e-12, 2e-9)
    supply = SUPPLY * np.clip(time / 1e-6, 0.0, 1.0)
    shape = start(time, DELAY)
    write(folder / "bias_tran.dat", {
        "time": time, "v(vdd)": supply,
        "i(vibias)": CURRENT * shape, "i(vidac)": CURRENT * shape,
        "i(vdd)": -SUPPLY_CURRENT * shape})

    quick_supply = SUPPLY * np.clip(time / 10e-9, 0.0, 1.0)
    quick = start(time, QUICK_DELAY)
    write(folder / "bias_quick.dat", {
        "time": time, "v(vdd_quick)": quick_supply,
        "i(vquick_bias)": CURRENT * quick, "i(vquick_dac)": CURRENT * quick,
        "i(vquick)": -SUPPLY_CURRENT * quick})

    sweep = np.linspace(0.0, SUPPLY, 181)
    ramp = CURRENT * np.clip((sweep - 1.0) / 0.4, 0.0, 1.0)
    write(folder / "bias_ramp.dat", {"v-sweep": sweep, "i(vibias)": ramp, "i(vidac)": ramp})

    load = np.linspace(0.5, 0.9, 41)
    write(folder / "bias_load.dat", {
        "v-sweep": load,
        "i(vout_bias)": CURRENT * (1 + 1e-3 * (load - 0.7)),
        "i(vout_dac)": CURRENT * np.ones_like(load)})


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_answer(tmp_path):
    bench_files(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    reach = DELAY + SETTLE * math.log(10)
    assert figures["ibias_ua"] == pytest.approx(40.0, rel=1e-4)
    assert figures["idac_ua"] == pytest.approx(40.0, rel=1e-4)
    assert figures["startup_ns"] == pytest.approx((reach - 1e-6) * 1e9, abs=0.5)
    assert figures["ramp_to_90pct_ns"] == pytest.approx(reach * 1e9, abs=0.5)
    assert figures["supply_uw"] == pytest.approx(180.0, rel=1e-4)
    assert figures["quick_startup_ns"] == pytest.approx(
        (QUICK_DELAY + SETTLE * math.log(10) - 10e-9) * 1e9, abs=0.5)
    assert figures["ramp_ibias_ua"] == pytest.approx(40.0, rel=1e-6)
    assert figures["start_vdd_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["load_span_pct"] == pytest.approx(0.04, rel=1e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["bias_tran.dat", "bias_quick.dat", "bias_ramp.dat", "bias_load.dat"])
def test_missing_file_fails(tmp_path, name):
    bench_files(tmp_path)
    (tmp_path / name).unlink()
    code, _ = run(tmp_path)
    assert code != 0


def test_garbled_file_fails(tmp_path):
    bench_files(tmp_path)
    path = tmp_path / "bias_tran.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _ = run(tmp_path)
    assert code != 0


def test_truncated_file_fails(tmp_path):
    bench_files(tmp_path)
    path = tmp_path / "bias_load.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10]) + "\n")
    code, _ = run(tmp_path)
    assert code != 0


def test_dead_bias_fails(tmp_path):
    bench_files(tmp_path)
    time = np.arange(0.0, 6e-6 + 1e-12, 2e-9)
    write(tmp_path / "bias_tran.dat", {
        "time": time, "v(vdd)": SUPPLY * np.clip(time / 1e-6, 0.0, 1.0),
        "i(vibias)": np.zeros_like(time), "i(vidac)": np.zeros_like(time),
        "i(vdd)": np.zeros_like(time)})
    code, _ = run(tmp_path)
    assert code != 0


def test_missing_folder_setting_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
