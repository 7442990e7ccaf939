#!/usr/bin/env python3
# ============================================================================
# loop.py  Closed loop on transistors with the logic co-simulated
# ============================================================================

import os
import re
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
    kp_ki_codes,
    lock_verdict,
    pick_band,
    preset_fine,
    reference_delay,
    segment_frequencies,
)

# ----------------------------------------------------------------------------
# Channel, run lengths and steps
# ----------------------------------------------------------------------------

F_REF          = 100e6
FCW_INTEGER    = 7
FCW_FRACTION   = round(0.3 * 2**20)
FCW            = FCW_INTEGER + FCW_FRACTION / 2**20
START_ERROR    = 200e-12          # feedback late by this at the first free cycle
RELEASE        = 5e-9             # RESETB rises here
PROBE_CYCLES   = 8                # reference cycles after release in the probe run
LOOP_CYCLES    = 120              # reference cycles after release
WINDOW         = 100              # last cycles judged
BOUND_STEPS    = 3                # phase error bound, TDC steps
STEPS_PER_DCO  = 50               # trap steps a DCO cycle
BAND_SEGMENT   = 10e-9            # one band in the band sweep
FINE_SEGMENT   = 20e-9            # one FINE code in the fine run
SETTLE         = 10e-9            # skipped at the start of a FINE segment
DTC_SEGMENT    = 14e-9            # one FSEL code in the fine run
FSEL_STEP      = 128              # FSEL codes between the two DTC segments
EDGE           = 50e-12           # code source edges before the kit buffers
REF_EDGE       = 150e-12          # reference source rise and fall
MIDDLE_BAND    = 8
POWER_RAMP     = 2e-9             # supply rise of the power-up run
POWER_RUN      = 10e-9            # power-up run that gives the latches' state
MIDDLE_FINE    = 512

# Unknown until the logic's calibration exists: the TDC step used for the
# gains and the lock bound is the TDC bench's typical figure.
TDC_STEP       = 30e-12


class BenchError(RuntimeError):
    """A simulation that failed or gave nothing to measure."""


# ----------------------------------------------------------------------------
# Environment and simulator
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


# The kit's ngspice settings, for runs that signoff does not start itself
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck"]


def fatal(line):
    """A log line that voids a run.

    The kit's poly resistors overflow a power in their body-effect source
    on the first Newton step of an operating point, which ngspice reports
    as an error and then recovers from, so that message alone is let pass.
    """
    text = line.strip().lower()
    if text.startswith("error") and "out of range for ^" in text:
        return False
    return (text.startswith(("error", "fatal")) or "simulation interrupted" in text
            or "timestep too small" in text or "could not find" in text)


def ngspice(env, name, lines):
    init = env["dir"] / ".spiceinit"
    if not init.exists():
        init.write_text("\n".join(SPICEINIT) + "\n")
    path = env["dir"] / f"{name}.sp"
    log = env["dir"] / f"{name}.log"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        ["ngspice", "-b", path.name, "-o", log.name],
        cwd=env["dir"], stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    text = log.read_text(errors="replace") if log.exists() else ""
    failed = result.returncode != 0 or any(fatal(line) for line in text.splitlines())
    if failed:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}):\n{tail}\n{result.stderr[-2000:]}")
    return text


def control(commands, xspice=False):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if xspice:
        # XSPICE devices otherwise cut trtol to 1 and double the time points
        lines.append("set xtrtol=7")
    return lines + commands + [".endc", ".end"]


def transient(stop, step, start=0.0, uic=False):
    """Trapezoidal run to a little past stop, with step as the largest step.

    A stop time on a whole number of largest steps left ngspice a last step
    of about 1e-23 s at the slow corner, which failed as "timestep too small"
    after the whole run; stopping 0.37 of a step later avoids that step.
    """
    return [".options method=trap klu",
            f".tran {step:.4e} {stop + 0.37 * step:.6e} {start:.6e} {step:.4e}" + (" uic" if uic else "")]


# ----------------------------------------------------------------------------
# Buses and code sources
# ----------------------------------------------------------------------------

BUSES = {
    "band": 4,
    "fine": 10,
    "m":    4,
    "csel": 4,
    "fsel": 8,
    "sync": 1,
}
DEFAULTS = {"band": MIDDLE_BAND, "fine": MIDDLE_FINE, "m": 10, "csel": 0, "fsel": 0, "sync": 0}


