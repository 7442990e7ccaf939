#!/usr/bin/env python3
# ============================================================================
# loop.py  Closed loop on transistors with the logic co-simulated
# ============================================================================

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ustix import cosim, measure  # noqa: E402
from ustix.loop import (  # noqa: E402
    ChannelError,
    dco_start_lines,
    kp_ki_codes,
    lock_verdict,
    pick_band,
    preset_fine,
)

# ----------------------------------------------------------------------------
# Channel and run lengths
# ----------------------------------------------------------------------------

F_REF          = 100e6
FCW_INTEGER    = 7
FCW_FRACTION   = round(0.3 * 2**20)
FCW            = FCW_INTEGER + FCW_FRACTION / 2**20
START_ERROR    = 200e-12          # feedback late by this at the first free cycle
RELEASE        = 30e-9            # RESETB rises here
LOOP_CYCLES    = 150              # reference cycles after release
WINDOW         = 100              # last cycles judged
BOUND_STEPS    = 3                # phase error bound, TDC steps
STEPS_PER_DCO  = 50               # trap steps a DCO cycle
CHAR_SEGMENT   = 12e-9            # one code setting in the tuning runs
EDGE           = 50e-12           # code source edges before the kit buffers
REF_EDGE       = 150e-12          # reference source rise and fall


class BenchError(RuntimeError):
    """A simulation that failed or gave nothing to measure."""


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names no file")
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["dir"] = Path(env["SIGNOFF_DIR"])
    return env


def ngspice(env, name, deck):
    path = env["dir"] / f"{name}.sp"
    log = env["dir"] / f"{name}.log"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", path.name, "-o", log.name],
        cwd=env["dir"], stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    text = log.read_text(errors="replace") if log.exists() else ""
    failed = result.returncode != 0 or any(
        line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
        for line in text.splitlines()
    )
    if failed:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}):\n{tail}\n{result.stderr[-2000:]}")
    return env["dir"]


# ----------------------------------------------------------------------------
# Top level
# ----------------------------------------------------------------------------

BUSES = {
    "band": 4,
    "fine": 10,
    "m":    4,
    "csel": 4,
    "fsel": 8,
    "sync": 1,
}


def bus(name, width=None):
    width = BUSES[name] if width is None else width
    if width == 1:
        return [name]
    return [f"{name}{bit}" for bit in range(width - 1, -1, -1)]


def top_level(env, ref_delay):
    """The analog top level, with the reference through 50 ohm and loads on the outputs."""
    codes = [f"{net}_d" for name in BUSES for net in bus(name)]
    q = [f"Q{bit}_d" for bit in range(13, -1, -1)]
    return [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'blocks' / 'ustix_top.spice'}",
        "",
        "* supplies: analog blocks on VDD, kit buffers on VDDL",
        "Vdd  VDD  0 {vdd}",
        "Vddl VDDL 0 {vdd}",
        "",
        "Xtop VDD VDDL 0 REF OUTP OUTN CKFB_d " + " ".join(codes + q) + " ustix_top",
        "Cload_p OUTP 0 100f",
        "Cload_n OUTN 0 100f",
        "",
        "* reference through 50 ohm",
        f"Vref refsrc 0 PULSE(0 {{vdd}} {ref_delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
        f"{0.5 / F_REF - REF_EDGE:.6e} {1 / F_REF:.6e})",
        "Rref refsrc REF 50",
        "",
    ]


def code_sources(schedule, vdd):
    """PWL sources on every NET_d from a list of (start, {bus: value})."""
    lines = []
    for name, width in BUSES.items():
        for position, net in enumerate(bus(name)):
            bit = width - 1 - position
            points = []
            level_before = None
            for start, codes in schedule:
                level = vdd * ((codes.get(name, 0) >> bit) & 1)
                if level_before is None:
                    points.append((0.0, level))
                elif level != level_before:
                    points.append((start, level_before))
                    points.append((start + EDGE, level))
                level_before = level
            text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
            lines.append(f"V_{net} {net}_d 0 PWL({text})")
    return lines


# ----------------------------------------------------------------------------
# Tuning runs: DCO frequency and DTC fine step at the corner
# ----------------------------------------------------------------------------

