#!/usr/bin/env python3
# ============================================================================
# logic.py  Logic bench around the block models and reset test
# ============================================================================

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params as schema  # noqa: E402
from model import run as model_run  # noqa: E402
from ustix import loop  # noqa: E402

BLOCKS = ["reference", "dco", "mmd", "dtc", "tdc"]
SEED = 7

# ----------------------------------------------------------------------------
# DCO table
# ----------------------------------------------------------------------------

# Stand-in for the DCO bench's measured table of 64 bands. The bank is
# linear in the code, f = top * g(fine) / (1 + (63 - band) * unit), with a
# span of the bank's capacitance (C_max / C_min) and a FINE range in
# fractions of f at each corner. The ring's rate goes as the starve current
# to the power 0.58, so g bends as the DAC's current does.
BANDS = 64
CURRENT_POWER = 0.58
STAND_IN = {
    "typical": dict(top_mhz=1350.0, span=3.4, fine_range=0.13),
    "slow":    dict(top_mhz=1150.0, span=3.3, fine_range=0.09),
    "fast":    dict(top_mhz=1500.0, span=3.6, fine_range=0.18),
}

# Stand-in for the flat bias's drift at fixed codes, relative to 27 C
FLAT_DRIFT = {"celsius": (-40.0, 27.0, 125.0), "ratio": (0.97, 1.0, 1.04)}


def band_table(corner):
    """Frequency in MHz of every band (rows) at every FINE code."""
    setting = STAND_IN[corner]
    unit = (setting["span"] - 1.0) / (BANDS - 1)
    x = np.arange(schema.FINE_CODES) / schema.FINE_CODES - 0.5
    spread = (1.0 + setting["fine_range"]) ** (1.0 / CURRENT_POWER)
    current = 2.0 * (spread - 1.0) / (spread + 1.0)
    shape = (1.0 + current * x) ** CURRENT_POWER
    capacitance = 1.0 + (BANDS - 1 - np.arange(BANDS)) * unit
    return setting["top_mhz"] * shape[np.newaxis, :] / capacitance[:, np.newaxis]


def table_presets(table, target_mhz, period, step_s, reference_s):
    """Band, FINE, KP and KI for a start in lock at a target."""
    band, fine, gain_hz = model_run.operating_point(table, range(len(table)), target_mhz)
    kp, ki = loop.kp_ki_codes(period, step_s, gain_hz, reference_s)
    return band, fine, kp, ki


def window_targets(corner, count=3):
    """Words at 28% and 72% of FINE in bands spread over 600 to 800 MHz,
    just outside the band check's window, so that the check must act."""
    table = band_table(corner)
    bands = [band for band in range(BANDS) if 610 < table[band, 287] and table[band, 737] < 790]
    picks = [bands[round(index * (len(bands) - 1) / (count - 1))] for index in range(count)]
    return [round(float(table[band, code]) / 100.0, 4) for band in picks for code in (287, 737)]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

FRACTION = 2**20
STEP_CYCLE = 600