def bus(name):
    width = BUSES[name]
    if width == 1:
        return [name]
    return [f"{name}{bit}" for bit in range(width - 1, -1, -1)]


def code_sources(schedule, vdd, suffix="_d"):
    """PWL sources on every code net from a list of (start, {bus: value})."""
    lines = []
    for name, width in BUSES.items():
        for position, net in enumerate(bus(name)):
            bit = width - 1 - position
            points = []
            level_before = None
            for start, codes in schedule:
                level = vdd * ((dict(DEFAULTS, **codes)[name] >> bit) & 1)
                if level_before is None:
                    points.append((0.0, level))
                elif level != level_before:
                    points += [(start, level_before), (start + EDGE, level)]
                level_before = level
            if len(points) == 1:
                # a code that never changes is a plain DC source
                lines.append(f"V_{net} {net}{suffix} 0 {points[0][1]:.4f}")
                continue
            text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
            lines.append(f"V_{net} {net}{suffix} 0 PWL({text})")
    return lines


# ----------------------------------------------------------------------------
# Start state: bias and DCO from their operating point, ring on one side
# ----------------------------------------------------------------------------

def ring_ic(env):
    """The ring held on one side, so that it starts at once."""
    return [f".ic v(xtop.p{k})={env['vdd'] if k in (0, 5, 6, 7) else 0.0:.3f}" for k in range(8)]


def operating_point(env, name, lines):
    """Node voltages from an operating point, read from ngspice's print."""
    text = ngspice(env, name, lines + [".options klu", ".op"] + control(["run", "print all"]))
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(xtop\.[\w.]+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if "xtop.ibias" not in values or "xtop.xdco.vbp" not in values:
        raise BenchError(f"the operating point {name} printed no bias node")
    return values


def dco_state(env, band, fine):
    """.ic lines for the bias and DCO alone, under the names of the loop.

    The ring's operating point is its balanced state, so the ring nodes are
    replaced by one side of the oscillation.
    """
    codes = dict(DEFAULTS, band=band, fine=fine)
    sources = [
        f"V_{net} {net} 0 {env['vdd'] * ((codes[name] >> (BUSES[name] - 1 - position)) & 1):.4f}"
        for name in ("band", "fine") for position, net in enumerate(bus(name))
    ]
    lines = [
        "* start state of bias and DCO",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".subckt start VDD VSS",
        "Xbias VDD VSS IBIAS IDAC bias",
        "Xdco  VDD VSS IBIAS IDAC " + " ".join(bus("band") + bus("fine"))
        + " " + " ".join(f"P{k}" for k in range(7, -1, -1)) + " dco",
        *sources,
        ".ends",
        "Vdd VDD 0 {vdd}",
        "Xtop VDD 0 start",
    ]
    skip = {f"xtop.{net}" for name in ("band", "fine") for net in bus(name)}
    skip |= {f"xtop.p{k}" for k in range(8)}
    values = operating_point(env, "start_dco", lines)
    return [f".ic v({node})={value:.5f}" for node, value in sorted(values.items()) if node not in skip] + ring_ic(env)


def power_state(env, band, fine):
    """Node voltages of the whole top level shortly after its supplies rise.

    The latches of the divider, DTC and TDC leave ngspice without a direct
    operating point of the whole top level at some corners, so their state
    comes from a power-up instead: supplies and codes ramp from zero in
    POWER_RAMP and every node is saved after POWER_RUN. The bias is still
    far from settled by then; its nodes and the DCO's come from their own
    operating point instead (dco_state).
    """
    codes = dict(DEFAULTS, band=band, fine=fine)
    lines = ["* power-up of the top level"] + loop_top(env, 0.0, ramp=POWER_RAMP)
    lines += [
        f"V_{net} {net}_d 0 PWL(0 0 {POWER_RAMP:.4e} "
        f"{env['vdd'] * ((codes[name] >> (BUSES[name] - 1 - position)) & 1):.4f})"
        for name in BUSES for position, net in enumerate(bus(name))
    ]
    step = 1 / (1.0e9 * STEPS_PER_DCO)
    lines += transient(POWER_RUN, step, start=POWER_RUN - 10 * step, uic=True)
    lines += control(["run", "set filetype=ascii", "write power.raw"])
    ngspice(env, "power", lines)
    state = measure.read_raw_last(env["dir"] / "power.raw")
    # kit cells' own internal nodes carry a '#' and are left to the solver
    return {node: value for node, value in state.items() if node.startswith("xtop.") and "#" not in node}


def loop_state(env, band, fine):
    """.ic lines for every node of the top level that later runs start from.

    Bias and DCO (with the ring on one side) from their own operating point,
    every other node from the power-up. Without uic, ngspice holds each of
    these nodes during the operating point and releases them at the first
    time point, so the operating point only solves the kit cells' internal
    nodes and converges at once at every corner.
    """
    held = {}
    for line in dco_state(env, band, fine):
        match = re.match(r"^\.ic v\(([\w.]+)\)=([-+0-9.eE]+)$", line)
        if not match:
            raise BenchError(f"unreadable start line {line!r}")
        held[match.group(1)] = float(match.group(2))
    powered = power_state(env, band, fine)
    for node in ("xtop.xmmd", "xtop.xdtc", "xtop.xtdc"):
        if not any(name.startswith(node + ".") for name in powered):
            raise BenchError(f"the power-up state holds no node of {node}")
    state = dict(powered, **held)
    return [f".ic v({node})={value:.5f}" for node, value in sorted(state.items())]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def loop_top(env, ref_delay, ramp=None):
    """The analog top level, the reference through 50 ohm, loads on the outputs.

    With ramp, both supplies rise from zero over that time.
    """
    supply = "{vdd}" if ramp is None else f"PWL(0 0 {ramp:.4e} {{vdd}})"
    codes = [f"{net}_d" for name in BUSES for net in bus(name)]
    q = [f"q{bit}_d" for bit in range(13, -1, -1)]
    return [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'blocks' / 'ustix_top.spice'}",
        "",
        "* supplies: analog blocks on VDD, kit buffers on VDDL",
        f"Vdd  VDD  0 {supply}",
        f"Vddl VDDL 0 {supply}",
        "",
        "Xtop VDD VDDL 0 REF OUTP OUTN ckfb_d " + " ".join(codes + q) + " ustix_top",
        "Cload_p OUTP 0 100f",
        "Cload_n OUTN 0 100f",
        "",
        "* reference through 50 ohm",
        f"Vref refsrc 0 PULSE(0 {{vdd}} {ref_delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
        f"{0.5 / F_REF - REF_EDGE:.6e} {1 / F_REF:.6e})",
        "Rref refsrc REF 50",
        "",
    ]