def tuning_run(env, name, segments, with_fsel=False):
    """Frequency of P0 and mean DIV-to-FB delay in each code segment."""
    schedule = [(index * CHAR_SEGMENT, codes) for index, codes in enumerate(segments)]
    stop = len(segments) * CHAR_SEGMENT
    step = 1 / (1.2e9 * STEPS_PER_DCO)
    deck = [f"* {name} tuning run"] + top_level(env, 0.0)
    deck += code_sources(schedule, env["vdd"])
    deck += dco_start_lines() + [
        ".options method=trap",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.dat v(xtop.P0) v(xtop.DIV) v(xtop.FB)",
        ".endc",
        ".end",
    ]
    ngspice(env, name, "\n".join(deck) + "\n")
    data = measure.read_wrdata(env["dir"] / f"{name}.dat")
    time_axis = data["time"]
    level = env["vdd"] / 2
    p0 = measure.crossings(time_axis, data["v(xtop.p0)"], level)
    div = measure.crossings(time_axis, data["v(xtop.div)"], level)
    fb = measure.crossings(time_axis, data["v(xtop.fb)"], level)
    results = []
    for index in range(len(segments)):
        begin = index * CHAR_SEGMENT + 0.3 * CHAR_SEGMENT
        end = (index + 1) * CHAR_SEGMENT
        edges = p0[(p0 >= begin) & (p0 < end)]
        if edges.size < 4:
            raise BenchError(f"{name}: segment {index} has {edges.size} DCO edges")
        frequency = (edges.size - 1) / (edges[-1] - edges[0])
        delays = []
        for launch in div[(div >= begin) & (div < end)]:
            later = fb[fb > launch]
            if later.size and later[0] < end:
                delays.append(later[0] - launch)
        results.append((frequency, float(np.mean(delays)) if delays else float("nan")))
    return results


