#!/usr/bin/env python3
# ============================================================================
# bias_post.py  Figures of the bias bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ustix import post  # noqa: E402
from ustix.measure import MeasureError, crossings, read_wrdata  # noqa: E402

SETTLE_WINDOW = 0.5e-6
SETTLE_TOLERANCE = 0.01
DEAD_CURRENT = 1e-6
LOAD_LOW, LOAD_HIGH = 0.5, 0.9
OUTPUTS = ("ibias", "idac")


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name} is missing")
    return table[name]


# ----------------------------------------------------------------------------
# Supply ramps
# ----------------------------------------------------------------------------

def settled_start(table, supply_name, current_names):
    """Final currents, the time both reach 90% of them, and the ramp's end."""
    time = column(table, "time")
    supply = column(table, supply_name)
    if time[-1] - time[0] <= 2 * SETTLE_WINDOW:
        raise MeasureError("transient is too short to settle")
    top = supply[-1]
    if top <= 0:
        raise MeasureError(f"{supply_name} never rises")
    ramp_end = time[np.argmax(supply >= 0.999 * top)]
    window = time >= time[-1] - SETTLE_WINDOW
    if ramp_end >= time[-1] - SETTLE_WINDOW:
        raise MeasureError(f"{supply_name} ramp ends inside the settling window")

    finals = []
    reached = []
    for name in current_names:
        current = column(table, name)
        final = current[window].mean()
        if final < DEAD_CURRENT:
            raise MeasureError(f"{name} is {final * 1e6:.3g} uA, the bias did not start")
        if np.ptp(current[window]) > SETTLE_TOLERANCE * final:
            raise MeasureError(f"{name} has not settled by the end of the run")
        rises = crossings(time, current, 0.9 * final, "rise")
        if rises.size == 0:
            raise MeasureError(f"{name} never reaches 90% of its final value")
        finals.append(final)
        reached.append(rises[-1])
    return finals, max(reached), ramp_end, window


def startup_figures(table):
    names = [f"i(v{name})" for name in OUTPUTS]
    finals, reached, ramp_end, window = settled_start(table, "v(vdd)", names)
    figures = {f"{name}_ua": final * 1e6 for name, final in zip(OUTPUTS, finals)}

    # Both outputs can settle while the supply is still rising, so the time
    # after the ramp is floored at zero and the time from its start is given too.
    figures["startup_ns"] = max(0.0, reached - ramp_end) * 1e9
    figures["ramp_to_90pct_ns"] = (reached - column(table, "time")[0]) * 1e9
    power = column(table, "v(vdd)") * -column(table, "i(vdd)")
    figures["supply_uw"] = power[window].mean() * 1e6
    return figures


def quick_figures(table):
    names = ["i(vquick_bias)", "i(vquick_dac)"]
    _, reached, ramp_end, _ = settled_start(table, "v(vdd_quick)", names)
    return {"quick_startup_ns": max(0.0, reached - ramp_end) * 1e9}


# ----------------------------------------------------------------------------
# Quasi-static ramp
# ----------------------------------------------------------------------------

def ramp_figures(table, top):
    supply = column(table, "v-sweep")
    if supply[0] > 0.01 or supply[-1] < 0.99 * top:
        raise MeasureError("quasi-static ramp does not span 0 to the supply")
    figures = {}
    starts = []
    for name in OUTPUTS:
        current = column(table, f"i(v{name})")
        final = current[-1]
        if final < DEAD_CURRENT:
            raise MeasureError(f"{name} rests at zero current on the quasi-static ramp")
        starts.append(crossings(supply, current, 0.5 * final, "rise")[:1])
        figures[f"ramp_{name}_ua"] = final * 1e6
    if any(start.size == 0 for start in starts):
        raise MeasureError("an output never reaches half its final value")
    figures["start_vdd_v"] = max(start[0] for start in starts)
    return figures


# ----------------------------------------------------------------------------
# Output compliance
# ----------------------------------------------------------------------------

def load_figures(table):
    voltage = column(table, "v-sweep")
    if voltage[0] > LOAD_LOW + 1e-6 or voltage[-1] < LOAD_HIGH - 1e-6:
        raise MeasureError("output sweep does not span 0.5 to 0.9 V")
    spans = []
    for name in ("out_bias", "out_dac"):
        current = column(table, f"i(v{name})")
        if current.mean() < DEAD_CURRENT:
            raise MeasureError(f"{name} carries no current")
        spans.append(np.ptp(current) / current.mean() * 100)
    return {"load_span_pct": max(spans)}


def bias_figures(folder):
    tran = read_wrdata(folder / "bias_tran.dat")
    figures = startup_figures(tran)
    top = column(tran, "v(vdd)")[-1]
    figures.update(quick_figures(read_wrdata(folder / "bias_quick.dat")))
    figures.update(ramp_figures(read_wrdata(folder / "bias_ramp.dat"), top))
    figures.update(load_figures(read_wrdata(folder / "bias_load.dat")))
    return figures


def main():
    return post.run("bias_post", bias_figures)


if __name__ == "__main__":
    sys.exit(main())
