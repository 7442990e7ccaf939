# ============================================================================
# dco_start_post.py  DCO start-up time after the analog reset
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ustix import post  # noqa: E402
from ustix.measure import MeasureError, crossings, read_wrdata  # noqa: E402

SETTLE_EDGES = 4
TOLERANCE    = 0.01
END_WINDOW   = 100e-9
MIN_EDGES    = 8


def column(table, name):
    if name not in table:
        raise MeasureError(f"run holds no {name}")
    return table[name]


def supply_top(table):
    """Supply at the end of a run, which must be positive."""
    top = float(column(table, "v(vdd)")[-1])
    if top <= 0:
        raise MeasureError("the supply never rose")
    return top


def settled_frequency(table):
    """Mean P0 frequency of the run from the operating point, after settling."""
    edges = crossings(table["time"], column(table, "v(p0)"), supply_top(table) / 2, "rise")
    edges = edges[SETTLE_EDGES:]
    if edges.size < 4:
        raise MeasureError(f"only {edges.size} P0 edges in the settled run")
    periods = np.diff(edges)
    if np.ptp(periods) > TOLERANCE * np.mean(periods):
        raise MeasureError("the settled run's periods differ by more than the tolerance")
    return (edges.size - 1) / (edges[-1] - edges[0])


def release_time(table):
    """First rise of RESETB through half the supply."""
    rises = crossings(table["time"], column(table, "v(resetb)"), supply_top(table) / 2, "rise")
    if rises.size == 0:
        raise MeasureError("RESETB never rises")
    return float(rises[0])


def start_figures(start, settled):
    """Start time after release, settled frequency and the error at the end.

    The start time runs from the release to the end of the last P0 period
    that lies outside the tolerance of the settled frequency, and is zero
    when every period after the release lies within it.
    """
    target = settled_frequency(settled)
    release = release_time(start)
    time = start["time"]
    edges = crossings(time, column(start, "v(p0)"), supply_top(start) / 2, "rise")
    edges = edges[edges >= release]
    if edges.size < MIN_EDGES:
        raise MeasureError(f"only {edges.size} P0 edges after the release")
    if time[-1] - edges[-1] > 2 / target:
        raise MeasureError("P0 stops before the end of the run")
    if time[-1] - release <= 2 * END_WINDOW:
        raise MeasureError("the run ends too soon after the release")
    frequencies = 1 / np.diff(edges)
    outside = np.abs(frequencies / target - 1) > TOLERANCE
    start_time = float(edges[1:][outside][-1] - release) if np.any(outside) else 0.0
    last = edges[edges >= time[-1] - END_WINDOW]
    if last.size < 3:
        raise MeasureError("too few P0 edges at the end of the run")
    end_frequency = (last.size - 1) / (last[-1] - last[0])
    return {
        "start_ns":        start_time * 1e9,
        "settled_mhz":     target / 1e6,
        "end_error_pct":   100 * (end_frequency / target - 1),
        "release_ns":      release * 1e9,
    }


def figures(folder):
    found = start_figures(read_wrdata(folder / "start.dat"), read_wrdata(folder / "settled.dat"))
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return found


def main():
    return post.run("dco_start_post", figures)


if __name__ == "__main__":
    sys.exit(main())
