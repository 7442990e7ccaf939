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

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params as schema  # noqa: E402
from model import run as model_run  # noqa: E402

BLOCKS = ["reference", "dco", "mmd", "dtc", "tdc"]
SEED = 7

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
    "cal_fail":     dict(corner="typical", fcw=8.0,  start="cold",    stop_us=45, dco_scale=0.6),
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
}


def band_targets(params, count=3):
    """Words half-way between the mid-scale frequencies of adjacent bands."""
    curves = model_run.band_curves(params)
    mids = sorted(curves[band][512] for band in range(16))
    edges = [(low + high) / 2 for low, high in zip(mids, mids[1:]) if 610 < (low + high) / 2 < 790]
    picks = [edges[round(index * (len(edges) - 1) / (count - 1))] for index in range(count)]
    return [round(float(mhz) / params["ref"]["mhz"], 4) for mhz in picks]


for _index, _word in enumerate(band_targets(schema.default_params("typical"))):
    CASES[f"band_{_index}"] = dict(corner="typical", fcw=_word, start="cold", stop_us=45)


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

    # A DCO slowed below the word's reach, written over the tables
    if "dco_scale" in case:
        curves = model_run.band_curves(params) * case["dco_scale"]
        model_run.write_reals(folder / "dco_mhz.hex", curves.ravel())
    period_ps = 1e6 / (case["fcw"] * params["ref"]["mhz"])
    args.update(case=name, gain_ideal=preset["gain"], tdc=preset["tdc"],
                coarse_ideal=period_ps / 8 / model_run.tdc_step_ps(params))
    if "gain_scale" in case:
        args["gain"] = round(preset["gain"] * case["gain_scale"])
    if "gain" in case:
        args["gain"] = case["gain"]
    if "word" in case:
        args["word_next"] = model_run.fcw_word(case["word"])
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


def run_case(image, name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    args = case_arguments(name, folder)
    command = ["vvp", "-n", str(image)] + [model_run.plusarg(key, value) for key, value in args.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return parse_checks(name, result.stdout + result.stderr, result.returncode)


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
    for name in names:
        for verdict, text in run_case(image, name, work / name):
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
