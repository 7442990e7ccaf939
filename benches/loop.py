#!/usr/bin/env python3
# ============================================================================
# loop.py  Loop bench: block pass, model settle, transistor phase step
# ============================================================================

import json
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import params as model_params  # noqa: E402
from ustix import blocks, measure  # noqa: E402
from ustix.blocks import BenchError, F_REF, bus  # noqa: E402
from ustix.loop import (  # noqa: E402
    ChannelError,
    fitted_loop,
    kp_ki_codes,
    reference_edges,
    step_error_pct,
    step_residue,
    step_verdict,
)

# ----------------------------------------------------------------------------
# Channel and runs
# ----------------------------------------------------------------------------

FCW_INTEGER    = 7
# 0.3 alone leaves the residue ten values and FSEL five codes, so the
# fraction is moved off it by a few LSB of the modulator's twelve top bits
FCW_FRACTION   = round(0.3 * 2**20) + 3 * 2**8
FCW            = FCW_INTEGER + FCW_FRACTION / 2**20
START_ERROR    = 200e-12          # model settle: feedback late by this at closure
MODEL_CYCLES   = 400              # lock detector's 128 cycles, then a hold
HOLD_CYCLES    = 150              # LOCK must stay high over the last of these
MODEL_SEED     = 1
STEP_STEPS     = 6                # reference phase step, TDC steps
STEP_EDGE      = 3                # steady edges before the step
FOLLOW_CYCLES  = 16               # steady edges after the step
Q_LEAD         = 0.3e-9           # Q read this long before the next FB edge
CODE_READ      = 5e-9             # FINE, CSEL, FSEL and M read after each FB edge
LEAST_MODULI   = 4                # moduli read whole over the top-level run and the run in lock
TWIN_LEAD      = 4                # model twin's edges before the transistor run's first


# ----------------------------------------------------------------------------
# Presets
# ----------------------------------------------------------------------------

def presets_from(result):
    gain_hz = result["top"]["same_cycle_hz"] + result["top"]["next_cycle_hz"]
    presets = blocks.preset_registers(result, FCW * F_REF, result["fine"], gain_hz)
    if presets["fcw"] != (FCW_INTEGER << 20) | FCW_FRACTION:
        raise BenchError("the pass ran at another word than the bench")
    presets["fine_pass"] = result["registers"]["fine"]
    return presets


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def model_scenario(presets, cycles, start_error, step=None):
    scenario = {
        "fcw": FCW,
        "start": "closure",
        "presets": {key: presets[key] for key in ("band", "fine", "gain", "kp", "ki", "tdc")},
        "start_error_ps": start_error * 1e12,
        "cycles": cycles,
        "noise": False,
        "dither": False,
        "lms": False,
    }
    if step is not None:
        scenario["reference_step"] = {"cycle": step[0], "ps": step[1] * 1e12}
    return scenario


def model_run(env, name, params, scenario):
    """One model run, cut to the edges from the first one after loop closure.

    The model's row k holds FINE as it stood at FB edge k, before the logic
    wrote the code that follows that edge, so FINE is moved one row back to
    match the transistor run's FINE read after each edge.
    """
    from model import run as model_runner

    folder = env["dir"] / name
    folder.mkdir(exist_ok=True)
    run = model_runner.simulate(params, scenario, MODEL_SEED, folder)
    if run["summary"]["failures"] != 0:
        raise BenchError(f"the model run {name} failed {int(run['summary']['failures'])} of its own checks")
    # the reference runs from reset and is placed again at closure, from
    # the anchor on
    errors = np.asarray(run["error"], dtype=float)
    paired = np.nonzero(np.asarray(run["ref"]) >= run["summary"]["anchor_ns"] * 1e-9 - 1e-12)[0]
    if paired.size < 8:
        raise BenchError(f"the model run {name} has too few edges after the reference's anchor")
    first = int(paired[0])
    return {
        "errors": errors[first:-1],
        "codes": np.asarray(run["code"], dtype=float)[first:-1],
        "fine": np.asarray(run["fine"], dtype=float)[first + 1:],
        "lock": np.asarray(run["lock"], dtype=float)[first:-1],
        "summary": run["summary"],
    }


