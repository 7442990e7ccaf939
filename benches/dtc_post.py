# ============================================================================
# dtc_post.py  DTC coarse steps, fine range, INL and supply current
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import dtc_schedule as schedule  # noqa: E402
from ustix import post  # noqa: E402
from ustix.measure import MeasureError, crossings, inl, read_wrdata  # noqa: E402

CSEL_BITS = ["v(csel3)", "v(csel2)", "v(csel1)", "v(csel0)"]
FSEL_BITS = ["v(fsel7)", "v(fsel6)", "v(fsel5)", "v(fsel4)",
             "v(fsel3)", "v(fsel2)", "v(fsel1)", "v(fsel0)"]
CARRIES = schedule.CARRIES
FINE_CSEL = 0


def code_at(table, names, time, high):
    """Binary code of the named pins at time, MSB first."""
    value = 0
    for name in names:
        level = np.interp(time, table["time"], table[name])
        if 0.2 * high < level < 0.8 * high:
            raise MeasureError(f"{name} is between levels at {time:.4e} s")
        value = 2 * value + int(level > 0.5 * high)
    return value


def cycles(table, segments=None):
    """One record a DIV cycle: segment, launching P0 edge, DIV edge, FB edge and codes.

    The cycles are matched to the schedule in order, and every code read at
    the pins must be the one that the schedule gives.
    """
    segments = schedule.SEGMENTS if segments is None else segments
    time = table["time"]
    # the supply from P0's settled high level, clear of its overshoot
    high = float(np.percentile(table["v(p0)"], 75))
    if high < 1.0:
        raise MeasureError("P0 never reaches a logic high")
    half = high / 2
    p0 = crossings(time, table["v(p0)"], half)
    div = crossings(time, table["v(div)"], half)
    fb = crossings(time, table["v(fb)"], half)
    if p0.size < 8 or div.size < 2:
        raise MeasureError("too few P0 or DIV edges")
    planned = [(segment["name"], index == 0 and segment.get("settle", True), pair)
               for segment in segments for index, pair in enumerate(segment["pairs"])]
    if div.size != len(planned):
        raise MeasureError(f"{div.size} DIV cycles against {len(planned)} in the schedule")
    records = []
    for index, edge in enumerate(div):
        launch = p0[p0 < edge]
        if launch.size == 0:
            raise MeasureError(f"DIV edge at {edge:.4e} s has no P0 edge before it")
        launch = launch[-1]
        end = div[index + 1] if index + 1 < div.size else time[-1]
        after = fb[(fb > edge) & (fb < end)]
        if after.size != 1:
            raise MeasureError(f"DIV cycle at {edge:.4e} s has {after.size} FB edges")
        name, settle, pair = planned[index]
        record = {"segment": name, "settle": settle,
                  "launch": launch, "div": edge, "fb": after[0],
                  "csel": code_at(table, CSEL_BITS, edge, high),
                  "fsel": code_at(table, FSEL_BITS, edge, high)}
        if (record["csel"], record["fsel"]) != tuple(pair):
            raise MeasureError(f"cycle {index} reads {(record['csel'], record['fsel'])}, "
                               f"the schedule gives {tuple(pair)}")
        records.append(record)

    # each segment's period from its own P0 edges
    periods = {}
    for name in dict.fromkeys(record["segment"] for record in records):
        inside = [record for record in records if record["segment"] == name]
        edges = p0[(p0 >= inside[0]["launch"]) & (p0 <= inside[-1]["launch"])]
        if edges.size < 3:
            raise MeasureError(f"too few P0 edges in segment {name}")
        periods[name] = float(np.median(np.diff(edges)))
    return records, periods, high


def rise_time(table, edge, high, low_fraction=0.2, high_fraction=0.8):
    """20 to 80 % rise time of FB at the edge nearest the given time."""
    time, values = table["time"], table["v(fb)"]
    lower = crossings(time, values, low_fraction * high)
    upper = crossings(time, values, high_fraction * high)
    start = lower[np.argmin(np.abs(lower - edge))]
    stop = upper[np.argmin(np.abs(upper - edge))]
    if not start < edge < stop:
        raise MeasureError("FB edge levels out of order")
    return stop - start


