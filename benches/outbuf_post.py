# ============================================================================
# outbuf_post.py  Output buffer figures from the bench waveforms
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from ustix import post  # noqa: E402
from ustix.measure import MeasureError, crossings, phase_error, read_wrdata  # noqa: E402

SETTLE = 5e-9
PERIOD = 1.25e-9


# ----------------------------------------------------------------------------
# Edge figures
# ----------------------------------------------------------------------------

def transition_times(time, values, low, high, edge):
    """20 to 80% times of every whole edge of one sense."""
    start_level, end_level = (low, high) if edge == "rise" else (high, low)
    starts = crossings(time, values, start_level, edge)
    ends = crossings(time, values, end_level, edge)
    if starts.size == 0 or ends.size == 0:
        raise MeasureError(f"no {edge} edge")
    ends = ends[ends > starts[0]]
    starts = starts[starts < ends[-1]] if ends.size else starts[:0]
    if starts.size == 0 or starts.size != ends.size:
        raise MeasureError(f"{edge} edges do not pair between 20 and 80%")
    if np.any(ends[:-1] > starts[1:]):
        raise MeasureError(f"{edge} edges overlap")
    return ends - starts


def duty_cycles(time, values, middle):
    """High time over period for each whole cycle, rising edge to rising edge."""
    rises = crossings(time, values, middle, "rise")
    falls = crossings(time, values, middle, "fall")
    if rises.size < 2:
        raise MeasureError("fewer than two whole cycles")
    duties = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError("a cycle does not hold exactly one falling edge")
        duties.append((inside[0] - first) / (second - first))
    return np.array(duties)


def worst_deviation(values, centre):
    """The value farthest from centre, with its sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values[np.argmax(np.abs(values - centre))])


def worst_magnitude(values):
    return worst_deviation(values, 0.0)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def figures(data, settle=SETTLE, period=PERIOD):
    names = ("time", "v(vdd_buf)", "ibuf", "v(outp)", "v(outn)")
    for name in names:
        if name not in data:
            raise MeasureError(f"column {name} is missing")
    time = data["time"]
    keep = time >= settle
    if np.count_nonzero(keep) < 2:
        raise MeasureError("the run ends before the settling time")
    time = time[keep]
    supply = data["v(vdd_buf)"][keep]
    current = data["ibuf"][keep]
    sides = {name: data[name][keep] for name in ("v(outp)", "v(outn)")}

    vdd = float(np.mean(supply))
    if vdd <= 0:
        raise MeasureError("supply is not positive")
    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd

    rise = [transition_times(time, wave, low, high, "rise") for wave in sides.values()]
    fall = [transition_times(time, wave, low, high, "fall") for wave in sides.values()]
    duty = [duty_cycles(time, wave, middle) for wave in sides.values()]

    outp_rise = crossings(time, sides["v(outp)"], middle, "rise")
    outn_fall = crossings(time, sides["v(outn)"], middle, "fall")
    skew = phase_error(outn_fall, outp_rise)

    # power over whole output cycles only
    if outp_rise.size < 3:
        raise MeasureError("too few cycles for power")
    start, stop = outp_rise[0], outp_rise[-1]
    cycles = outp_rise.size - 1
    if abs((stop - start) / cycles - period) > 0.05 * period:
        raise MeasureError("output period is not the drive period")
    window = (time >= start) & (time <= stop)
    energy = np.trapezoid(supply[window] * current[window], time[window])
    power = energy / (time[window][-1] - time[window][0])

    return {
        "rise_ps":  1e12 * max(float(np.max(values)) for values in rise),
        "fall_ps":  1e12 * max(float(np.max(values)) for values in fall),
        "duty_pct": 100.0 * worst_deviation(np.concatenate(duty), 0.5),
        "skew_ps":  1e12 * worst_magnitude(skew),
        "power_mw": 1e3 * float(power),
    }


def main():
    return post.run("outbuf_post", lambda folder: figures(read_wrdata(folder / "outbuf.dat")), digits=4)

if __name__ == "__main__":
    sys.exit(main())
