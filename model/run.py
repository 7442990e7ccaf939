# ============================================================================
# run.py  Icarus runs of the block models around the logic
# ============================================================================

import math
import os
import struct
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from model import params as schema
from ustix import loop

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "model").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.sv"))
IMAGE   = "ustix_model.vvp"

FRACTION_BITS = 20
RESET_NS      = 400.0
SIM_LIMIT_S   = 1800

SCENARIO_KEYS = {
    "fcw", "start", "presets", "start_error_ps", "reference_step", "reference_tones",
    "stop_us", "cycles", "temperature", "noise", "dither", "lms", "words",
    "reference_stop", "edges_from_us", "reads", "noise_us",
}

CYCLE_COLUMNS = [
    "fb", "ref", "error", "code", "band", "fine", "csel", "fsel", "m",
    "lock", "lol", "gain", "fcw", "temperature", "state",
]


class ScenarioError(ValueError):
    """A scenario that the model cannot run."""


class SimulationError(RuntimeError):
    """Icarus failed or left no results."""


# ----------------------------------------------------------------------------
# Presets
# ----------------------------------------------------------------------------

def fcw_word(fcw):
    if not (6.0 <= fcw <= 8.0):
        raise ScenarioError(f"FCW {fcw} lies outside 6.0 to 8.0")
    integer = int(math.floor(fcw))
    fraction = round((fcw - integer) * 2**FRACTION_BITS)
    if fraction == 2**FRACTION_BITS:
        integer, fraction = integer + 1, 0
    return (integer << FRACTION_BITS) | fraction


def word_value(word):
    return (word >> FRACTION_BITS) + (word & (2**FRACTION_BITS - 1)) / 2**FRACTION_BITS


def tdc_step_ps(params):
    return float(np.mean(np.diff(params["tdc"]["thresholds_ps"])))


def dtc_step_ps(params):
    fine = params["dtc"]["fine_ps"]
    return (fine[-1] - fine[0]) / (len(fine) - 1)


def band_curves(params):
    """Frequency in MHz at every FINE code of all 64 bands.

    Bands that the pass did not measure follow the bank's law, the period
    falling by the same amount at each band step, fitted at each FINE code
    to the measured bands, so that a band search can still visit them.
    """
    codes = np.arange(schema.FINE_CODES)
    measured = {}
    for band, table in params["dco"]["bands"].items():
        measured[int(band)] = np.interp(codes, table["fine"], table["mhz"])
    known = sorted(measured)
    if len(known) < 2:
        raise ScenarioError("the DCO model needs two measured bands or more")
    units = schema.BANDS - 1 - np.array(known, dtype=float)
    design = np.column_stack([np.ones(len(known)), units])
    periods = 1 / np.array([measured[band] for band in known])
    weights, *_ = np.linalg.lstsq(design, periods, rcond=None)
    curves = np.zeros((schema.BANDS, schema.FINE_CODES))
    for band in range(schema.BANDS):
        if band in measured:
            curves[band] = measured[band]
        else:
            curves[band] = 1 / (weights[0] + weights[1] * (schema.BANDS - 1 - band))
    if np.any(curves <= 0) or not np.all(np.isfinite(curves)):
        raise ScenarioError("the bank law fitted to the measured bands gives no frequency")
    return curves


def operating_point(curves, bands, target):
    """Band whose mid-code lies nearest the target, its FINE and local gain in Hz."""
    band = min(bands, key=lambda b: abs(curves[b][512] - target))
    curve = curves[band]
    if not (curve[0] <= target <= curve[-1]):
        raise ScenarioError(f"{target:.3f} MHz lies outside band {band}'s FINE range")
    fine = int(np.argmin(np.abs(curve - target)))
    low, high = max(fine - 32, 0), min(fine + 32, schema.FINE_CODES - 1)
    return band, fine, (curve[high] - curve[low]) / (high - low) * 1e6


def presets(params, fcw):
    """Band, FINE, fine gain, KP, KI and TDC step codes for a channel."""
    target = word_value(fcw_word(fcw)) * params["ref"]["mhz"]
    curves = band_curves(params)
    measured = sorted(int(band) for band in params["dco"]["bands"])
    band, fine, gain_hz = operating_point(curves, measured, target)
    period = 1e-6 / target
    step = tdc_step_ps(params) * 1e-12
    kp, ki = loop.kp_ki_codes(period, step, gain_hz, 1e-6 / params["ref"]["mhz"])
    fine_step = dtc_step_ps(params) * 1e-12
    return {
        "band": band,
        "fine": fine,
        "gain": round(4 * (period / 8) / fine_step),
        "kp":   kp,
        "ki":   ki,
        "tdc":  round(4 * step / fine_step),
        "k_hz": gain_hz,
    }