def coarse_error(records, period):
    """Worst error of the coarse delays against CSEL/8 periods, from CSEL 0."""
    delays = {}
    for record in records:
        if record["fsel"] == 0 and record["csel"] not in delays:
            delays[record["csel"]] = record["fb"] - record["launch"]
    if 0 not in delays or len(delays) < 2:
        raise MeasureError(f"CSEL codes seen at FSEL 0: {sorted(delays)}")
    return max(abs(delays[code] - delays[0] - code * period / 8) for code in delays)


def figures(table, segments=None):
    records, periods, high = cycles(table, segments)
    read = [record for record in records if not record["settle"]]
    main = [record for record in read if record["segment"] == "main"]
    period = periods["main"]

    # coarse steps at FSEL 0
    coarse = {}
    for record in main:
        if record["fsel"] == 0 and record["csel"] not in coarse:
            coarse[record["csel"]] = record["fb"] - record["launch"]
    if sorted(coarse) != list(range(16)):
        raise MeasureError(f"CSEL codes seen at FSEL 0: {sorted(coarse)}")
    delay = np.array([coarse[code] for code in range(16)])
    steps = np.diff(delay)
    step_error = steps - period / 8

    # fine delay at one CSEL, first cycle of each code
    fine = {}
    for record in main:
        if record["csel"] == FINE_CSEL and record["fsel"] not in fine:
            fine[record["fsel"]] = record["fb"] - record["launch"]
    missing = [code for code in CARRIES if code not in fine]
    if missing:
        raise MeasureError(f"fine codes missing: {missing}")
    codes = np.array(sorted(fine))
    values = np.array([fine[code] for code in codes])
    fine_range = fine[255] - fine[0]
    if fine_range <= 0:
        raise MeasureError("FSEL 255 is not later than FSEL 0")

    # offset and edge at CSEL 0, FSEL 0
    first = next(r for r in main if r["csel"] == 0 and r["fsel"] == 0)
    repeats = [r["fb"] - r["launch"] for r in main if r["csel"] == 0 and r["fsel"] == 0]

    # supply current over whole DIV cycles of the main segment
    start, stop = main[0]["launch"], main[-1]["launch"]
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    span = time[inside]
    if span.size < 2:
        raise MeasureError("no samples for the supply current")
    current = -np.trapezoid(table["i(vdtc)"][inside], span) / (span[-1] - span[0])

    result = {
        "period_ps": period * 1e12,
        "coarse_step_mean_ps": float(np.mean(steps)) * 1e12,
        "coarse_step_error_ps": float(np.max(np.abs(step_error))) * 1e12,
        "coarse_span_ps": (delay[-1] - delay[0]) * 1e12,
        "fine_range_ps": fine_range * 1e12,
        "fine_step_ps": fine_range / 255 * 1e12,
        "fine_inl_lsb": float(np.max(np.abs(inl(codes, values)))),
        "d0_ps": (first["fb"] - first["div"]) * 1e12,
        "d0_phase_ps": (first["fb"] - first["launch"] - period / 2) * 1e12,
        "repeat_error_ps": (max(repeats) - min(repeats)) * 1e12,
        "fb_rise_ps": rise_time(table, first["fb"], high) * 1e12,
        "supply_ua": current * 1e6,
        "power_uw": current * high * 1e6,
    }

    # the other rates and DIV delays
    for name in periods:
        if name == "main":
            continue
        inside = [record for record in read if record["segment"] == name]
        result[f"period_{name}_ps"] = periods[name] * 1e12
        result[f"coarse_error_{name}_ps"] = coarse_error(inside, periods[name]) * 1e12
        result[f"div_delay_{name}_ps"] = float(np.max(
            [record["div"] - record["launch"] for record in inside])) * 1e12
    return result


def dtc_figures(folder):
    table = read_wrdata(folder / "dtc.dat")
    needed = ["time", "v(p0)", "v(div)", "v(fb)", "i(vdtc)"] + CSEL_BITS + FSEL_BITS
    absent = [name for name in needed if name not in table]
    if absent:
        raise MeasureError(f"dtc.dat lacks {absent}")
    return figures(table)


def main():
    return post.run("dtc_post", dtc_figures, digits=4)

if __name__ == "__main__":
    sys.exit(main())