def tune(env):
    target = FCW * F_REF
    middle = {"band": 0, "fine": 512, "m": 10, "csel": 0, "fsel": 0}
    band_codes = list(range(16))
    sweep = tuning_run(env, "bands", [dict(middle, band=band) for band in band_codes])
    band = pick_band([f for f, _ in sweep], target)

    fine_codes = [256, 512, 768]
    segments = [dict(middle, band=band, fine=fine) for fine in fine_codes]
    segments += [dict(middle, band=band, fine=512, m=5, fsel=fsel) for fsel in (0, 200)]
    result = tuning_run(env, "fine", segments)
    frequencies = [f for f, _ in result[:3]]
    gain = measure.fitted_gain(fine_codes, frequencies)
    fine = preset_fine(fine_codes, frequencies, target)
    delay_0, delay_200 = result[3][1], result[4][1]
    if not (np.isfinite(delay_0) and np.isfinite(delay_200)):
        raise BenchError("the DTC gave no feedback edge in the fine-step run")
    dtc_step = (delay_200 - delay_0) / 200
    if dtc_step <= 0:
        raise BenchError(f"the DTC fine step is not positive ({dtc_step:.3e} s)")
    return {
        "band": band,
        "fine": fine,
        "gain_hz": gain,
        "dtc_step": dtc_step,
        "band_frequencies": [f for f, _ in sweep],
    }


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def loop_deck(env, name, presets, ref_delay, stop):
    period = 1 / (FCW * F_REF)
    step = period / STEPS_PER_DCO
    deck = [f"* {name}: closed loop at FCW {FCW:.6f}"] + top_level(env, ref_delay)
    deck += cosim.logic_lines(
        {
            "CKFB":        "CKFB_d",
            "RESETB":      "RESETB_a",
            "Q":           [f"Q{bit}_d" for bit in range(13, -1, -1)],
            "FCW":         presets["fcw"],
            "BAND_PRESET": presets["band"],
            "FINE_PRESET": presets["fine"],
            "FINE_GAIN":   presets["gain"],
            "KP":          presets["kp"],
            "KI":          presets["ki"],
            "DITHER_EN":   presets["dither_en"],
            "DITHER_AMP":  presets["dither_amp"],
            "BAND":        [f"{net}_d" for net in bus("band")],
            "FINE":        [f"{net}_d" for net in bus("fine")],
            "M":           [f"{net}_d" for net in bus("m")],
            "CSEL":        [f"{net}_d" for net in bus("csel")],
            "FSEL":        [f"{net}_d" for net in bus("fsel")],
            "SYNC":        "sync_d",
            "LOCK":        "lock_a",
            "CODE":        [f"code{bit}_a" for bit in range(3, -1, -1)],
        },
        library=str(ROOT / "build" / "cosim" / "ustix_cosim.so"),
        root=str(ROOT),
    )
    deck += [
        f"Vrst RESETB_a 0 PWL(0 0 {RELEASE:.6e} 0 {RELEASE + 100e-12:.6e} {{vdd}})",
    ]
    deck += dco_start_lines() + [
        ".options method=trap",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.dat v(REF) v(xtop.FB) v(lock_a) v(code3_a) v(code2_a) v(code1_a) v(code0_a) i(Vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def run_loop(env, name, presets, ref_delay, stop):
    ngspice(env, name, loop_deck(env, name, presets, ref_delay, stop))
    return measure.read_wrdata(env["dir"] / f"{name}.dat")


def main():
    started = time.time()
    env = environment()
    tuning = tune(env)
    period = 1 / (FCW * F_REF)
    tdc_step = float(os.environ.get("USTIX_TDC_STEP", "30e-12"))
    gain_code = round(4 * (period / 8) / tuning["dtc_step"])
    kp, ki = kp_ki_codes(period, tdc_step, tuning["gain_hz"], 1 / F_REF)
    presets = {
        "fcw": (FCW_INTEGER << 20) | FCW_FRACTION,
        "band": tuning["band"],
        "fine": tuning["fine"],
        "gain": gain_code,
        "kp": kp,
        "ki": ki,
        "dither_en": 0,
        "dither_amp": 0,
    }

    # Probe run: feedback edges before the loop can answer, to place the reference
    probe = run_loop(env, "probe", presets, 0.0, RELEASE + 80e-9)
    level = env["vdd"] / 2
    fb = measure.crossings(probe["time"], probe["v(xtop.fb)"], level)
    ref = measure.crossings(probe["time"], probe["v(REF)"], level)
    after = fb[fb > RELEASE]
    steady = [
        index for index in range(1, after.size - 1)
        if abs(after[index] - after[index - 1] - 1 / F_REF) < 0.3e-9
        and abs(after[index + 1] - after[index] - 1 / F_REF) < 0.3e-9
    ]
    if not steady:
        raise BenchError("no steady feedback cycle after release in the probe run")
    first = after[steady[0]]
    source_to_pin = ref[0] - REF_EDGE / 2
    target = first - START_ERROR - source_to_pin
    ref_delay = target - np.floor(target * F_REF) / F_REF

    stop = RELEASE + LOOP_CYCLES / F_REF
    data = run_loop(env, "loop", presets, ref_delay, stop)
    verdict = lock_verdict(data, level, RELEASE, tdc_step, WINDOW, BOUND_STEPS, F_REF)
    np.savetxt(
        env["dir"] / "lock_transient.csv",
        np.column_stack([verdict["edge_times"], verdict["errors"]]),
        delimiter=",", header="time_s,phase_error_s", comments="",
    )

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "locked": verdict["locked"],
        "settle_us": verdict["settle"] * 1e6,
        "initial_phase_error_ps": verdict["errors"][0] * 1e12,
        "final_phase_error_ps": verdict["final_error"] * 1e12,
        "peak_code_last100": verdict["peak_code"],
        "lock_rise_us": verdict["lock_rise"] * 1e6,
        "preset_band": tuning["band"],
        "preset_fine": tuning["fine"],
        "k_khz": tuning["gain_hz"] / 1e3,
        "dtc_step_ps": tuning["dtc_step"] * 1e12,
        "fine_gain_lsb": gain_code / 4,
        "kp_code": kp,
        "ki_code": ki,
        "power_loop_mw": verdict["supply_current"] * env["vdd"] * 1e3,
        "cpu_s": usage.ru_utime + usage.ru_stime,
        "wall_s": time.time() - started,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ChannelError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
