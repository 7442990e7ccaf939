#!/usr/bin/env python3
# ============================================================================
# model.py  Model and spur benches on the fitted block models
# ============================================================================

import json
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import analysis, corner_pass, dtc_pass, noise, run  # noqa: E402
from model import params as schema  # noqa: E402
from ustix import blocks, cosim, measure  # noqa: E402

# ----------------------------------------------------------------------------
# Channels and run lengths
# ----------------------------------------------------------------------------

LOOP_FCW       = 7 + round(0.3 * 2**20) / 2**20
LOCK_FCWS      = [6.0, 6.01, 8.0]
SEEDS          = [11, 12, 13]
START_STOP     = 110.0            # us, a cold start with two monitor windows
READ_SPACING   = 0.2              # us between register reads

TONES_MHZ      = [0.7, 1.5, 3.0, 4.5, 6.0, 8.0, 12.0]
TONE_PS        = 8.0
RESPONSE_FROM  = 4.0              # us, after closure
RESPONSE_TO    = 54.0
GRID_HZ        = np.logspace(5, math.log10(49e6), 2000)

JITTER_FRACTIONS = [2**-10, 1 - 2**-10, 0.5 + 2**-10, 0.3, 0.1, 0.45, 0.7, 0.9]
JITTER_INTEGER   = 7
JITTER_SETTLE    = 5.0            # us after LOCK before the record
JITTER_RECORD    = 205.0          # us, 10 kHz twice over
JITTER_TO        = 250.0
JITTER_NOISE     = 300.0          # us of noise drawn, whatever the stop

SPUR_FRACTIONS = [2**-10, 1 - 2**-10, 0.5 + 2**-10, 0.3, 0.15, 0.6 + 2**-10, 0.85]

# 0.6 is written as 629146 * 2^-20, whose fifth harmonic lies at 191 Hz, far
# beyond any record that the run can afford. It is still run and printed at
# the offsets that its record reaches, but it cannot give the row a worst
# level, so it stands apart as a listed miss. 0.6 + 2^-10 above puts the same
# harmonic at 488 kHz, where the loop passes the DTC's error 0.75 dB higher
# than at 191 Hz.
MISSED_FRACTIONS = [0.6]
SPUR_INTEGER   = 7
SPUR_SETTLE    = 30.0             # us after LOCK for LMS to settle
SPUR_RECORD    = 110.0
SPUR_TO        = 190.0

DRIFT_LOCK     = 30.0             # us at -40 C before the ramp
DRIFT_RAMP     = 200.0            # us from one end to the other
DRIFT_HOLD     = 10.0
DRIFT_FCW      = 7.0 + 2**-10

# Register addresses read back after a start
STATUS, COUNT, WINDOWS, GAIN, TDC, SPAN, KPKI, BANDFINE = 0x08, 0x09, 0x0A, 0x0D, 0x0F, 0x10, 0x11, 0x12
READS = [STATUS, COUNT, WINDOWS, GAIN, TDC, SPAN, KPKI, BANDFINE]

# K = 100 MHz / 8 over the FINE move, and SPAN is 32 times that move
SPAN_HZ = 100e6 / 8 * 32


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


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def corner_params(env, divider, tdc, temperatures=False, noise_pass=False, nearest=False):
    """The corner's parameters from the bench's own transistor pass.

    Keys that the pass does not measure keep the typical figures of the
    last whole run, and their names are returned so that they are reported.
    """
    params, figures = corner_pass.measure_corner(env, divider=divider, tdc=tdc, nearest=nearest)
    params["corner"], params["vdd"], params["temp"] = env["corner"], env["vdd"], env["temp"]
    defaults = {"the DTC's coarse step errors"}
    if not divider:
        defaults.add("the DCO's realised gain and the divider's clock-to-output")
    if not tdc:
        defaults.add("the TDC thresholds")
    if temperatures:
        params["dco"]["temperature"] = dco_temperature(env, run.presets(params, LOOP_FCW)["band"])
    else:
        defaults.add("the DCO's temperature ratio")
    if noise_pass:
        preset = run.presets(params, LOOP_FCW)
        keys, found = noise.dco_phase_noise(env, preset["band"], preset["fine"])
        params["noise"] = keys["noise"]
        figures["dco_l1mhz_dbc"] = found["l_1mhz_dbc"]
        keys, _ = noise.tdc_noise(env)
        params["tdc"]["noise_ps"] = keys["tdc"]["noise_ps"]
        params["ref"]["noise_ps"] = keys["ref"]["noise_ps"]
    else:
        schema.typical_noise(params)
        defaults.add("the DCO phase noise and the TDC and reference jitter")
    schema.validate(params)
    schema.save(params, env["dir"] / "params.json")
    return params, defaults, figures


