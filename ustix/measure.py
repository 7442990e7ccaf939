# ============================================================================
# measure.py  Waveform measurements shared by the benches
# ============================================================================

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


# ----------------------------------------------------------------------------
# Reading simulator output
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has rows that do not match its {len(header)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: table[:, column] for column, name in enumerate(header)}


def read_raw_last(path):
    """Node voltages at the last point of an ngspice ASCII raw file.

    Returns {node: volts} with the node named as in the file without its
    v( ), for every variable of type voltage.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError) as error:
        raise MeasureError(f"{path} is not an ASCII raw file") from error
    names = [line.split() for line in lines[first:values_at]]
    if count < 1 or points < 1 or len(names) != count or any(len(name) != 3 for name in names):
        raise MeasureError(f"{path} lists its variables wrongly")
    fields = " ".join(lines[values_at + 1:]).split()
    if len(fields) != points * (count + 1):
        raise MeasureError(f"{path} holds {len(fields)} fields, not {points} points of {count} variables")
    try:
        last = [float(field) for field in fields[-count:]]
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number") from error
    if not all(math.isfinite(value) for value in last):
        raise MeasureError(f"{path} holds a value that is not finite")
    result = {}
    for (_, name, kind), value in zip(names, last):
        if kind == "voltage":
            result[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = value
    if not result:
        raise MeasureError(f"{path} holds no node voltage")
    return result


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values differ in shape")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, values


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def crossings(time, values, level, edge="rise"):
    """Times at which the waveform crosses level, interpolated linearly."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, values = _checked(time, values)
    above = values >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, values, level, skip=1, edge="rise"):
    """Mean frequency over whole cycles, after the first skip edges."""
    edges = crossings(time, values, level, edge)[skip:]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} edges after skipping {skip}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def periods(time, values, level, edge="rise"):
    """Each period between successive edges."""
    return np.diff(crossings(time, values, level, edge))


# ----------------------------------------------------------------------------
# Phase between two edge trains
# ----------------------------------------------------------------------------

def phase_error(reference_edges, feedback_edges):
    """Feedback edge less the nearest reference edge, one value a feedback edge.

    Positive means the feedback edge is late.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("too few edges to pair")
    if np.any(np.diff(reference) <= 0):
        raise MeasureError("reference edges are not in order")
    inside = (feedback >= reference[0]) & (feedback <= reference[-1])
    feedback = feedback[inside]
    if feedback.size == 0:
        raise MeasureError("no feedback edge lies among the reference edges")
    upper = np.clip(np.searchsorted(reference, feedback), 1, reference.size - 1)
    lower = upper - 1
    late = feedback - reference[lower]
    early = feedback - reference[upper]
    return np.where(np.abs(late) <= np.abs(early), late, early)


def edge_spacing_error(phase_edges, period):
    """Worst deviation of successive phase edges from period/len, for one cycle each.

    phase_edges is a list of edge arrays ordered P0, P1, ...; edge k of each
    phase belongs to the same cycle.
    """
    count = len(phase_edges)
    if count < 2:
        raise MeasureError("need at least two phases")
    cycles = min(len(edges) for edges in phase_edges)
    if cycles < 1:
        raise MeasureError("a phase has no edge")
    ideal = period / count
    worst = 0.0
    for cycle in range(cycles):
        start = phase_edges[0][cycle]
        for position in range(1, count):
            step = phase_edges[position][cycle] - start
            error = step - position * ideal
            if abs(error) > abs(worst):
                worst = error
    return worst


# ----------------------------------------------------------------------------
# Tuning tables
# ----------------------------------------------------------------------------

def band_overlap_pct(bands):
    """Least overlap of adjacent bands, as a percentage of the narrower one.

    bands holds (low, high) for band codes in order of rising frequency.
    A gap gives a negative figure.
    """
    if len(bands) < 2:
        raise MeasureError("need at least two bands")
    worst = math.inf
    for (low_a, high_a), (low_b, high_b) in zip(bands[:-1], bands[1:]):
        if not (high_a > low_a and high_b > low_b):
            raise MeasureError("a band has no width")
        if low_b < low_a:
            raise MeasureError("bands are not in order of rising frequency")
        overlap = min(high_a, high_b) - low_b
        worst = min(worst, 100.0 * overlap / min(high_a - low_a, high_b - low_b))
    return worst


def fitted_gain(codes, values):
    """Least-squares slope of values against codes."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size < 2 or codes.shape != values.shape:
        raise MeasureError("need two or more matching points")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise MeasureError("a point is not finite")
    if np.ptp(codes) == 0:
        raise MeasureError("all codes are equal")
    slope, _ = np.polyfit(codes, values, 1)
    return float(slope)


def largest_step(codes, values):
    """Largest change of value between successive codes, per code."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size < 2 or codes.shape != values.shape:
        raise MeasureError("need two or more matching points")
    order = np.argsort(codes)
    codes, values = codes[order], values[order]
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("a code repeats")
    return float(np.max(np.abs(np.diff(values)) / np.diff(codes)))


def inl(codes, values):
    """Integral nonlinearity against the end-point line, in steps of that line."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size < 3 or codes.shape != values.shape:
        raise MeasureError("need three or more matching points")
    order = np.argsort(codes)
    codes, values = codes[order], values[order]
    step = (values[-1] - values[0]) / (codes[-1] - codes[0])
    if step == 0:
        raise MeasureError("end points are equal")
    line = values[0] + step * (codes - codes[0])
    return (values - line) / step