def dco_top(env):
    """Bias and DCO with the phase loads that the loop puts on them."""
    return [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "Vdd  VDD  0 {vdd}",
        "Vddl VDDL 0 {vdd}",
        ".subckt start VDD VDDL VSS " + " ".join(f"{net}_d" for name in ("band", "fine") for net in bus(name)),
        "Xbias VDD VSS IBIAS IDAC bias",
        "Xdco  VDD VSS IBIAS IDAC " + " ".join(bus("band") + bus("fine"))
        + " " + " ".join(f"P{k}" for k in range(7, -1, -1)) + " dco",
        *[f"Xb_{net} {net}_d VSS VSS VDDL VDDL {net} sky130_fd_sc_hd__buf_2"
          for name in ("band", "fine") for net in bus(name)],
        "* the divider, DTC and output buffer inputs",
        *[f"Xrx{k} VDD VSS P{k} rx{k} phase_rx" for k in range(8)],
        "Xrx_mmd VDD VSS P0 rx_mmd phase_rx",
        "Xrx_outp VDD VSS P0 rx_outp phase_rx",
        "Xrx_outn VDD VSS P4 rx_outn phase_rx",
        *[f"Cw_p{k} P{k} VSS 5f" for k in range(8)],
        ".ends",
        "Xtop VDD VDDL 0 " + " ".join(f"{net}_d" for name in ("band", "fine") for net in bus(name)) + " start",
    ]