def dco_temperature(env, band):
    """DCO frequency ratio at fixed codes at -40, 27 and 125 C.

    Each point is a short DCO run in the band at FINE 512 from a copy of
    the corner's header with only its temperature changed.
    """
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    if header.count(".temp ") != 1:
        raise BenchError("the corner's header does not set .temp once")
    frequencies = []
    for celsius in schema.TEMPERATURES:
        folder = env["dir"] / f"temperature_{celsius:+.0f}"
        folder.mkdir(exist_ok=True)
        path = folder / "header.spice"
        path.write_text("\n".join(f".temp {celsius:g}" if line.startswith(".temp ") else line
                                   for line in header.splitlines()) + "\n")
        local = dict(env, SIGNOFF_HEADER=str(path), dir=folder)
        ic = blocks.dco_state(local, band, blocks.MIDDLE_FINE)
        segments = [(band, blocks.MIDDLE_FINE)] * 2
        edges = blocks.dco_deck(local, ic, "temperature", segments, blocks.DCO_SEGMENT)
        frequency = blocks.segment_frequencies(edges[0], [blocks.DCO_SEGMENT], blocks.DCO_SEGMENT,
                                               blocks.DCO_SETTLE)[0]
        frequencies.append(frequency)
    reference = frequencies[schema.TEMPERATURES.index(27.0)]
    return {"celsius": list(schema.TEMPERATURES),
            "ratio": [round(value / reference, 5) for value in frequencies]}


# ----------------------------------------------------------------------------
# Cold starts
# ----------------------------------------------------------------------------

def read_back(result):
    """Registers read at the end of a run, by address."""
    values = {int(address): int(data) for _, address, data in result["reads"]}
    missing = [hex(address) for address in READS if address not in values]
    if missing:
        raise BenchError(f"registers {', '.join(missing)} were not read")
    return values


def cold_start(params, fcw, workdir, stop_us, seed=SEEDS[0], edges_from=None, **options):
    """Start from reset through the whole sequence, then read the registers."""
    scenario = {
        "fcw": fcw, "start": "cold", "stop_us": stop_us, "noise": True,
        "dither": True, "lms": True,
        "reads": [{"time_us": stop_us - 2.0 + index * READ_SPACING, "addr": address}
                  for index, address in enumerate(READS)],
    }
    scenario.update(options)
    if edges_from is not None:
        scenario["edges_from_us"] = edges_from
    result = run.simulate(params, scenario, seed, workdir)
    result["registers"] = read_back(result)
    return result


def calibrated(registers):
    """Band, FINE, G, KP, KI and TDC step as the logic left them."""
    band, fine = cosim.unpack_band_fine(registers[BANDFINE])
    return {
        "band": band,
        "fine": fine,
        "gain": registers[GAIN],
        "kp":   registers[KPKI] & 0xFF,
        "ki":   registers[KPKI] >> 8,
        "tdc":  registers[TDC],
    }


def lock_time_us(result):
    summary = result["summary"]
    if summary["lock_ns"] < 0:
        return math.inf
    return (summary["lock_ns"] - summary["reset_ns"]) * 1e-3


def monitor_error_pct(result, reference_hz):
    """The monitor's last reading against the DCO's own cycles in its window."""
    registers = result["registers"]
    if registers[WINDOWS] == 0:
        raise BenchError("the monitor finished no window")
    read_time = result["reads"][READS.index(COUNT)][0] * 1e-9
    # the count crosses to HCLK a few cycles after its boundary
    boundaries = result["windows"][result["windows"] < read_time - 0.5e-6]
    if boundaries.size < 2:
        raise BenchError("no whole monitor window before the read")
    start, stop = boundaries[-2], boundaries[-1]
    edges = result["edges"]
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 1000:
        raise BenchError("the DCO edges do not cover the monitor window")
    true_hz = (inside.size - 1) / (inside[-1] - inside[0])
    reading_hz = registers[COUNT] * reference_hz / 4096
    return 100 * (reading_hz / true_hz - 1)