# Each case: corner, word, start, run length in us, and optional settings
CASES = {
    "cold_6p0":     dict(corner="typical", fcw=6.0,  start="cold",    stop_us=45),
    "cold_8p0":     dict(corner="typical", fcw=8.0,  start="cold",    stop_us=45),
    "cold_6p01":    dict(corner="typical", fcw=6.01, start="cold",    stop_us=45),
    "lms_0p3":      dict(corner="typical", fcw=7.3,  start="closure", stop_us=70, gain_scale=0.92),
    "lms_2m10":     dict(corner="typical", fcw=7 + 2**-10, start="closure", stop_us=70,
                         gain_scale=0.92),
    "lms_integer":  dict(corner="typical", fcw=7.0,  start="closure", stop_us=70, gain=330),
    "cal_fail":     dict(corner="typical", fcw=8.0,  start="cold",    stop_us=45, dco_scale=0.5),
    "ref_loss":     dict(corner="typical", fcw=7.3,  start="closure", stop_us=25,
                         reference_stop={"time_us": 6.0, "duration_us": 3.0}),
    "ref_flag":     dict(corner="typical", fcw=7.3,  start="closure", stop_us=15,
                         reference_stop={"time_us": 6.0, "duration_us": 30.0}),
    "word_change":  dict(corner="typical", fcw=7.3,  start="closure", stop_us=30, word=7.35),
    "word_refused": dict(corner="typical", fcw=7.3,  start="closure", stop_us=15),
    "lol_quiet":    dict(corner="typical", fcw=7.3,  start="closure", stop_us=400, word=7.31),
    "fine_latency": dict(corner="typical", fcw=7.0,  start="closure", stop_us=10,
                         reference_step={"cycle": STEP_CYCLE, "ps": 90.0}),
    "integral_latency": dict(corner="typical", fcw=7.0, start="closure", stop_us=10,
                             reference_step={"cycle": STEP_CYCLE, "ps": 90.0}),
    "close_bit":    dict(corner="typical", fcw=7.3,  start="closure", stop_us=10),
    "tdc_fast":     dict(corner="fast",    fcw=6.0,  start="cold",    stop_us=45,
                         ramp=[(0.0, -40.0), (30.0, -37.0)]),
    "word_temp":    dict(corner="typical", fcw=7.3,  start="closure", stop_us=70, word=7.38,
                         ramp=[(8.0, 27.0), (60.0, 42.0)]),
    "fast_retune":  dict(corner="fast",    fcw=7.0,  start="closure", stop_us=30, word=7.1),
    "word_span":    dict(corner="typical", fcw=6.0,  start="closure", stop_us=50, word=8.0),
    "word_retune":  dict(corner="typical", fcw=6.0,  start="closure", stop_us=40, word=8.0),
    "lock_timeout": dict(corner="typical", fcw=7.3,  start="closure", stop_us=45, dco_scale=1.15),
    "hreset_odd":   dict(corner="typical", fcw=7.35, start="closure", stop_us=20, parity=1),
    "hreset_even":  dict(corner="typical", fcw=7.35, start="closure", stop_us=20, parity=0),
    "cold_7p4":     dict(corner="typical", fcw=7.4,  start="cold",    stop_us=45),
    "cold_7p9":     dict(corner="typical", fcw=7.9,  start="cold",    stop_us=45),
    "loss_60ns":    dict(corner="typical", fcw=7.3,  start="closure", stop_us=40, host_period_ns=20.0,
                         reference_stop={"time_us": 5.0, "duration_us": 0.06}),
    "loss_300ns":   dict(corner="typical", fcw=7.3,  start="closure", stop_us=150, host_period_ns=1000.0,
                         reference_stop={"time_us": 25.0, "duration_us": 0.3}),
    "window_stop":  dict(corner="typical", fcw=7.3,  start="closure", stop_us=250,
                         window_stop={"lead_us": 1.0, "duration_us": 60.0}),
}

# A word written in each calibration state, against a cold start at that word
STATES = {"search": 2, "pullin": 3, "check": 4, "gain": 5, "tdc": 6, "rescale": 7}
for _state, _word in [("search", 7.4), ("pullin", 7.4), ("check", 7.4), ("gain", 7.4),
                      ("tdc", 7.9), ("rescale", 7.9)]:
    CASES[f"cal_{_state}"] = dict(corner="typical", fcw=7.3, start="cold", stop_us=70, word=_word,
                                  write_state=STATES[_state],
                                  reference=f"cold_{str(_word).replace('.', 'p')}")


def band_targets(corner, count=3):
    """Words half-way between the mid-scale frequencies of adjacent bands."""
    curves = band_table(corner)
    mids = sorted(curves[band][512] for band in range(BANDS))
    edges = [(low + high) / 2 for low, high in zip(mids, mids[1:]) if 610 < (low + high) / 2 < 790]
    picks = [edges[round(index * (len(edges) - 1) / (count - 1))] for index in range(count)]
    return [round(float(mhz) / 100.0, 4) for mhz in picks]