# ----------------------------------------------------------------------------
# Noise sequences
# ----------------------------------------------------------------------------

def phase_noise_dbc(noise, offsets):
    """L(f) in dBc/Hz at the noise keys' carrier."""
    offsets = np.asarray(offsets, dtype=float)
    if "table" in noise:
        table = noise["table"]
        logs = np.log10(table["offset_hz"])
        level = np.interp(np.log10(offsets), logs, table["dbc"])
        # beyond the table the slope of its end segments goes on
        slopes = np.diff(table["dbc"]) / np.diff(logs)
        below = np.log10(offsets) < logs[0]
        above = np.log10(offsets) > logs[-1]
        level[below] = table["dbc"][0] + slopes[0] * (np.log10(offsets[below]) - logs[0])
        level[above] = table["dbc"][-1] + slopes[-1] * (np.log10(offsets[above]) - logs[-1])
        return level
    white = noise["white_dbc_1mhz"] - 20 * np.log10(offsets / 1e6)
    return white + 10 * np.log10(1 + noise["flicker_corner_hz"] / offsets)


def tie_psd(noise, offsets):
    """One-sided PSD of the free-running TIE in s^2/Hz."""
    carrier = noise["at_mhz"] * 1e6
    return 2 * 10 ** (phase_noise_dbc(noise, offsets) / 10) / (2 * math.pi * carrier) ** 2


def shaped_sequence(psd, count, rate, generator):
    """Real Gaussian sequence whose one-sided PSD is psd(f), zero at DC."""
    size = 1 << max(int(math.ceil(math.log2(max(count, 2)))), 1)
    frequencies = np.fft.rfftfreq(size, 1 / rate)
    scale = np.zeros_like(frequencies)
    scale[1:] = np.sqrt(psd(frequencies[1:]) * size * rate / 2)
    spectrum = scale * (generator.standard_normal(frequencies.size)
                        + 1j * generator.standard_normal(frequencies.size)) / math.sqrt(2)
    spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, size)[:count]


def write_reals(path, values):
    with open(path, "w") as handle:
        handle.write("\n".join(struct.pack(">d", float(value)).hex() for value in values))
        handle.write("\n")


# ----------------------------------------------------------------------------
# Inputs of one run
# ----------------------------------------------------------------------------

def check_scenario(scenario):
    unknown = set(scenario) - SCENARIO_KEYS
    if unknown:
        raise ScenarioError(f"unknown scenario keys {', '.join(sorted(unknown))}")
    if "fcw" not in scenario:
        raise ScenarioError("scenario lacks fcw")
    if scenario.get("start", "closure") not in ("cold", "closure"):
        raise ScenarioError(f"start must be cold or closure, not {scenario['start']!r}")
    if ("stop_us" in scenario) == ("cycles" in scenario):
        raise ScenarioError("give exactly one of stop_us and cycles")
    if "noise_us" in scenario and not scenario.get("stop_us", math.inf) <= scenario["noise_us"]:
        raise ScenarioError("noise_us needs stop_us, and must not be shorter")