def model_settle(env, params, presets, tdc_step):
    run = model_run(env, "model_settle", params, model_scenario(presets, MODEL_CYCLES, START_ERROR))
    lock = run["lock"] > 0.5
    errors = run["errors"]
    rises = np.nonzero(lock[1:] & ~lock[:-1])[0]
    held = bool(lock[-HOLD_CYCLES:].all()) and run["summary"]["lock_drops"] == 0
    outside = np.nonzero(np.abs(errors) > 3 * tdc_step)[0]
    settle = 0 if outside.size == 0 else int(outside[-1]) + 1
    return {
        "locked": int(held and rises.size >= 1 and settle < errors.size - HOLD_CYCLES),
        "lock_cycle": int(rises[0] + 1) if rises.size else math.nan,
        "settle_cycle": settle,
        "errors": errors,
    }


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

CODE_NETS = {name: [f"v({net}_d)" for net in bus(name)] for name in ("fine", "m", "csel", "fsel")}
Q_NETS = [f"v(q{bit}_d)" for bit in range(14)]
SAVED = (["v(ref)", "v(xtop.fb)", "v(xtop.div)", "v(xtop.p0)", "v(outp)", "v(lock_a)", "i(vdd)"]
         + [net for nets in CODE_NETS.values() for net in nets] + Q_NETS)


def loop_deck(env, name, presets, ic, reference, stop):
    period = 1 / (FCW * F_REF)
    lines = [f"* {name}: closed loop at FCW {FCW:.6f}"] + blocks.loop_top(env, reference, reset="resetb_a")
    lines += blocks.logic_lines(presets)
    lines += ic + [".save " + " ".join(SAVED)]
    lines += blocks.transient(stop, period / blocks.STEPS_PER_DCO, options=blocks.TOP_OPTIONS)
    lines += blocks.control(["run", f"wrdata {name}.dat " + " ".join(SAVED)], xspice=True)
    return lines


def run_loop(env, name, presets, ic, reference, stop):
    blocks.ngspice(env, name, loop_deck(env, name, presets, ic, reference, stop))
    return blocks.written(env, name, [column.lower() for column in SAVED])


def bus_value(data, nets, instants, level):
    value = np.zeros(len(instants), dtype=int)
    for net in nets:
        value = 2 * value + (np.interp(instants, data["time"], data[net.lower()]) > level)
    return value


# The whole settle still places its reference from a probe run of its own
RELEASE        = blocks.RELEASE
PROBE_CYCLES   = 8                # reference cycles after release in a probe run


def placed_reference(probe, level, start_error, step, stop, shift=0.0):
    """Reference edges after a probe run, and its first steady FB edge.

    shift moves the probe's FB edges to where the run that follows will
    have them.
    """
    return reference_edges(
        measure.crossings(probe["time"], probe["v(xtop.fb)"], level) + shift,
        measure.crossings(probe["time"], probe["v(ref)"], level),
        RELEASE, 1 / F_REF, start_error, 0.5 * blocks.REF_EDGE, stop, step, STEP_EDGE)


def transistor_response(data, level, first_edge, step_edge):
    time_axis = data["time"]
    reference = measure.crossings(time_axis, data["v(ref)"], level)
    feedback = measure.crossings(time_axis, data["v(xtop.fb)"], level)
    feedback = feedback[(feedback >= first_edge - 1e-9) & (feedback + 1 / F_REF < time_axis[-1])]
    errors = measure.phase_error(reference, feedback)
    feedback = feedback[:errors.size]
    codes = {name: bus_value(data, nets, feedback + CODE_READ, level) for name, nets in CODE_NETS.items()}
    counts = np.zeros(feedback.size, dtype=int)
    for net in Q_NETS:
        counts += np.interp(feedback + 1 / F_REF - Q_LEAD, time_axis, data[net]) > level
    step_index = int(np.argmin(np.abs(feedback - step_edge)))
    return {"feedback": feedback, "errors": errors, "counts": counts, "step_index": step_index, **codes}