for _index, _word in enumerate(band_targets("typical")):
    CASES[f"band_{_index}"] = dict(corner="typical", fcw=_word, start="cold", stop_us=45)

# Targets at the edges of the band check's window at the slow and fast
# corners, and the word's ends
for _corner in ("slow", "fast"):
    for _index, _word in enumerate(window_targets(_corner) + [6.0, 8.0]):
        CASES[f"band_{_corner}_{_index}"] = dict(corner=_corner, fcw=_word, start="cold", stop_us=45)

# Band steps while locked: a cold start at -40 C, then the die heats to
# 125 C, the same the other way round, and a word change over
# several bands after a cold start
CASES["temp_bands"] = dict(corner="slow", fcw=7.3, start="cold", stop_us=130, drift=FLAT_DRIFT,
                           ramp=[(0.0, -40.0), (28.0, -40.0), (118.0, 125.0)])
CASES["temp_cool"] = dict(corner="slow", fcw=7.25, start="cold", stop_us=130, drift=FLAT_DRIFT,
                          ramp=[(0.0, 125.0), (28.0, 125.0), (118.0, -40.0)])
CASES["word_bands"] = dict(corner="slow", fcw=6.2, start="cold", stop_us=60, word=7.8)


def rtl_sources():
    return [path for path in sorted((ROOT / "rtl").glob("*.sv")) if path.name != "ustix_cosim.sv"]


def compile_bench(folder):
    image = folder / "logic_bench.vvp"
    sources = [ROOT / "model" / f"{block}.sv" for block in BLOCKS]
    sources += rtl_sources() + [ROOT / "benches" / "logic_bench.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-s", "logic_bench", "-o", str(image)]
                            + [str(source) for source in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stderr}")
    return image


def case_arguments(name, folder):
    case = CASES[name]
    params = schema.default_params(case["corner"])
    scenario = {"fcw": case["fcw"], "stop_us": case["stop_us"], "start": case["start"]}
    for key in ("reference_stop", "reference_step"):
        if key in case:
            scenario[key] = case[key]
    args, preset = model_run.inputs(params, scenario, SEED, folder)

    # The stand-in table is written over the model's, a DCO slowed below the
    # word's reach scaled from it, and the presets for a start in lock are
    # taken from it
    table = band_table(case["corner"]) * case.get("dco_scale", 1.0)
    model_run.write_reals(folder / "dco_mhz.hex", table.ravel())
    period_ps = 1e6 / (case["fcw"] * params["ref"]["mhz"])
    band, fine, kp, ki = table_presets(band_table(case["corner"]), case["fcw"] * params["ref"]["mhz"],
                                       period_ps * 1e-12, model_run.tdc_step_ps(params) * 1e-12,
                                       1e-6 / params["ref"]["mhz"])
    preset.update(band=band, fine=fine, kp=kp, ki=ki)
    args.update(band=band, fine=fine, kp=kp, ki=ki)
    if case["start"] == "closure":
        args["dco_anchor"] = fine
    if "drift" in case:
        for index, (celsius, ratio) in enumerate(zip(case["drift"]["celsius"], case["drift"]["ratio"])):
            args[f"dco_temp{index}"] = celsius
            args[f"dco_ratio{index}"] = ratio

    args.update(case=name, gain_ideal=preset["gain"], tdc=preset["tdc"],
                coarse_ideal=period_ps / 8 / model_run.tdc_step_ps(params))
    if "gain_scale" in case:
        args["gain"] = round(preset["gain"] * case["gain_scale"])
    if "gain" in case:
        args["gain"] = case["gain"]
    if "word" in case:
        args["word_next"] = model_run.fcw_word(case["word"])
    for key in ("host_period_ns", "parity", "write_state"):
        if key in case:
            args[key] = case[key]
    if "window_stop" in case:
        args["window_lead_ns"] = case["window_stop"]["lead_us"] * 1e3
        args["window_stop_ns"] = case["window_stop"]["duration_us"] * 1e3
    ramp = case.get("ramp", [])
    args["ramp_count"] = len(ramp)
    for index, (time_us, celsius) in enumerate(ramp):
        args[f"ramp_at{index}"] = time_us * 1e3
        args[f"ramp_c{index}"] = float(celsius)
    return args