def starts(params, workdir):
    """Lock time, monitor error and measured K from cold starts."""
    reference_hz = params["ref"]["mhz"] * 1e6
    figures = {}
    lock_times, monitor_errors = [], []
    for fcw in LOCK_FCWS + [LOOP_FCW]:
        result = cold_start(params, fcw, workdir, START_STOP, edges_from=1.0)
        name = f"cold start at {fcw:.6f}"
        # A start that never locks gives its run length as the lock time, a
        # lower bound that fails the row, and the other starts still count.
        if result["summary"]["lock_ns"] < 0:
            note(f"the {name} did not lock within {START_STOP:g} us (STATUS 0x{result['registers'][STATUS]:04x})")
            if fcw in LOCK_FCWS:
                lock_times.append(START_STOP - result["summary"]["reset_ns"] * 1e-3)
            if fcw == LOOP_FCW:
                raise BenchError(f"the {name} never locked, so the loop has no calibrated codes")
            continue
        check_run(result, name, disturbed=False)
        if fcw in LOCK_FCWS:
            lock_times.append(lock_time_us(result))
        monitor_errors.append(monitor_error_pct(result, reference_hz))
        if fcw == LOOP_FCW:
            loop_start = result
    figures["lock_us"] = analysis.worst(lock_times)
    figures["monitor_error_pct"] = analysis.worst([abs(value) for value in monitor_errors])
    registers = loop_start["registers"]
    if registers[SPAN] == 0:
        raise BenchError("the logic measured no DCO gain")
    figures["k_measured_khz"] = SPAN_HZ / registers[SPAN] / 1e3
    return figures, calibrated(registers)


# ----------------------------------------------------------------------------
# Closed-loop response
# ----------------------------------------------------------------------------

def loop_response(params, workdir, preset):
    """Bandwidth and peaking fitted to reference phase modulation.

    The loop closes on the codes that the cold start's calibration left.
    """
    scenario = {
        "fcw": LOOP_FCW, "start": "closure", "stop_us": RESPONSE_TO,
        "noise": True, "dither": True, "lms": True, "presets": preset,
        "reference_tones": [{"mhz": mhz, "ps": TONE_PS} for mhz in TONES_MHZ],
    }
    frequencies = np.array(TONES_MHZ) * 1e6
    measured = []
    for seed in SEEDS:
        result = run.simulate(params, scenario, seed, workdir)
        check_run(result, "response", disturbed=True)
        kept = result["fb"] > RESPONSE_FROM * 1e-6
        times = result["fb"][kept]
        # the tones ride on the reference's own time base, close enough to FB's
        deviation, _ = analysis.tie(times)
        tones = analysis.tone_responses(times, deviation, frequencies)
        measured.append(tones / (TONE_PS * 1e-12))
    measured = np.mean(measured, axis=0)

    fitted_k = run.presets(params, LOOP_FCW)["k_hz"]
    period = 1 / (run.word_value(run.fcw_word(LOOP_FCW)) * params["ref"]["mhz"] * 1e6)
    reference = 1e-6 / params["ref"]["mhz"]
    scale = (period / (run.tdc_step_ps(params) * 1e-12)) * fitted_k * reference
    proportional = preset["kp"] / 16 * scale
    integral = preset["ki"] / 256 * scale
    gain = analysis.fit_gain(frequencies, measured, proportional, integral, reference)
    fitted = analysis.closed_loop(GRID_HZ, gain * proportional, gain * integral, reference)
    bandwidth, peaking = analysis.bandwidth_peaking(GRID_HZ, np.abs(fitted))
    return {
        "bandwidth_mhz":    bandwidth / 1e6,
        "peaking_db":       peaking,
        "loop_gain_fit":    gain,
        "k_fit_khz":        fitted_k / 1e3,
        "response_1mhz_db": 20 * math.log10(abs(measured[1])),
    }


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def jitter(params, workdir, dither, fractions):
    """Worst integrated jitter over the channels, and its channel."""
    results = []
    for fraction in fractions:
        result = cold_start(params, JITTER_INTEGER + fraction, workdir, JITTER_TO,
                            edges_from=1.0, dither=dither, noise_us=JITTER_NOISE)
        name = f"jitter at {fraction:.6f}"
        check_run(result, name, disturbed=False)
        edges = record(result, JITTER_SETTLE, JITTER_RECORD, name)
        results.append((analysis.jitter_rms(edges), fraction))
    return analysis.worst(results, key=lambda item: item[0])


# ----------------------------------------------------------------------------
# Temperature drift
# ----------------------------------------------------------------------------

