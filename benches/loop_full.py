#!/usr/bin/env python3
# ============================================================================
# loop_full.py  Whole transistor settle from a 200 ps error
# ============================================================================

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop as bench  # noqa: E402
from model import params as model_params  # noqa: E402
from ustix import blocks, measure  # noqa: E402
from ustix.blocks import BenchError, F_REF  # noqa: E402
from ustix.loop import ChannelError, phase_verdict  # noqa: E402

START_ERROR  = 200e-12
LOOP_CYCLES  = 180                # steady edges after the first, past the 128-edge lock detector
WINDOW       = 100                # last edges judged
BOUND_STEPS  = 3                  # settling bound, TDC steps


def settle(env, result):
    level = env["vdd"] / 2
    presets = result["presets"]
    ic = result["ic"]
    probe = bench.run_loop(env, "probe", presets, ic, [], bench.RELEASE + bench.PROBE_CYCLES / F_REF)
    stop = probe["time"][-1] + (LOOP_CYCLES + 2) / F_REF
    reference, first_edge = bench.placed_reference(probe, level, START_ERROR, 0.0, stop)
    stop = first_edge + (LOOP_CYCLES + 1) / F_REF
    data = bench.run_loop(env, "loop", presets, ic, reference[reference < stop + 1 / F_REF], stop)
    response = bench.transistor_response(data, level, first_edge, first_edge)
    errors = response["errors"]
    if errors.size < WINDOW + 8:
        raise BenchError(f"only {errors.size} steady edges in the whole settle")

    tdc_step = result["tdc"]["step"]
    outside = np.nonzero(np.abs(errors) > BOUND_STEPS * tdc_step)[0]
    settle_index = 0 if outside.size == 0 else int(outside[-1]) + 1
    time_axis = data["time"]
    rises = measure.crossings(time_axis, data["v(lock_a)"], level, "rise")
    falls = measure.crossings(time_axis, data["v(lock_a)"], level, "fall")
    held = rises.size > 0 and not np.any(falls > rises[0]) and data["v(lock_a)"][-1] > level

    window = slice(errors.size - WINDOW, errors.size)
    span = (response["feedback"][window.start], response["feedback"][-1])
    output = measure.crossings(time_axis, data["v(outp)"], level)
    inside = output[(output >= span[0]) & (output <= span[1])]
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    verdict = phase_verdict(errors[window], tdc_step, response["csel"][window], response["fsel"][window],
                            frequency, bench.FCW * F_REF)
    wrong_counts, cycles = bench.divider_check(data, level, first_edge, response["feedback"][-1])
    supply = time_axis >= span[0]
    current = -np.trapezoid(data["i(vdd)"][supply], time_axis[supply]) / (time_axis[supply][-1] - span[0])
    np.savetxt(env["dir"] / "lock_transient.csv",
               np.column_stack([response["feedback"] - first_edge, errors]),
               delimiter=",", header="time_s,phase_error_s", comments="")
    return {
        "locked": int(held and verdict["passed"] and wrong_counts == 0 and settle_index < errors.size - WINDOW),
        "lock_flag_held": int(held),
        "lock_rise_us": (rises[0] - first_edge) * 1e6 if rises.size else float("nan"),
        "start_error_ps": errors[0] * 1e12,
        "settle_us": settle_index / F_REF * 1e6,
        "final_error_ps": float(np.mean(errors[window])) * 1e12,
        "phase_rms_ps": verdict["rms"] * 1e12,
        "phase_peak_ps": verdict["peak"] * 1e12,
        "frequency_error_ppm": verdict["frequency_error"] * 1e6,
        "codes_move": int(verdict["checks"]["codes_move"]),
        "divider_errors": wrong_counts,
        "divider_cycles": cycles,
        "power_730_mw": current * env["vdd"] * 1e3,
    }


def main():
    started = time.time()
    env = blocks.environment()
    result = bench.block_pass(env, bench.FCW * F_REF)
    figures = settle(env, result)
    presets = result["presets"]
    figures.update({
        "tdc_step_ps": result["tdc"]["step"] * 1e12,
        "realised_gain": result["realised_gain"],
        "k_static_khz": result["static_gain"] / 1e3,
        "k_local_khz": presets["gain_hz"] / 1e3,
        "preset_band": result["band"],
        "preset_fine": presets["fine"],
        "kp_code": presets["kp"],
        "ki_code": presets["ki"],
        "cpu_s": bench.cpu_seconds(),
        "wall_s": time.time() - started,
    })
    for key, value in figures.items():
        if np.isfinite(value):
            print(f"{key} = {value:.6g}")
        else:
            print(f"loop_full bench: no value for {key}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ChannelError, measure.MeasureError, model_params.ParamsError,
            ValueError, FileNotFoundError) as error:
        print(f"loop_full bench failed: {error}", file=sys.stderr)
        sys.exit(1)