def band_sweep(env, ic):
    starts = [band * BAND_SEGMENT for band in range(16)]
    schedule = [(start, {"band": band}) for band, start in enumerate(starts)]
    stop = 16 * BAND_SEGMENT
    lines = ["* band sweep"] + dco_top(env)
    lines += [line for line in code_sources(schedule, env["vdd"]) if line.split()[1][:4] in ("band", "fine")]
    lines += ic + [".save v(xtop.p0)"]
    lines += transient(stop, 1 / (1.2e9 * STEPS_PER_DCO))
    lines += control(["run", "wrdata bands.dat v(xtop.p0)"])
    ngspice(env, "bands", lines)
    data = measure.read_wrdata(env["dir"] / "bands.dat")
    return segment_frequencies(data["time"], data["v(xtop.p0)"], env["vdd"] / 2, starts, BAND_SEGMENT, 1.5e-9)


def fine_run(env, ic, band, fine_codes):
    """P0 frequency at each FINE code, then the DTC delay at two FSEL codes."""
    schedule, starts = [], []
    time_now = 0.0
    for fine in fine_codes:
        schedule.append((time_now, {"band": band, "fine": fine}))
        starts.append(time_now)
        time_now += FINE_SEGMENT
    dtc_starts = []
    for fsel in (0, FSEL_STEP):
        schedule.append((time_now, {"band": band, "fine": MIDDLE_FINE, "m": 5, "fsel": fsel}))
        dtc_starts.append(time_now)
        time_now += DTC_SEGMENT
    lines = ["* FINE and DTC run"] + loop_top(env, 0.0) + code_sources(schedule, env["vdd"]) + ic
    lines += [".save v(xtop.p0) v(xtop.div) v(xtop.fb)"]
    lines += transient(time_now, 1 / (1.0e9 * STEPS_PER_DCO))
    lines += control(["run", "wrdata fine.dat v(xtop.p0) v(xtop.div) v(xtop.fb)"])
    ngspice(env, "fine", lines)
    data = measure.read_wrdata(env["dir"] / "fine.dat")
    frequencies = segment_frequencies(data["time"], data["v(xtop.p0)"], env["vdd"] / 2, starts, FINE_SEGMENT, SETTLE)

    level = env["vdd"] / 2
    div = measure.crossings(data["time"], data["v(xtop.div)"], level)
    fb = measure.crossings(data["time"], data["v(xtop.fb)"], level)
    delays = []
    for start in dtc_starts:
        pairs = []
        # the DTC latches its codes at a DIV edge, so skip the first two cycles
        for launch in div[(div >= start + 0.3 * DTC_SEGMENT) & (div < start + DTC_SEGMENT)]:
            later = fb[fb > launch]
            if later.size and later[0] < start + DTC_SEGMENT:
                pairs.append(later[0] - launch)
        if not pairs:
            raise BenchError(f"no DIV-to-FB pair in the DTC segment at {start * 1e9:.0f} ns")
        delays.append(float(np.mean(pairs)))
    return frequencies, delays


def loop_deck(env, name, presets, ic, ref_delay, stop):
    period = 1 / (FCW * F_REF)
    lines = [f"* {name}: closed loop at FCW {FCW:.6f}"] + loop_top(env, ref_delay)
    lines += cosim.logic_lines(
        {
            "CKFB":        "ckfb_d",
            "RESETB":      "resetb_a",
            "Q":           [f"q{bit}_d" for bit in range(13, -1, -1)],
            "FCW":         presets["fcw"],
            "BAND_PRESET": presets["band"],
            "FINE_PRESET": presets["fine"],
            "FINE_GAIN":   presets["gain"],
            "KP":          presets["kp"],
            "KI":          presets["ki"],
            "DITHER_EN":   0,
            "DITHER_AMP":  0,
            "BAND":        [f"{net}_d" for net in bus("band")],
            "FINE":        [f"{net}_d" for net in bus("fine")],
            "M":           [f"{net}_d" for net in bus("m")],
            "CSEL":        [f"{net}_d" for net in bus("csel")],
            "FSEL":        [f"{net}_d" for net in bus("fsel")],
            "SYNC":        "sync_d",
            "LOCK":        "lock_a",
            "CODE":        [f"code{bit}_a" for bit in range(3, -1, -1)],
        },
        library=str(Path("build") / "cosim" / "ustix_cosim.so"),
        root=str(ROOT),
    )
    lines.append(f"Vrst resetb_a 0 PWL(0 0 {RELEASE:.6e} 0 {RELEASE + 100e-12:.6e} {{vdd}})")
    saved = "v(ref) v(xtop.fb) v(lock_a) v(code3_a) v(code2_a) v(code1_a) v(code0_a) i(vdd)"
    lines += ic + [f".save {saved}"] + transient(stop, period / STEPS_PER_DCO)
    lines += control(["run", f"wrdata {name}.dat {saved}"], xspice=True)
    return lines