def drift(params, workdir):
    """Lock losses while the die goes from -40 to 125 C and back."""
    cold, hot = -40.0, 125.0
    up = DRIFT_LOCK + DRIFT_RAMP
    ramp = [[0.0, cold], [DRIFT_LOCK, cold], [up, hot], [up + DRIFT_HOLD, hot],
            [up + DRIFT_HOLD + DRIFT_RAMP, cold]]
    stop = up + 2 * DRIFT_HOLD + DRIFT_RAMP
    result = cold_start(params, DRIFT_FCW, workdir, stop, temperature=ramp)
    if result["summary"]["failures"]:
        ASSERTIONS.append(int(result["summary"]["failures"]))
        note("assertions failed in the drift run: " + "; ".join(result["asserts"][:2]))
    locked = lock_time_us(result) < DRIFT_LOCK
    losses = int(result["summary"]["lock_drops"] + result["summary"]["lol_events"])
    tracking = result["fb"] > DRIFT_LOCK * 1e-6
    return {
        "drift_unlocks":  losses + (0 if locked else 1),
        "drift_fine_min": int(result["fine"][tracking].min()),
        "drift_fine_max": int(result["fine"][tracking].max()),
        "drift_bands":    int(np.unique(result["band"][tracking]).size),
    }


# ----------------------------------------------------------------------------
# Spurs
# ----------------------------------------------------------------------------

# A channel that the measured band set cannot reach is given the carrier's own
# level, so that it fails the spur rows in place of being skipped
UNREACHED_DBC = 0.0


def band_set_mhz(params):
    """Lowest and highest frequency of the measured bands, in MHz."""
    bands = params["dco"]["bands"].values()
    return min(table["mhz"][0] for table in bands), max(table["mhz"][-1] for table in bands)


def reachable(params, fcw):
    """Whether a measured band holds the channel within its FINE range."""
    target = run.word_value(run.fcw_word(fcw)) * params["ref"]["mhz"]
    return any(table["mhz"][0] <= target <= table["mhz"][-1] for table in params["dco"]["bands"].values())


def fraction_word(fcw):
    return run.fcw_word(fcw) & (2**run.FRACTION_BITS - 1)


def spurs(params, workdir):
    """Worst fractional spur over the channels, with each channel's level.

    The offsets come from the fraction word that is written for each channel.
    """
    reference = params["ref"]["mhz"] * 1e6
    levels, unreached, figures = [], [], {}
    for index, fraction in enumerate(SPUR_FRACTIONS, start=1):
        fcw = SPUR_INTEGER + fraction
        name = f"spur at {fraction:.6f}"
        if not reachable(params, fcw):
            low, high = band_set_mhz(params)
            target = run.word_value(run.fcw_word(fcw)) * params["ref"]["mhz"]
            note(f"no measured band reaches the {name} ({target:.3f} MHz, band set {low:.2f} to "
                 f"{high:.2f} MHz), so its spur is not measured and the channel counts as "
                 f"{UNREACHED_DBC:g} dBc")
            unreached.append(fraction)
            continue
        result = cold_start(params, fcw, workdir, SPUR_TO, edges_from=1.0, noise=False)
        check_run(result, name, disturbed=False)
        edges = record(result, SPUR_SETTLE, SPUR_RECORD, name)
        level = analysis.spur_dbc(edges, analysis.spur_offsets(fraction_word(fcw), reference))
        levels.append((level, fraction))
        figures[f"channel{index}_dbc"] = level
    figures.update(missed_channels(params, workdir, reference))
    low, high = band_set_mhz(params)
    figures.update({"band_set_low_mhz": low, "band_set_high_mhz": high,
                    "unreached_channels": len(unreached)})
    if levels:
        figures["reached_worst_dbc"], _ = analysis.worst(levels, key=lambda item: item[0])
    if unreached:
        figures["worst_dbc"], figures["worst_fraction"] = UNREACHED_DBC, unreached[0]
    else:
        figures["worst_dbc"], figures["worst_fraction"] = analysis.worst(levels, key=lambda item: item[0])
    return figures