def divider_check(data, level, start, stop):
    p0 = measure.crossings(data["time"], data["v(xtop.p0)"], level)
    div = measure.crossings(data["time"], data["v(xtop.div)"], level)
    div = div[(div > start) & (div < stop)]
    counts, _ = measure.divider_cycles(p0, div)
    moduli = bus_value(data, CODE_NETS["m"], div[:-1] - 0.2e-9, level)
    return int(np.sum(counts != moduli)), counts.size


def moduli_read(data, level, start, stop):
    div = measure.crossings(data["time"], data["v(xtop.div)"], level)
    div = div[(div > start) & (div < stop)]
    return set(int(value) for value in bus_value(data, CODE_NETS["m"], div[:-1] - 0.2e-9, level))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def cpu_seconds():
    """CPU of the bench and of every ngspice and model run that it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def timed(times, name, work, *arguments):
    wall, cpu = time.time(), cpu_seconds()
    result = work(*arguments)
    before = times.get(name, (0.0, 0.0))
    times[name] = (before[0] + time.time() - wall, before[1] + cpu_seconds() - cpu)
    return result


def block_pass(env, target):
    result = blocks.run_pass(env, target)
    model_params.save(result["params"], env["dir"] / "params.json")
    result["presets"] = presets_from(result)
    (env["dir"] / "presets.json").write_text(json.dumps(result["presets"], indent=1))
    top = result["top"]
    summary = {
        "band": result["band"], "centre": result["centre"], "fine": result["fine"],
        "static_gain_hz": result["static_gain"], "table_gain_hz": result["table_gain"],
        "same_cycle_hz": top["same_cycle_hz"], "next_cycle_hz": top["next_cycle_hz"],
        "preset_hz": top["preset_hz"], "clock_to_output_s": top["clock_to_output"],
        "divider_errors": top["count_errors"], "moduli": top["moduli"],
        "tdc_step_s": result["tdc"]["step"], "dtc_step_s": result["dtc"]["step"],
    }
    (env["dir"] / "pass.json").write_text(json.dumps(summary, indent=1, default=float))
    return result


def transistor_step(env, result):
    """The run in lock with the reference phase step.

    It starts at the FINE that the DCO's rate at the preset asked for in
    the pass's top-level run, whose FB edges it follows up to the first
    steady one, apart from the frequency change since the preset register
    was written, which the reference placement takes in.
    """
    level = env["vdd"] / 2
    presets = result["presets"]
    top = result["top"]
    ic = result["ic"]
    fine = presets["fine"]
    step = STEP_STEPS * result["tdc"]["step"]
    shift = -(top["first_edge"] - top["preset_time"]) * (fine - presets["fine_pass"]) * presets["gain_hz"] / (
        FCW * F_REF)
    stop = top["first_edge"] + (STEP_EDGE + FOLLOW_CYCLES + 2) / F_REF
    reference, first_edge = reference_edges(top["feedback"] + shift, top["reference"], RELEASE, 1 / F_REF,
                                            0.0, 0.5 * blocks.REF_EDGE, stop, step, STEP_EDGE)
    stop = first_edge + (STEP_EDGE + FOLLOW_CYCLES + 1) / F_REF
    data = run_loop(env, "step", presets, ic, reference[reference < stop + 1 / F_REF], stop)
    response = transistor_response(data, level, first_edge, first_edge + STEP_EDGE / F_REF)
    response["step"] = step
    response["first_edge"] = first_edge
    wrong, cycles = divider_check(data, level, first_edge, response["feedback"][-1])
    moduli = moduli_read(data, level, first_edge, response["feedback"][-1]) | set(top["moduli"])
    if len(moduli) < LEAST_MODULI:
        raise BenchError(f"the top-level run and the run in lock read only the moduli {sorted(moduli)}")
    response["divider"] = (wrong, cycles)
    response["moduli"] = sorted(moduli)

    span = (response["feedback"][0], response["feedback"][-1])
    output = measure.crossings(data["time"], data["v(outp)"], level)
    if np.sum((output >= span[0]) & (output <= span[1])) < 3:
        raise BenchError("too few output edges in the judged run")
    cycles = measure.cycle_phase(output, np.array(span))
    response["frequency"] = (cycles[1] - cycles[0]) / (span[1] - span[0])
    # the reference step lies inside the span, so the word is held to the
    # reference's own mean rate over it, from its edges at the pins
    pins = response["feedback"] - response["errors"]
    response["reference_frequency"] = (pins.size - 1) / (pins[-1] - pins[0])
    supply = data["time"] >= span[0]
    response["supply_current"] = -np.trapezoid(data["i(vdd)"][supply], data["time"][supply]) / (
        data["time"][supply][-1] - span[0])
    np.savetxt(env["dir"] / "lock_transient.csv",
               np.column_stack([response["feedback"] - first_edge, response["errors"]]),
               delimiter=",", header="time_s,phase_error_s", comments="")
    return response


def anchored(params, band, fine, target):
    """Parameters whose loop band is scaled so that the lock code gives the target.

    The band's table comes from the DCO on its own, and the top level in
    closed loop ran about 0.3% slower at the same code, so the model would
    otherwise start away from lock. Returns the parameters and the scale.
    """
    table = params["dco"]["bands"][str(band)]
    frequency = float(np.interp(fine, table["fine"], table["mhz"])) * 1e6
    scale = target / frequency
    params = model_params.copied(params)
    params["dco"]["bands"][str(band)]["mhz"] = [round(value * scale, 5) for value in table["mhz"]]
    return model_params.validate(params), scale


def model_runs(env, result, response):
    presets = result["presets"]
    params, result["table_scale"] = anchored(result["params"], presets["band"], presets["fine"], FCW * F_REF)
    model_params.save(params, env["dir"] / "params_model.json")
    settle = model_settle(env, params, presets, result["tdc"]["step"])
    np.savetxt(env["dir"] / "model_settle.csv",
               np.column_stack([np.arange(settle["errors"].size) / F_REF, settle["errors"]]),
               delimiter=",", header="time_s,phase_error_s", comments="")
    # the twin closes with the codes of its free-running start still in the
    # logic's pipeline, so it runs a few edges before the transistor run's
    # first judged edge and drops them
    errors = response["errors"]
    twin = model_run(env, "model_step", params,
                     model_scenario(presets, errors.size + 4 + TWIN_LEAD, errors[0],
                                    (response["step_index"] + TWIN_LEAD, response["step"])))
    twin = {key: value[TWIN_LEAD:] if isinstance(value, np.ndarray) else value for key, value in twin.items()}
    return settle, twin


def figures_of(env, result, response, settle, twin, times):
    presets = result["presets"]
    tdc_step = result["tdc"]["step"]
    errors = response["errors"]
    index = response["step_index"]
    wrong_counts, cycles = response["divider"]
    first_move = response["fine"][index + 1] - response["fine"][index]
    right_sign = bool(first_move != 0 and np.sign(first_move) == np.sign(errors[index] - errors[index - 1]))

    # the first edge's FINE was written before the loop saw the run's own
    # reference, so the fits start one edge later
    kp, ki = presets["kp"] / 16, presets["ki"] / 256
    transistor_fit = fitted_loop(errors[1:], response["counts"][1:], response["fine"][1:], kp, ki,
                                 steps=[index - 1])
    residue = step_residue(errors[1:], response["counts"][1:], response["fine"][1:], kp, ki, index - 1,
                           fit=transistor_fit)
    # CSEL and FSEL read after an edge set the DTC for the next DIV edge
    csel, fsel = response["csel"][:-1], response["fsel"][:-1]
    verdict = step_verdict(residue["residue"], tdc_step, csel, fsel, result["dtc"]["step"],
                           response["frequency"], FCW * response["reference_frequency"])
    np.savetxt(env["dir"] / "lock_residue.csv",
               np.column_stack([response["feedback"][1:] - response["first_edge"], errors[1:],
                                residue["response"], csel, fsel]),
               delimiter=",", header="time_s,phase_error_s,linear_response_s,csel,fsel", comments="")
    length = min(errors.size, twin["errors"].size)
    model_fit = fitted_loop(twin["errors"][1:length], twin["codes"][1:length], twin["fine"][1:length], kp, ki,
                            steps=[index - 1])
    agreement = step_error_pct(transistor_fit, model_fit)

    locked = settle["locked"] == 1 and wrong_counts == 0 and right_sign and verdict["passed"]
    return {
        "locked": int(locked),
        "model_locked": settle["locked"],
        "model_lock_us": settle["lock_cycle"] / F_REF * 1e6,
        "model_settle_us": settle["settle_cycle"] / F_REF * 1e6,
        "divider_errors": wrong_counts,
        "divider_cycles": cycles,
        "pass_divider_errors": result["top"]["count_errors"],
        "pass_divider_cycles": result["top"]["counted_cycles"],
        "clock_to_output_ps": result["top"]["clock_to_output"] * 1e12,
        "first_correction_right": int(right_sign),
        "residue_rms_ps": verdict["rms"] * 1e12,
        "residue_peak_ps": verdict["peak"] * 1e12,
        "residue_rms_steps": verdict["rms"] / tdc_step,
        "residue_peak_steps": verdict["peak"] / tdc_step,
        "fine_gain_error_pct": verdict["fine_gain_error"] * 100,
        "fsel_codes": verdict["fsel_codes"],
        "csel_codes": len(set(int(code) for code in csel)),
        "phase_rms_ps": float(np.sqrt(np.mean(errors[index:] ** 2))) * 1e12,
        "fitted_step_ps": residue["step"] * 1e12,
        "frequency_error_ppm": verdict["frequency_error"] * 1e6,
        "codes_move": int(verdict["checks"]["codes_move"]),
        "step_error_pct": agreement,
        "loop_gain_transistor": transistor_fit["proportional"] / 0.17,
        "loop_gain_model": model_fit["proportional"] / 0.17,
        "bandwidth_transistor_mhz": transistor_fit["bandwidth"] / 1e6,
        "bandwidth_model_mhz": model_fit["bandwidth"] / 1e6,
        "same_cycle_share_transistor": transistor_fit["same_cycle_share"],
        "same_cycle_share_model": model_fit["same_cycle_share"],
        "tdc_step_ps": tdc_step * 1e12,
        "tdc_step_fitted_ps": transistor_fit["tdc_step"] * 1e12,
        "model_table_offset_pct": (result["table_scale"] - 1) * 100,
        "k_static_khz": result["static_gain"] / 1e3,
        "k_local_khz": presets["gain_hz"] / 1e3,
        "k_table_khz": result["table_gain"] / 1e3,
        "realised_gain": result["realised_gain"],
        "dtc_step_ps": result["dtc"]["step"] * 1e12,
        "preset_band": result["band"],
        "preset_fine": presets["fine"],
        "preset_fine_pass": presets["fine_pass"],
        "fine_gain_lsb": presets["gain"] / 4,
        "kp_code": presets["kp"],
        "ki_code": presets["ki"],
        "band_fine512_mhz": result["tables"][result["band"]][blocks.MIDDLE_FINE] / 1e6,
        "power_730_mw": response["supply_current"] * env["vdd"] * 1e3,
        "pass_cpu_s": times["pass"][1],
        "pass_wall_s": times["pass"][0],
        "transistor_cpu_s": times["transistor"][1],
        "transistor_wall_s": times["transistor"][0],
        "model_cpu_s": times["model"][1],
        "model_wall_s": times["model"][0],
    }


def main():
    started = time.time()
    env = blocks.environment()
    times = {}
    result = timed(times, "pass", block_pass, env, FCW * F_REF)
    response = timed(times, "transistor", transistor_step, env, result)
    settle, twin = timed(times, "model", model_runs, env, result, response)
    figures = figures_of(env, result, response, settle, twin, times)
    figures["cpu_s"] = cpu_seconds()
    (env["dir"] / "run_cpu.json").write_text(json.dumps(blocks.RUN_CPU, indent=1))
    figures["wall_s"] = time.time() - started
    for key, value in figures.items():
        if np.isfinite(value):
            print(f"{key} = {value:.6g}")
        else:
            print(f"loop bench: no value for {key}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ChannelError, measure.MeasureError, model_params.ParamsError,
            ValueError, FileNotFoundError, ImportError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
