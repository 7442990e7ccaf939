#!/usr/bin/env python3
# ============================================================================
# model.py  Model and spur benches on the fitted block models
# ============================================================================

import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import analysis, run  # noqa: E402
from model import params as schema  # noqa: E402

# ----------------------------------------------------------------------------
# Channels and run lengths
# ----------------------------------------------------------------------------

LOOP_FCW       = 7 + round(0.3 * 2**20) / 2**20
SEEDS          = [11, 12, 13]
TONES_MHZ      = [0.7, 1.5, 3.0, 4.5, 6.0, 8.0, 12.0]
TONE_PS        = 8.0
RESPONSE_FROM  = 4.0              # us, after closure
RESPONSE_TO    = 54.0
GRID_HZ        = np.logspace(5, math.log10(49e6), 2000)

JITTER_FRACTIONS = [2**-10, 1 - 2**-10, 0.5 + 2**-10, 0.3, 0.1, 0.45, 0.7, 0.9]
JITTER_INTEGER   = 7
JITTER_FROM      = 10.0           # us, first edge kept
JITTER_TO        = 230.0

SPUR_FRACTIONS = [2**-10, 1 - 2**-10, 0.5 + 2**-10, 0.3, 0.15, 0.6, 0.85]
SPUR_INTEGER   = 7
SPUR_FROM      = 20.0
SPUR_TO        = 130.0

DRIFT_HOLD     = 5.0              # us at each end before the ramp
DRIFT_RAMP     = 200.0            # us from one end to the other
DRIFT_FCW      = 7.0 + 2**-10


class BenchError(RuntimeError):
    """A run that failed or gave nothing to measure."""


