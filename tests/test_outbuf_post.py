# ============================================================================
# test_outbuf_post.py  Checks of the output buffer figures
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import outbuf_post  # noqa: E402
from ustix.measure import MeasureError  # noqa: E402

PERIOD = 1.25e-9
VDD = 1.8
STEP = 1e-12
LENGTH = 20e-9


# ----------------------------------------------------------------------------
# Synthetic clocks
# ----------------------------------------------------------------------------

def clock(time, first_rise, high, rise, fall):
    """Trapezoid clock by its 50% rise time, high time and 0-100% ramps."""
    points_t, points_v = [time[0]], [0.0]
    start = first_rise
    while start - rise / 2 < time[-1]:
        end = start + high
        points_t += [start - rise / 2, start + rise / 2, end - fall / 2, end + fall / 2]
        points_v += [0.0, VDD, VDD, 0.0]
        start += PERIOD
    return np.interp(time, points_t, points_v)


def bench_data(outp=None, outn=None, current=0.5e-3):
    time = np.arange(0.0, LENGTH, STEP)
    outp = dict(first_rise=0.3e-9, high=PERIOD / 2, rise=100e-12, fall=100e-12) | (outp or {})
    outn = dict(first_rise=0.3e-9 + PERIOD / 2, high=PERIOD / 2, rise=100e-12, fall=100e-12) | (outn or {})
    return {
        "time":       time,
        "v(vdd_buf)": np.full_like(time, VDD),
        "ibuf":       np.full_like(time, current),
        "v(inp)":     np.zeros_like(time),
        "v(inn)":     np.zeros_like(time),
        "v(outp)":    clock(time, **outp),
        "v(outn)":    clock(time, **outn),
    }


def write_wrdata(path, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_edges_known():
    data = bench_data(outp=dict(rise=150e-12, fall=100e-12), outn=dict(rise=150e-12, fall=100e-12))
    result = outbuf_post.figures(data)
    assert result["rise_ps"] == pytest.approx(90.0, abs=0.5)
    assert result["fall_ps"] == pytest.approx(60.0, abs=0.5)


def test_duty_skew_power_known():
    result = outbuf_post.figures(bench_data())
    assert result["duty_pct"] == pytest.approx(50.0, abs=0.05)
    assert result["skew_ps"] == pytest.approx(0.0, abs=0.5)
    assert result["power_mw"] == pytest.approx(0.9, rel=1e-3)


def test_skew_sign():
    late = outbuf_post.figures(bench_data(outp=dict(first_rise=0.32e-9, high=PERIOD / 2 - 20e-12)))
    assert late["skew_ps"] == pytest.approx(20.0, abs=0.5)
    early = outbuf_post.figures(bench_data(outp=dict(first_rise=0.27e-9, high=PERIOD / 2 + 30e-12)))
    assert early["skew_ps"] == pytest.approx(-30.0, abs=0.5)


# ----------------------------------------------------------------------------
# Worst of both sides, in both orders
# ----------------------------------------------------------------------------

def test_rise_worst_either_side():
    slow_p = outbuf_post.figures(bench_data(outp=dict(rise=200e-12), outn=dict(rise=100e-12)))
    slow_n = outbuf_post.figures(bench_data(outp=dict(rise=100e-12), outn=dict(rise=200e-12)))
    assert slow_p["rise_ps"] == pytest.approx(120.0, abs=0.5)
    assert slow_n["rise_ps"] == pytest.approx(120.0, abs=0.5)


def test_fall_worst_either_side():
    slow_p = outbuf_post.figures(bench_data(outp=dict(fall=200e-12), outn=dict(fall=100e-12)))
    slow_n = outbuf_post.figures(bench_data(outp=dict(fall=100e-12), outn=dict(fall=200e-12)))
    assert slow_p["fall_ps"] == pytest.approx(120.0, abs=0.5)
    assert slow_n["fall_ps"] == pytest.approx(120.0, abs=0.5)


def test_duty_worst_either_side_and_sense():
    wide_p = bench_data(outp=dict(high=0.55 * PERIOD), outn=dict(high=0.48 * PERIOD))
    wide_n = bench_data(outp=dict(high=0.48 * PERIOD), outn=dict(high=0.55 * PERIOD))
    narrow_n = bench_data(outp=dict(high=0.52 * PERIOD), outn=dict(high=0.46 * PERIOD))
    narrow_p = bench_data(outp=dict(high=0.46 * PERIOD), outn=dict(high=0.52 * PERIOD))
    assert outbuf_post.figures(wide_p)["duty_pct"] == pytest.approx(55.0, abs=0.05)
    assert outbuf_post.figures(wide_n)["duty_pct"] == pytest.approx(55.0, abs=0.05)
    assert outbuf_post.figures(narrow_n)["duty_pct"] == pytest.approx(46.0, abs=0.05)
    assert outbuf_post.figures(narrow_p)["duty_pct"] == pytest.approx(46.0, abs=0.05)


def test_worst_deviation_keeps_sign():
    assert outbuf_post.worst_deviation([0.49, 0.53], 0.5) == 0.53
    assert outbuf_post.worst_deviation([0.53, 0.46], 0.5) == 0.46
    assert outbuf_post.worst_magnitude([-5.0, 3.0]) == -5.0
    assert outbuf_post.worst_magnitude([3.0, -5.0]) == -5.0


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("column", ["v(vdd_buf)", "ibuf", "v(outp)", "v(outn)"])
def test_missing_column(column):
    data = bench_data()
    del data[column]
    with pytest.raises(MeasureError):
        outbuf_post.figures(data)


def test_flat_output():
    data = bench_data()
    data["v(outn)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        outbuf_post.figures(data)


def test_edge_that_stops_short():
    data = bench_data()
    data["v(outp)"] = np.minimum(data["v(outp)"], 0.7 * VDD)
    with pytest.raises(MeasureError):
        outbuf_post.figures(data)


def test_wrong_period():
    data = bench_data()
    with pytest.raises(MeasureError):
        outbuf_post.figures(data, period=2 * PERIOD)


def test_run_too_short():
    data = {name: values[:3000] for name, values in bench_data().items()}
    with pytest.raises(MeasureError):
        outbuf_post.figures(data)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    script = os.path.join(ROOT, "benches", "outbuf_post.py")
    return subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_wrdata(tmp_path / "outbuf.dat", bench_data())
    result = run_script(tmp_path)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"rise_ps", "fall_ps", "duty_pct", "skew_ps", "power_mw"}
    assert float(lines["power_mw"]) == pytest.approx(0.9, rel=1e-3)


def test_script_fails_without_file(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_script_fails_on_garbled_file(tmp_path):
    (tmp_path / "outbuf.dat").write_text("time v(outp)\n0 0.1\n1e-12 nan-ish\n")
    assert run_script(tmp_path).returncode != 0


def test_script_fails_on_truncated_row(tmp_path):
    path = tmp_path / "outbuf.dat"
    write_wrdata(path, bench_data())
    with open(path, "a") as handle:
        handle.write("2.1e-08 1.8\n")
    assert run_script(tmp_path).returncode != 0