def parse_checks(name, output, returncode):
    """(verdict, text) of every check of one case, which must have finished."""
    checks = re.findall(r"^CHECK (pass|FAIL) (.*)$", output, re.MULTILINE)
    summary = re.search(rf"^case {re.escape(name)}: (\d+) checks, (\d+) failed$", output, re.MULTILINE)
    failed = sum(verdict == "FAIL" for verdict, _ in checks)
    if (returncode != 0 or summary is None or not checks
            or int(summary[1]) != len(checks) or int(summary[2]) != failed):
        raise RuntimeError(f"case {name} did not finish:\n{output[-2000:]}")
    return [(verdict, text.strip()) for verdict, text in checks]


def parse_calibration(name, output):
    """KP, KI, CAL_SPAN, CAL_STEP, BAND and FINE that a cold start printed."""
    found = re.findall(r"^calibrated kp=(\d+) ki=(\d+) span=(\d+) step=(\d+) band=(\d+) fine=(\d+)$",
                       output, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"case {name} printed {len(found)} calibration lines, not 1")
    values = dict(zip(("kp_cold", "ki_cold", "span_cold", "step_cold", "band_cold", "fine_cold"),
                      map(int, found[0])))
    if 0 in [values[key] for key in ("kp_cold", "ki_cold", "span_cold", "step_cold")]:
        raise RuntimeError(f"case {name} printed a zero calibration: {values}")
    return values


def simulate(image, name, folder, extra=None):
    folder.mkdir(parents=True, exist_ok=True)
    args = case_arguments(name, folder)
    args.update(extra or {})
    command = ["vvp", "-n", str(image)] + [model_run.plusarg(key, value) for key, value in args.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result.stdout + result.stderr, result.returncode


def run_case(image, name, folder, references=None):
    """Checks of one case. A case with a reference first takes the gains of
    that cold start, run once into the references given."""
    extra = {}
    failed = []
    reference = CASES[name].get("reference")
    if reference:
        references = {} if references is None else references
        if reference not in references:
            output, returncode = simulate(image, reference, folder.parent / reference)
            if any(verdict == "FAIL" for verdict, _ in parse_checks(reference, output, returncode)):
                failed = [("FAIL", f"{name}: the cold start {reference} fails its own checks")]
            references[reference] = parse_calibration(reference, output)
        extra = references[reference]
    output, returncode = simulate(image, name, folder, extra)
    checks = failed + parse_checks(name, output, returncode)
    if references is not None and any(case.get("reference") == name for case in CASES.values()):
        references[name] = parse_calibration(name, output)
    return checks


def reset_test(folder, rtl=None):
    """Unknown output bits and wrong presets after reset, from Icarus."""
    image = folder / "reset_tb.vvp"
    sources = [ROOT / "tb" / "reset_tb.sv"] + (rtl or rtl_sources())
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)]
                              + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    unknowns = re.search(r"^reset_unknowns = (\d+)$", result.stdout, re.MULTILINE)
    wrong = re.search(r"^reset_presets_wrong = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or unknowns is None or wrong is None:
        raise RuntimeError(f"reset test did not finish:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return int(unknowns[1]), int(wrong[1])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    names = sys.argv[1:] or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        raise SystemExit(f"logic: unknown cases {', '.join(unknown)}")

    unknowns, wrong = reset_test(work)
    image = compile_bench(work)
    misses = [f"reset: {wrong} preset outputs wrong"] if wrong else []
    references = {}
    for name in names:
        for verdict, text in run_case(image, name, work / name, references):
            print(f"  {verdict:4}  {text}")
            if verdict == "FAIL":
                misses.append(text)

    for text in misses:
        print(f"miss: {text}")
    print(f"cases = {len(names)}")
    print(f"failures = {len(misses)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