# ----------------------------------------------------------------------------
# Frequency over fixed intervals and its response to a code
# ----------------------------------------------------------------------------

def cycle_phase(edges, instants):
    """Cycles of a clock elapsed at each instant, counted from its first edge.

    Between two edges the phase is interpolated linearly, so an instant
    outside the edges cannot be placed.
    """
    edges = np.asarray(edges, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("need two edges or more")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(instants))):
        raise MeasureError("an edge or instant is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in order")
    if np.any(instants < edges[0]) or np.any(instants > edges[-1]):
        raise MeasureError("an instant lies outside the edges")
    index = np.clip(np.searchsorted(edges, instants, side="right") - 1, 0, edges.size - 2)
    return index + (instants - edges[index]) / (edges[index + 1] - edges[index])


def interval_frequencies(edges, bounds):
    """Mean frequency of a clock over each interval between successive bounds."""
    bounds = np.asarray(bounds, dtype=float)
    if bounds.ndim != 1 or bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasureError("interval bounds must rise, two or more")
    phase = cycle_phase(edges, bounds)
    return np.diff(phase) / np.diff(bounds)


def lagged_gain(codes, values, lags=2, trend=False):
    """Least-squares gains of values[k] on codes[k], codes[k-1], ... codes[k-lags+1].

    Returns one gain a lag, same cycle first. The first lags-1 values have no
    full history and are not used. With trend, a straight drift of the values
    over k is fitted alongside and left out of the gains.
    """
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape:
        raise MeasureError("codes and values differ in shape")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise MeasureError("a code or value is not finite")
    if lags < 1 or codes.size < lags + 4:
        raise MeasureError(f"{codes.size} points are too few for {lags} lags")
    rows = codes.size - lags + 1
    columns = [codes[lags - 1 - lag:lags - 1 - lag + rows] for lag in range(lags)]
    if trend:
        columns.append(np.arange(rows, dtype=float))
    matrix = np.column_stack(columns + [np.ones(rows)])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the codes do not vary enough to tell the lags apart")
    solution, *_ = np.linalg.lstsq(matrix, values[lags - 1:], rcond=None)
    return solution[:lags]


# ----------------------------------------------------------------------------
# Divider cycles
# ----------------------------------------------------------------------------

def divider_cycles(clock_edges, divider_edges):
    """Clock edges in each divider cycle, and each divider edge's delay from its clock edge.

    The launching clock edge of a divider edge is the last one before it, so
    the clock-to-output delay must stay below one clock period.
    """
    clock = np.asarray(clock_edges, dtype=float)
    divider = np.asarray(divider_edges, dtype=float)
    if clock.size < 2 or divider.size < 2:
        raise MeasureError("need two clock edges and two divider edges or more")
    if np.any(np.diff(clock) <= 0) or np.any(np.diff(divider) <= 0):
        raise MeasureError("edges are not in order")
    divider = divider[divider > clock[0]]
    if divider.size < 2:
        raise MeasureError("fewer than two divider edges after the first clock edge")
    launch = np.searchsorted(clock, divider, side="left") - 1
    return np.diff(launch), divider - clock[launch]


# ----------------------------------------------------------------------------
# TDC transfer
# ----------------------------------------------------------------------------

def skew_thresholds(skews, counts, levels):
    """Skew at which the count first reaches k, for k = 1 .. levels.

    Each threshold lies midway between the largest skew read below k and the
    smallest read at or above it, so the sweep must cross every level.
    """
    skews = np.asarray(skews, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if skews.ndim != 1 or skews.shape != counts.shape or skews.size < 2:
        raise MeasureError("skews and counts differ in shape or are too few")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(counts))):
        raise MeasureError("a skew or count is not finite")
    if np.any(counts != np.round(counts)) or np.any(counts < 0) or np.any(counts > levels):
        raise MeasureError(f"a count is not a whole number within 0 to {levels}")
    result = []
    for level in range(1, levels + 1):
        below = skews[counts < level]
        above = skews[counts >= level]
        if below.size == 0 or above.size == 0:
            raise MeasureError(f"the sweep does not cross count {level}")
        result.append(0.5 * (below.max() + above.min()))
    return np.array(result)


# ----------------------------------------------------------------------------
# Binary-weighted delay tables
# ----------------------------------------------------------------------------

def superposed_table(delays, bits):
    """Delay of every code from the zero code and the codes with one bit set.

    delays maps codes to measured delays and must hold 0 and every 2**bit.
    Each bit adds its own measured weight, which is how a cascade of
    switched loads behaves to first order.
    """
    needed = [0] + [1 << bit for bit in range(bits)]
    missing = [code for code in needed if code not in delays]
    if missing:
        raise MeasureError(f"no delay for codes {missing}")
    values = [delays[code] for code in needed]
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("a delay is not finite")
    weights = np.array([delays[1 << bit] - delays[0] for bit in range(bits)])
    codes = np.arange(1 << bits)
    ones = (codes[:, None] >> np.arange(bits)[None, :]) & 1
    return delays[0] + ones @ weights