def inputs(params, scenario, seed, folder):
    """Write the run's tables and return its plusargs and settings."""
    schema.validate(params)
    check_scenario(scenario)
    generator = np.random.default_rng(seed)
    ref_period_ns = 1e3 / params["ref"]["mhz"]
    word = fcw_word(scenario["fcw"])
    target_mhz = word_value(word) * params["ref"]["mhz"]
    if "stop_us" in scenario:
        stop_ns = scenario["stop_us"] * 1e3
    else:
        stop_ns = RESET_NS + (scenario["cycles"] + 8) * ref_period_ns
    preset = presets(params, scenario["fcw"])
    unknown = set(scenario.get("presets", {})) - {"band", "fine", "gain", "kp", "ki", "tdc"}
    if unknown:
        raise ScenarioError(f"unknown presets {', '.join(sorted(unknown))}")
    preset.update(scenario.get("presets", {}))
    closure = scenario.get("start", "closure") == "closure"
    period_ps = 1e6 / target_mhz
    noisy = bool(scenario.get("noise", False))

    args = {
        "dir":                    str(folder),
        "stop_ns":                stop_ns,
        "reset_ns":               RESET_NS,
        "closure":                int(closure),
        "write_presets":          int(closure or "presets" in scenario),
        "start_error_ps":         scenario.get("start_error_ps", 0.0),
        "fcw":                    word,
        "band":                   preset["band"],
        "fine":                   preset["fine"],
        "gain":                   preset["gain"],
        "kp":                     preset["kp"],
        "ki":                     preset["ki"],
        "tdc":                    preset["tdc"],
        "dither":                 int(bool(scenario.get("dither", False))),
        "lms":                    int(bool(scenario.get("lms", False))),
        "gain_ideal":             4 * (period_ps / 8) / dtc_step_ps(params),
        "tdc_step_ps":            tdc_step_ps(params),
        "ref_period_ns":          ref_period_ns,
        "corner_temp":            params["temp"],
        "dco_realised_gain":      params["dco"]["realised_gain"],
        "dco_next_gain":          params["dco"]["next_gain"],
        "dco_anchor":             preset["fine"] if closure else -1.0,
        "mmd_clock_to_output_ns": params["mmd"]["clock_to_output_ps"] * 1e-3,
        "dtc_offset_ps":          params["dtc"]["offset_ps"],
    }
    for index, (celsius, ratio) in enumerate(zip(params["dco"]["temperature"]["celsius"],
                                                params["dco"]["temperature"]["ratio"])):
        if index < 3:
            args[f"dco_temp{index}"] = celsius
            args[f"dco_ratio{index}"] = ratio
    if len(params["dco"]["temperature"]["celsius"]) != 3:
        raise ScenarioError("the DCO model takes its temperature ratio at three points")

    # Block tables
    write_reals(folder / "dco_mhz.hex", band_curves(params).ravel())
    write_reals(folder / "dco_phase.hex", params["dco"]["phase_error_ps"])
    write_reals(folder / "dtc_fine.hex", params["dtc"]["fine_ps"])
    write_reals(folder / "dtc_coarse.hex", params["dtc"]["coarse_error_ps"])
    write_reals(folder / "tdc_thresholds.hex", params["tdc"]["thresholds_ps"])

    # Seeded noise, drawn for noise_us where it is given, so that runs of
    # different lengths see the same noise over their common span
    noise_ns = scenario.get("noise_us", stop_ns * 1e-3) * 1e3
    edges = int(noise_ns / ref_period_ns) + 16
    cycles = int(noise_ns * target_mhz * 1.3e-3) + 64
    if noisy:
        write_reals(folder / "ref_noise.hex", generator.normal(0, params["ref"]["noise_ps"], edges))
        write_reals(folder / "tdc_noise.hex", generator.normal(0, params["tdc"]["noise_ps"], edges))
        tie = shaped_sequence(lambda f: tie_psd(params["noise"], f), cycles, target_mhz * 1e6, generator)
        write_reals(folder / "dco_noise.hex", tie * 1e12)
        args.update(ref_noise_count=edges, tdc_noise_count=edges, dco_noise_count=cycles)

    # Stimulus
    step = scenario.get("reference_step")
    if step:
        args.update(ref_step_edge=int(step["cycle"]), ref_step_ps=float(step["ps"]))
    for index, tone in enumerate(scenario.get("reference_tones", [])):
        if index >= 8:
            raise ScenarioError("at most 8 reference tones")
        args.update({f"tone{index}_mhz": float(tone["mhz"]), f"tone{index}_ps": float(tone["ps"])})
    stop = scenario.get("reference_stop")
    if stop:
        args.update(ref_stop_ns=stop["time_us"] * 1e3, ref_stop_length_ns=stop["duration_us"] * 1e3)
    ramp = scenario.get("temperature", [])
    if ramp:
        write_reals(folder / "temperature.hex", [value for point in ramp
                                                 for value in (point[0] * 1e3, point[1])])
        args["temp_count"] = len(ramp)
    words = scenario.get("words", [])
    if words:
        write_reals(folder / "words.hex", [value for change in words
                                           for value in (change["time_us"] * 1e3, fcw_word(change["fcw"]))])
        args["word_count"] = len(words)
    reads = scenario.get("reads", [])
    if reads:
        if any(not 0 <= int(read["addr"]) < 32 for read in reads):
            raise ScenarioError("a read address lies outside 0 to 31")
        write_reals(folder / "reads.hex", [value for read in reads
                                           for value in (read["time_us"] * 1e3, int(read["addr"]))])
        args["read_count"] = len(reads)
    if "edges_from_us" in scenario:
        args["edges_from_ns"] = scenario["edges_from_us"] * 1e3
    return args, preset


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def compiled(workdir):
    """Icarus image of the model, built once per workdir."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / IMAGE
    newest = max(source.stat().st_mtime for source in SOURCES)
    if not image.exists() or image.stat().st_mtime < newest:
        result = subprocess.run(
            ["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
            capture_output=True, text=True,
        )
        if result.returncode != 0:
            raise SimulationError(f"iverilog failed:\n{result.stderr}")
    return image


def plusarg(key, value):
    if isinstance(value, float):
        return f"+{key}={value:.12g}"
    return f"+{key}={value}"


def read_cycles(path):
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0 or data.shape[1] != len(CYCLE_COLUMNS):
        raise SimulationError(f"{path.name} holds no cycles or a garbled line")
    result = {name: data[:, index] for index, name in enumerate(CYCLE_COLUMNS)}
    for name in ("fb", "ref"):
        result[name] = result[name] * 1e-9
    result["error"] = result["error"] * 1e-12
    for name in CYCLE_COLUMNS[3:13] + ["state"]:
        result[name] = result[name].astype(int)
    return result


def read_table(path, columns=1):
    """Numbers of a text file written by the harness, possibly none."""
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    if path.stat().st_size == 0:
        return np.zeros((0, columns)) if columns > 1 else np.zeros(0)
    table = np.loadtxt(path, ndmin=2 if columns > 1 else 1)
    if columns > 1 and table.shape[1] != columns:
        raise SimulationError(f"{path.name} has a garbled line")
    return table


def read_summary(path):
    if not path.exists():
        raise SimulationError("the run ended without its summary")
    summary = {}
    for line in path.read_text().splitlines():
        key, value = line.split()
        summary[key] = float(value)
    for key in ("failures", "lock_drops", "lock_ns", "lol_events", "lock_faults", "lms_faults",
                "reset_ns", "anchor_ns", "end_ns"):
        if key not in summary:
            raise SimulationError(f"summary lacks {key}")
    return summary


def simulate(params, scenario, seed, workdir):
    """Run one scenario and return its per-reference-cycle arrays.

    Times are in seconds. The result holds the arrays named in CYCLE_COLUMNS,
    the DCO's P0 edge times as "edges" where scenario edges_from_us is given,
    the presets used and the run's summary counts.
    """
    image = compiled(workdir)
    folder = Path(tempfile.mkdtemp(prefix=f"seed{seed}_", dir=workdir))
    args, preset = inputs(params, scenario, seed, folder)
    command = ["vvp", "-n", str(image)] + [plusarg(key, value) for key, value in args.items()]
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    result = subprocess.run(command, capture_output=True, text=True, timeout=SIM_LIMIT_S,
                            env={**os.environ, "LC_ALL": "C"})
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stderr:
        raise SimulationError(f"vvp failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    cycles = read_cycles(folder / "cycles.txt")
    cycles["summary"] = read_summary(folder / "summary.txt")
    cycles["presets"] = preset
    cycles["folder"] = folder
    cycles["asserts"] = [line for line in result.stdout.splitlines() if line.startswith("ASSERT")]
    anchor = cycles["summary"]["anchor_ns"] * 1e-9
    cycles["first"] = int(np.argmax(cycles["fb"] > anchor - 0.5 / (params["ref"]["mhz"] * 1e6))) \
        if anchor > 0 else 0
    cycles["windows"] = read_table(folder / "windows.txt") * 1e-9
    cycles["reads"] = read_table(folder / "reads.txt", 3)
    if len(cycles["reads"]) != len(scenario.get("reads", [])):
        raise SimulationError("the run ended before every register read")
    if "edges_from_us" in scenario:
        cycles["edges"] = read_table(folder / "edges.txt") * 1e-9
    return cycles
