# ============================================================================
# test_dco_start_post.py  Checks of the DCO start-up measurement
# ============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dco_start_post.py"

spec = importlib.util.spec_from_file_location("dco_start_post", SCRIPT)
dco_start_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dco_start_post)

from ustix.measure import MeasureError  # noqa: E402
from tables import write_table  # noqa: E402

VDD = 1.8
STEP = 20e-12


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def ring(frequency_at, stop, release=None):
    """P0 whose instantaneous frequency follows frequency_at(time)."""
    time = np.arange(0, stop, STEP)
    phase = 2 * np.pi * np.cumsum(frequency_at(time)) * STEP
    table = {
        "time":   time,
        "v(p0)":  VDD / 2 * (1 + np.tanh(4 * np.sin(phase))),
        "v(vdd)": np.full_like(time, VDD),
    }
    if release is not None:
        table["v(resetb)"] = np.where(time >= release, VDD, 0.0)
    return table


def settled(frequency=600e6):
    return ring(lambda time: np.full_like(time, frequency), 30e-9)


def slow_start(settle, low=500e6, high=600e6):
    """A ring at low until settle, then at high."""
    return lambda time: np.where(time < settle, low, high)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ring_settled_before_release_starts_at_once():
    start = ring(lambda time: np.full_like(time, 600e6), 400e-9, release=100e-9)
    figures = dco_start_post.start_figures(start, settled())
    assert figures["start_ns"] == 0
    assert figures["settled_mhz"] == pytest.approx(600, rel=1e-3)
    assert abs(figures["end_error_pct"]) < 0.1
    assert figures["release_ns"] == pytest.approx(100, abs=0.05)


def test_start_time_counts_from_the_release():
    start = ring(slow_start(180e-9), 400e-9, release=100e-9)
    figures = dco_start_post.start_figures(start, settled())
    assert figures["start_ns"] == pytest.approx(80, abs=2)


def test_later_release_gives_a_shorter_start():
    early = dco_start_post.start_figures(ring(slow_start(180e-9), 400e-9, release=60e-9), settled())
    late = dco_start_post.start_figures(ring(slow_start(180e-9), 400e-9, release=120e-9), settled())
    assert early["start_ns"] == pytest.approx(120, abs=2)
    assert late["start_ns"] == pytest.approx(60, abs=2)


def test_fast_or_slow_ring_both_count_as_outside():
    fast = ring(slow_start(180e-9, low=700e6), 400e-9, release=100e-9)
    slow = ring(slow_start(180e-9, low=500e6), 400e-9, release=100e-9)
    assert dco_start_post.start_figures(fast, settled())["start_ns"] == pytest.approx(80, abs=2)
    assert dco_start_post.start_figures(slow, settled())["start_ns"] == pytest.approx(80, abs=2)


def test_end_error_has_its_sign():
    start = ring(lambda time: np.full_like(time, 612e6), 400e-9, release=100e-9)
    figures = dco_start_post.start_figures(start, settled())
    assert figures["end_error_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["start_ns"] > 290


# ----------------------------------------------------------------------------
# Runs that cannot give the figures
# ----------------------------------------------------------------------------

def test_ring_that_stops_fails():
    start = ring(lambda time: np.full_like(time, 600e6), 400e-9, release=100e-9)
    start["v(p0)"][start["time"] > 300e-9] = 0.0
    with pytest.raises(MeasureError, match="stops"):
        dco_start_post.start_figures(start, settled())


def test_missing_reset_fails():
    start = ring(lambda time: np.full_like(time, 600e6), 400e-9)
    with pytest.raises(MeasureError, match="resetb"):
        dco_start_post.start_figures(start, settled())


def test_reset_that_never_rises_fails():
    start = ring(lambda time: np.full_like(time, 600e6), 400e-9, release=1.0)
    with pytest.raises(MeasureError, match="never rises"):
        dco_start_post.start_figures(start, settled())


def test_unsettled_reference_fails():
    with pytest.raises(MeasureError, match="settled run"):
        dco_start_post.start_figures(ring(lambda time: np.full_like(time, 600e6), 400e-9, release=100e-9),
                                     ring(slow_start(15e-9), 30e-9))


def test_script_prints_figures_and_fails_on_a_garbled_file(tmp_path):
    write_table(tmp_path / "start.dat", ring(slow_start(180e-9), 400e-9, release=100e-9))
    write_table(tmp_path / "settled.dat", settled())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "start_ns = " in result.stdout
    (tmp_path / "settled.dat").write_text("time v(p0) v(vdd)\n1 2\n")
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "dco_start_post" in result.stderr