def missed_channels(params, workdir, reference):
    """Channels whose record cannot reach every offset, at the offsets it does reach.

    None of them enters the row's worst level. Each prints the level at the
    offsets reached and how many it could not reach.
    """
    figures = {"missed_channels": len(MISSED_FRACTIONS)}
    for index, fraction in enumerate(MISSED_FRACTIONS, start=1):
        fcw = SPUR_INTEGER + fraction
        name = f"spur at {fraction:.6f}"
        if not reachable(params, fcw):
            note(f"no measured band reaches the {name}, a channel held apart, so it is not run")
            continue
        result = cold_start(params, fcw, workdir, SPUR_TO, edges_from=1.0, noise=False)
        check_run(result, name, disturbed=False)
        edges = record(result, SPUR_SETTLE, SPUR_RECORD, name)
        reached, beyond = analysis.offsets_in_reach(edges, analysis.spur_offsets(fraction_word(fcw), reference))
        if reached:
            figures[f"missed{index}_reached_dbc"] = analysis.spur_dbc(edges, reached)
        figures[f"missed{index}_unreached_offsets"] = len(beyond)
        note(f"the {name} is held apart from the row: its record of {SPUR_RECORD:g} us cannot reach "
             + ", ".join(f"{offset:.1f} Hz" for offset in beyond))
    return figures


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

ASSERTIONS = []


def record(result, settle_us, length_us, name):
    """DCO edges from settle_us after LOCK, length_us long."""
    start = result["summary"]["lock_ns"] * 1e-9 + settle_us * 1e-6
    edges = result["edges"][result["edges"] >= start]
    if edges.size < 2 or edges[-1] - edges[0] < length_us * 1e-6:
        raise BenchError(f"the {name} run left less than {length_us:g} us after LOCK and settling")
    return edges[edges < start + length_us * 1e-6]


def check_run(result, name, disturbed):
    """Lock and no loss of it; assertions and LOCK's own check are counted."""
    summary = result["summary"]
    failures = int(summary["failures"])
    if not disturbed:
        failures += int(summary["lock_faults"])
    if failures:
        ASSERTIONS.append(failures)
        note(f"{failures} assertions failed in the {name} run: " + "; ".join(result["asserts"][:2]))
    if summary["lock_ns"] < 0:
        raise BenchError(f"the {name} run never locked")
    if summary["lock_drops"] or summary["lol_events"]:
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
    # Jitter is judged at the typical corner only, so only there does the
    # bench run the noise pass and the jitter runs; the other corners keep
    # the noise bench's typical figures for their response and start runs.
    typical = env["corner"] == "typical"
    params, defaults, figures = corner_params(env, divider=True, tdc=True, temperatures=True,
                                              noise_pass=typical)
    figures["pass_cpu_s"] = children_cpu()
    started, preset = starts(params, workdir)
    figures.update(started)
    figures.update(loop_response(params, workdir, preset))
    figures.update(drift(params, workdir))
    if typical:
        with_dither, channel = jitter(params, workdir, True, JITTER_FRACTIONS)
        # the dither's gain is read at the channel that is worst with it
        without_dither, _ = jitter(params, workdir, False, [channel])
        figures["jitter_ps"] = with_dither * 1e12
        figures["jitter_nodither_ps"] = without_dither * 1e12
        figures["jitter_channel_fraction"] = channel
    for part in sorted(defaults):
        note(f"{part}: typical figures of the last whole run")
    return figures


def spur_bench(env):
    workdir = env["dir"] / "spur"
    # a mismatch sample whose band set misses 730 MHz is still measured, and
    # its channels out of reach fail the row
    params, defaults, figures = corner_params(env, divider=False, tdc=False, nearest=True)
    figures["pass_cpu_s"] = children_cpu()
    figures.update(spurs(params, workdir))
    # the spur runs hold the temperature and leave the DCO noise off
    for part in sorted(defaults - {"the DCO's temperature ratio",
                                   "the DCO phase noise and the TDC and reference jitter"}):
        note(f"{part}: typical figures of the last whole run")
    return figures


def main(argv):
    started = time.time()
    mode = argv[1] if len(argv) > 1 else "model"
    if mode not in ("model", "spur"):
        raise BenchError(f"unknown mode {mode!r}")
    env = environment()
    figures = model_bench(env) if mode == "model" else spur_bench(env)
    figures["assertion_failures"] = sum(ASSERTIONS)
    figures["cpu_s"] = children_cpu()
    figures["wall_s"] = time.time() - started
    (env["dir"] / "run_cpu.json").write_text(json.dumps(blocks.RUN_CPU, indent=1))
    report(figures)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, run.ScenarioError, run.SimulationError, schema.ParamsError,
            analysis.AnalysisError, blocks.BenchError, noise.NoiseError, dtc_pass.PassError,
            corner_pass.PassError,
            measure.MeasureError, OSError) as error:
        print(f"{Path(sys.argv[0]).stem} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