def run_loop(env, name, presets, ic, ref_delay, stop):
    ngspice(env, name, loop_deck(env, name, presets, ic, ref_delay, stop))
    data = measure.read_wrdata(env["dir"] / f"{name}.dat")
    names = {
        "time": "time", "v(REF)": "v(ref)", "v(FB)": "v(xtop.fb)", "v(lock_a)": "v(lock_a)",
        "i(Vdd)": "i(vdd)",
        **{f"v(code{bit}_a)": f"v(code{bit}_a)" for bit in range(4)},
    }
    missing = [column for column in names.values() if column not in data]
    if missing:
        raise BenchError(f"{name}.dat lacks {', '.join(missing)}")
    return {key: data[column] for key, column in names.items()}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    started = time.time()
    env = environment()
    target = FCW * F_REF
    period = 1 / target

    band = pick_band(band_sweep(env, dco_state(env, MIDDLE_BAND, MIDDLE_FINE)), target)
    ic = loop_state(env, band, MIDDLE_FINE)
    fine_codes = [256, 512, 768]
    frequencies, delays = fine_run(env, ic, band, fine_codes)
    gain_hz = measure.fitted_gain(fine_codes, frequencies)
    fine = preset_fine(fine_codes, frequencies, target)
    dtc_step = (delays[1] - delays[0]) / FSEL_STEP
    if dtc_step <= 0:
        raise BenchError(f"the DTC fine step is not positive ({dtc_step:.3e} s)")
    gain_code = round(4 * (period / 8) / dtc_step)
    kp, ki = kp_ki_codes(period, TDC_STEP, gain_hz, 1 / F_REF)
    presets = {
        "fcw": (FCW_INTEGER << 20) | FCW_FRACTION,
        "band": band, "fine": fine, "gain": gain_code, "kp": kp, "ki": ki,
    }

    probe = run_loop(env, "probe", presets, ic, 0.0, RELEASE + PROBE_CYCLES / F_REF)
    level = env["vdd"] / 2
    ref_delay = reference_delay(
        measure.crossings(probe["time"], probe["v(FB)"], level),
        measure.crossings(probe["time"], probe["v(REF)"], level),
        RELEASE, 1 / F_REF, START_ERROR,
    )

    stop = RELEASE + LOOP_CYCLES / F_REF
    data = run_loop(env, "loop", presets, ic, ref_delay, stop)
    verdict = lock_verdict(data, env["vdd"] / 2, RELEASE, TDC_STEP, WINDOW, BOUND_STEPS, F_REF)
    np.savetxt(
        env["dir"] / "lock_transient.csv",
        np.column_stack([verdict["edge_times"], verdict["errors"]]),
        delimiter=",", header="time_s,phase_error_s", comments="",
    )

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "locked": verdict["locked"],
        "settle_us": verdict["settle"] * 1e6,
        "initial_phase_error_ps": verdict["start_error"] * 1e12,
        "final_phase_error_ps": verdict["final_error"] * 1e12,
        "peak_code_last100": verdict["peak_code"],
        "lock_rise_us": verdict["lock_rise"] * 1e6,
        "preset_band": band,
        "preset_fine": fine,
        "k_khz": gain_hz / 1e3,
        "dtc_step_ps": dtc_step * 1e12,
        "fine_gain_lsb": gain_code / 4,
        "kp_code": kp,
        "ki_code": ki,
        "power_730_mw": verdict["supply_current"] * env["vdd"] * 1e3,
        "cpu_s": usage.ru_utime + usage.ru_stime,
        "wall_s": time.time() - started,
    }
    for key, value in figures.items():
        if np.isfinite(value):
            print(f"{key} = {value:.6g}")
        else:
            print(f"loop bench: no value for {key}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ChannelError, measure.MeasureError, ValueError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