# ----------------------------------------------------------------------------
# Environment and parameters
# ----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names no file")
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["temp"] = float(env["SIGNOFF_TEMP"])
    env["dir"] = Path(env["SIGNOFF_DIR"])
    env["corner"] = env["SIGNOFF_CORNER"]
    env["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return env


def note(text):
    print(f"note: {text}", file=sys.stderr)


def corner_params(env, parts):
    """The corner's parameters and which of them are still defaults.

    The trimmed pass over the blocks gives the measured set. Until it and
    the noise pass exist, the typical figures of the last whole run stand in
    and are reported as defaults.
    """
    defaults = set()
    try:
        from ustix import blocks
    except ImportError:
        blocks = None
    if blocks is not None:
        params = blocks.measure_corner(env, parts=parts)
    else:
        name = env["corner"] if env["corner"] in schema.CORNERS else "typical"
        params = schema.default_params(name)
        params["vdd"], params["temp"] = env["vdd"], env["temp"]
        defaults.add("blocks")
    try:
        from model import noise
    except ImportError:
        noise = None
    if noise is not None and "noise" in parts:
        band = run.presets(params, LOOP_FCW)
        params["noise"] = noise.dco_phase_noise(env, band["band"], band["fine"])
        params["tdc"]["noise_ps"] = noise.tdc_noise(env)
    else:
        defaults.add("noise")
    schema.validate(params)
    schema.save(params, env["dir"] / "params.json")
    return params, defaults


# ----------------------------------------------------------------------------
# Closed-loop response
# ----------------------------------------------------------------------------

def loop_response(params, workdir):
    """Bandwidth and peaking fitted to reference phase modulation."""
    scenario = {
        "fcw": LOOP_FCW, "start": "closure", "stop_us": RESPONSE_TO,
        "noise": True, "dither": True,
        "reference_tones": [{"mhz": mhz, "ps": TONE_PS} for mhz in TONES_MHZ],
    }
    frequencies = np.array(TONES_MHZ) * 1e6
    measured = []
    for seed in SEEDS:
        result = run.simulate(params, scenario, seed, workdir)
        check_run(result, "response")
        kept = (result["fb"] > RESPONSE_FROM * 1e-6) & (np.abs(result["error"]) < 1e-9)
        times = result["fb"][kept]
        # the tones ride on the reference's own time base, close enough to FB's
        deviation, _ = analysis.tie(times)
        tones = analysis.tone_responses(times, deviation, frequencies)
        measured.append(tones / (TONE_PS * 1e-12))
    measured = np.mean(measured, axis=0)

    preset = result["presets"]
    period = 1 / (run.word_value(run.fcw_word(LOOP_FCW)) * params["ref"]["mhz"] * 1e6)
    reference = 1e-6 / params["ref"]["mhz"]
    scale = (period / (run.tdc_step_ps(params) * 1e-12)) * preset["k_hz"] * reference
    proportional = preset["kp"] / 16 * scale
    integral = preset["ki"] / 256 * scale
    gain = analysis.fit_gain(frequencies, measured, proportional, integral, reference)
    fitted = analysis.closed_loop(GRID_HZ, gain * proportional, gain * integral, reference)
    bandwidth, peaking = analysis.bandwidth_peaking(GRID_HZ, np.abs(fitted))
    return {
        "bandwidth_mhz":  bandwidth / 1e6,
        "peaking_db":     peaking,
        "loop_gain_fit":  gain,
        "k_fit_khz":      preset["k_hz"] / 1e3,
        "response_1mhz_db": 20 * math.log10(abs(measured[1])),
    }


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def jitter(params, workdir, dither):
    """Worst integrated jitter over the channels, and its channel."""
    results = []
    for fraction in JITTER_FRACTIONS:
        scenario = {
            "fcw": JITTER_INTEGER + fraction, "start": "closure", "stop_us": JITTER_TO,
            "noise": True, "dither": dither, "edges_from_us": JITTER_FROM,
        }
        result = run.simulate(params, scenario, SEEDS[0], workdir)
        check_run(result, f"jitter at {fraction:.6f}")
        results.append((analysis.jitter_rms(result["edges"]), fraction))
    return analysis.worst(results, key=lambda item: item[0])


# ----------------------------------------------------------------------------
# Temperature drift
# ----------------------------------------------------------------------------

def drift(params, workdir):
    """Lock losses while the die goes from -40 to 125 C and back."""
    cold, hot = -40.0, 125.0
    try:
        start = cold_params(params, cold)
    except run.ScenarioError as error:
        note(f"no preset reaches the drift channel at {cold:g} C: {error}")
        return {"drift_unlocks": 1}
    ramp = [
        [0.0, cold],
        [DRIFT_HOLD, cold],
        [DRIFT_HOLD + DRIFT_RAMP, hot],
        [2 * DRIFT_HOLD + DRIFT_RAMP, hot],
        [2 * DRIFT_HOLD + 2 * DRIFT_RAMP, cold],
    ]
    scenario = {
        "fcw": DRIFT_FCW, "start": "closure", "stop_us": 3 * DRIFT_HOLD + 2 * DRIFT_RAMP,
        "noise": True, "dither": True, "temperature": ramp,
        "presets": {key: start[key] for key in ("band", "fine")},
    }
    result = run.simulate(params, scenario, SEEDS[0], workdir)
    if result["summary"]["failures"]:
        raise BenchError("assertions failed in the drift run: " + "; ".join(result["asserts"][:3]))
    locked = result["summary"]["lock_ns"] >= 0
    losses = int(result["summary"]["lock_drops"] + result["summary"]["lol_events"])
    return {
        "drift_unlocks":  losses + (0 if locked else 1),
        "drift_fine_min": int(result["fine"][result["fb"] > DRIFT_HOLD * 1e-6].min()),
        "drift_fine_max": int(result["fine"][result["fb"] > DRIFT_HOLD * 1e-6].max()),
    }


def cold_params(params, celsius):
    """Band and FINE presets for the channel at another die temperature."""
    shifted = schema.copied(params)
    table = params["dco"]["temperature"]
    ratio = (np.interp(celsius, table["celsius"], table["ratio"])
             / np.interp(params["temp"], table["celsius"], table["ratio"]))
    for band in shifted["dco"]["bands"].values():
        band["mhz"] = [value * ratio for value in band["mhz"]]
    return run.presets(shifted, DRIFT_FCW)


# ----------------------------------------------------------------------------
# Spurs
# ----------------------------------------------------------------------------

def spurs(params, workdir):
    """Worst fractional spur over the channels, and its channel."""
    results = []
    reference = params["ref"]["mhz"] * 1e6
    for fraction in SPUR_FRACTIONS:
        scenario = {
            "fcw": SPUR_INTEGER + fraction, "start": "closure", "stop_us": SPUR_TO,
            "noise": False, "dither": True, "edges_from_us": SPUR_FROM,
        }
        result = run.simulate(params, scenario, SEEDS[0], workdir)
        check_run(result, f"spur at {fraction:.6f}")
        level = analysis.spur_dbc(result["edges"], analysis.spur_offsets(fraction, reference))
        results.append((level, fraction))
    return analysis.worst(results, key=lambda item: item[0])


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check_run(result, name):
    if result["summary"]["failures"]:
        raise BenchError(f"assertions failed in the {name} run: " + "; ".join(result["asserts"][:3]))
    if result["summary"]["lock_ns"] < 0:
        raise BenchError(f"the {name} run never locked")
    if result["summary"]["lock_drops"]:
        raise BenchError(f"the {name} run lost lock")


def report(figures):
    for key, value in figures.items():
        if isinstance(value, (int, float)) and math.isfinite(value):
            print(f"{key} = {value:.6g}")
        else:
            raise BenchError(f"no value for {key}")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def model_bench(env):
    workdir = env["dir"] / "model"
    params, defaults = corner_params(env, parts=("dco", "dtc", "mmd", "tdc", "noise"))
    figures = {}
    figures.update(loop_response(params, workdir))
    figures.update(drift(params, workdir))

    if env["corner"] == "typical":
        with_dither, channel = jitter(params, workdir, True)
        without_dither, _ = jitter(params, workdir, False)
        # A jitter figure from assumed phase noise is printed under its own
        # name, so that it is never judged as the estimate from .noise.
        name = "jitter_assumed" if "noise" in defaults else "jitter"
        figures[f"{name}_ps"] = with_dither * 1e12
        figures[f"{name}_nodither_ps"] = without_dither * 1e12
        figures["jitter_channel_fraction"] = channel

    note("lock_us, monitor_error_pct and the measured K need the logic's sequencer, "
         "calibration and monitor, which it does not have yet")
    if "blocks" in defaults:
        note("block parameters are the typical figures of the last whole run, not this corner's pass")
    if "noise" in defaults:
        note("DCO phase noise is the plan's budget (-95 dBc/Hz at 1 MHz), not the noise pass")
    return figures


def spur_bench(env):
    workdir = env["dir"] / "spur"
    params, defaults = corner_params(env, parts=("dco", "dtc", "mmd", "tdc"))
    level, fraction = spurs(params, workdir)
    for part in sorted(defaults - {"noise"}):
        note(f"{part} parameters are the typical figures of the last whole run, not this corner's pass")
    note("the logic has no LMS yet, so the fine gain is the end-point gain of the DTC table")
    return {"worst_dbc": level, "worst_fraction": fraction}


def main(argv):
    started = time.time()
    mode = argv[1] if len(argv) > 1 else "model"
    if mode not in ("model", "spur"):
        raise BenchError(f"unknown mode {mode!r}")
    env = environment()
    figures = model_bench(env) if mode == "model" else spur_bench(env)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["wall_s"] = time.time() - started
    report(figures)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, run.ScenarioError, run.SimulationError, schema.ParamsError,
            analysis.AnalysisError, OSError) as error:
        print(f"{Path(sys.argv[0]).stem} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
