#!/usr/bin/env python3
# ============================================================================
# mmd_post.py  Divider bench figures from the run's waveforms
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ustix import post  # noqa: E402
from ustix.measure import MeasureError, crossings, read_wrdata  # noqa: E402

SETTINGS       = ("low", "high")
STARTUP_EDGES  = 2      # cycles that start at the first two DIV edges are not judged
LOGIC_MARGIN   = 0.2    # codes and SYNC must lie within 20% of VDD of a rail at a DIV edge
BITS           = ("v(m3)", "v(m2)", "v(m1)", "v(m0)")


# ----------------------------------------------------------------------------
# Levels and edges
# ----------------------------------------------------------------------------

def supply(table):
    vdd = float(np.median(table["v(vmmd)"]))
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"supply of {vdd:.3f} V is not a 1.8 V rail")
    return vdd


def logic_level(time, values, at, vdd):
    """Logic value of a code line at the given times, refused near mid-rail."""
    level = np.interp(at, time, values) / vdd
    if np.any((level > LOGIC_MARGIN) & (level < 1.0 - LOGIC_MARGIN)):
        raise MeasureError("a code line is between levels at a DIV edge")
    return (level >= 0.5).astype(int)


def moduli_at(table, at, vdd):
    time = table["time"]
    value = np.zeros(len(at), dtype=int)
    for bit in BITS:
        value = 2 * value + logic_level(time, table[bit], at, vdd)
    return value


def launching_edges(clock_rises, times):
    """Index of the last CK rising edge before each time, -1 where there is none."""
    return np.searchsorted(clock_rises, times, side="left") - 1


# ----------------------------------------------------------------------------
# One clock setting
# ----------------------------------------------------------------------------

def analyse(table):
    """Cycle lengths against the latched modulus, DIV high time, delay and SYNC restart."""
    for name in ("time", "v(p0)", "v(div)", "v(sync)", "v(vmmd)", "i(vmmd)") + BITS:
        if name not in table:
            raise MeasureError(f"column {name} is missing")
    vdd = supply(table)
    time = table["time"]
    clock = crossings(time, table["v(p0)"], vdd / 2, "rise")
    if clock.size < 20:
        raise MeasureError(f"only {clock.size} CK edges")
    period = float(np.median(np.diff(clock)))

    rises = crossings(time, table["v(div)"], vdd / 2, "rise")
    falls = crossings(time, table["v(div)"], vdd / 2, "fall")
    rises = rises[rises > clock[0]]
    if rises.size < STARTUP_EDGES + 3:
        raise MeasureError(f"DIV rises only {rises.size} times")
    launch = launching_edges(clock, rises)
    moduli = moduli_at(table, rises, vdd)
    sync = logic_level(time, table["v(sync)"], rises, vdd)
    sync_falls = crossings(time, table["v(sync)"], vdd / 2, "fall")

    result = {"errors": 0, "startup_errors": 0, "checked": 0, "sync_errors": 0,
              "resume": [], "pairs": set(), "moduli": set(), "charge": 0.0, "span": 0.0,
              "delay": float(np.max((rises - clock[launch])[STARTUP_EDGES:])), "period": period}

    # cycle lengths
    judged = []
    for edge in range(rises.size - 1):
        length = launch[edge + 1] - launch[edge]
        if sync[edge]:
            released = sync_falls[(sync_falls > rises[edge]) & (sync_falls < rises[edge + 1])]
            if released.size == 0:
                result["sync_errors"] += 1
                continue
            after = clock[(clock > released[-1]) & (clock <= clock[launch[edge + 1]])]
            result["resume"].append(after.size)
            continue
        if edge < STARTUP_EDGES:
            result["startup_errors"] += int(length != moduli[edge])
            continue
        result["checked"] += 1
        result["errors"] += int(length != moduli[edge])
        inside = (time >= rises[edge]) & (time <= rises[edge + 1])
        result["charge"] += np.trapezoid(-table["i(vmmd)"][inside], time[inside])
        result["span"] += rises[edge + 1] - rises[edge]
        result["moduli"].add(int(moduli[edge]))
        judged.append(edge)
    for first, second in zip(judged[:-1], judged[1:]):
        if second == first + 1:
            result["pairs"].add((int(moduli[first]), int(moduli[second])))

    # DIV high time, in CK cycles, for every edge past start-up
    highs = []
    for edge in range(STARTUP_EDGES, rises.size):
        later = falls[falls > rises[edge]]
        if later.size == 0:
            break
        highs.append(launching_edges(clock, later[:1])[0] - launch[edge])
    if not highs:
        raise MeasureError("DIV never falls after start-up")
    result["high_min"] = int(min(highs))
    return result


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(folder):
    folder = Path(folder)
    runs = {setting: analyse(read_wrdata(folder / f"mmd_{setting}.dat")) for setting in SETTINGS}
    resumes = [count for run in runs.values() for count in run["resume"]]
    if not resumes:
        raise MeasureError("no SYNC restart was seen")
    for run in runs.values():
        if run["span"] <= 0:
            raise MeasureError("no divider cycle was judged")
        run["current"] = run["charge"] / run["span"]
    low, high = runs["low"], runs["high"]

    # supply current at 730 MHz, linear in the clock rate between the two settings
    slope = (high["current"] - low["current"]) / (1 / high["period"] - 1 / low["period"])
    current_730 = low["current"] + slope * (730e6 - 1 / low["period"])

    return {
        "count_errors":        sum(run["errors"] for run in runs.values()),
        "cycles_checked":      sum(run["checked"] for run in runs.values()),
        "moduli_checked":      min(len(run["moduli"]) for run in runs.values()),
        "transitions_checked": max(len(run["pairs"]) for run in runs.values()),
        "startup_errors":      sum(run["startup_errors"] for run in runs.values()),
        "div_high_min_cycles": min(run["high_min"] for run in runs.values()),
        "clk_to_div_ps":       1e12 * max(run["delay"] for run in runs.values()),
        "clk_to_div_frac":     max(run["delay"] / run["period"] for run in runs.values()),
        "sync_errors":         sum(run["sync_errors"] for run in runs.values()),
        "sync_resume_cycles":  max(resumes),
        "sync_resume_spread":  max(resumes) - min(resumes),
        "f_ck_low_mhz":        1e-6 / low["period"],
        "f_ck_high_mhz":       1e-6 / high["period"],
        "supply_ua_low":       1e6 * low["current"],
        "supply_ua_high":      1e6 * high["current"],
        "supply_ua_730":       1e6 * current_730,
    }


def main():
    return post.run("mmd_post", figures)

if __name__ == "__main__":
    sys.exit(main())
