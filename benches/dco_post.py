# ============================================================================
# dco_post.py  DCO band edges, FINE steps, step response, phases and power
# ============================================================================

import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ustix.measure import (  # noqa: E402
    MeasureError,
    band_overlap_pct,
    crossings,
    edge_spacing_error,
    fitted_gain,
    largest_step,
    read_wrdata,
)

BANDS        = 64
CODES        = 1024
FINE_MID     = 512
FINE_TOP     = 1023
STEP_LOW     = 600e6
STEP_HIGH    = 800e6
K_TARGET     = 700e6
P_TARGET     = 800e6
P_TOLERANCE  = 0.03
SETTLE_EDGES = 4
PHASES       = 8
FINE_BITS    = 10
STEP_SIZES   = (1, 64, 256)
STEP_BAND    = 0.02
STEP_BEFORE  = 1.5e-9
STEP_FINAL   = 0.7e-9
WRONG_WAY    = 1e-3
CODE_TOLERANCE = 0.01

TRAN_NAME = re.compile(r"^tran_(\d+)_(\d+)\.dat$")
NEAR_NAME = re.compile(r"^near800_(\d+)_(\d+)\.dat$")
HOLD_NAME = re.compile(r"^step_hold_(\d+)\.dat$")
FIXED_NAME = re.compile(r"^fixed_(\d+)_(\d+)\.dat$")
DRIFT_NAME = re.compile(r"^drift_(\d+)_(\d+)_(-?\d+)\.dat$")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
DRIFT_REFERENCE = 27


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def supply_level(table):
    """Supply voltage of a run, which must be one steady value."""
    vdd = table.get("v(vdd)")
    if vdd is None:
        raise MeasureError("run holds no v(vdd)")
    if np.ptp(vdd) > 1e-3 * abs(np.mean(vdd)) or np.mean(vdd) <= 0:
        raise MeasureError("v(vdd) is not a steady positive supply")
    return float(np.mean(vdd))


def rising_edges(table, phase, level):
    name = f"v(p{phase})"
    if name not in table:
        raise MeasureError(f"run holds no {name}")
    return crossings(table["time"], table[name], level, "rise")


def ring_frequency(table):
    """Mean P0 frequency over the whole cycles after the settling edges."""
    level = supply_level(table) / 2
    edges = rising_edges(table, 0, level)[SETTLE_EDGES:]
    if edges.size < 4:
        raise MeasureError(f"only {edges.size} P0 edges after settling")
    periods = np.diff(edges)
    if np.ptp(periods) > 0.01 * np.mean(periods):
        raise MeasureError("P0 periods differ by more than 1%, the ring has not settled")
    return (edges.size - 1) / (edges[-1] - edges[0])


def aligned_phase_edges(table):
    """Rising edges of P0..P7, one row a cycle, each P[k] the first edge after P0."""
    level = supply_level(table) / 2
    starts = rising_edges(table, 0, level)[SETTLE_EDGES:]
    if starts.size < 3:
        raise MeasureError("too few P0 edges for the phase spacing")
    period = float(np.mean(np.diff(starts)))
    rows = [starts[:-1]]
    for phase in range(1, PHASES):
        edges = rising_edges(table, phase, level)
        picked = []
        for start in starts[:-1]:
            later = edges[(edges > start) & (edges < start + period)]
            if later.size == 0:
                raise MeasureError(f"P{phase} has no edge within a period of P0")
            picked.append(later[0])
        rows.append(np.array(picked))
    return rows, period


def phase_spacing_error(table):
    """Worst deviation of P[k] from k*T/8 after P0, in seconds."""
    rows, period = aligned_phase_edges(table)
    return edge_spacing_error(rows, period)


def supply_power(table):
    """Mean power drawn from VDD over the whole cycles after settling."""
    vdd = supply_level(table)
    if "i(vdd)" not in table:
        raise MeasureError("run holds no i(vdd)")
    edges = rising_edges(table, 0, vdd / 2)[SETTLE_EDGES:]
    if edges.size < 2:
        raise MeasureError("too few P0 edges for the power")
    time = table["time"]
    inside = (time >= edges[0]) & (time <= edges[-1])
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few samples for the power")
    current = -table["i(vdd)"][inside]
    charge = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time[inside])))
    return vdd * charge / (edges[-1] - edges[0])


# ----------------------------------------------------------------------------
# Tuning
# ----------------------------------------------------------------------------

def read_dac(path):
    """Master bias VBP for every FINE code from the DC sweep, in code order.

    The sweep visits the codes in Gray order and records the code that the
    bit sources applied beside VBP.
    """
    table = read_wrdata(path)
    if "v(code)" not in table or "v(xdut.vbp)" not in table:
        raise MeasureError(f"{path} lacks v(code) or v(xdut.vbp)")
    applied = table["v(code)"]
    codes = np.rint(applied).astype(int)
    if np.any(np.abs(applied - codes) > CODE_TOLERANCE):
        raise MeasureError(f"{path} holds a code between integers")
    order = np.argsort(codes, kind="stable")
    if not np.array_equal(codes[order], np.arange(CODES)):
        raise MeasureError(f"{path} does not hold every code from 0 to {CODES - 1} once")
    return table["v(xdut.vbp)"][order]


def dac_reversals(vbp):
    """FINE codes from which one code up fails to lower VBP, where the DAC is not monotonic."""
    vbp = np.asarray(vbp, dtype=float)
    if vbp.size != CODES:
        raise MeasureError(f"the DAC sweep holds {vbp.size} codes, {CODES} expected")
    return int(np.count_nonzero(np.diff(vbp) >= 0))


def band_table(points):
    """(low, high) for each band in order, from {band: {code: frequency}}."""
    bands = []
    for band in range(BANDS):
        codes = points.get(band, {})
        if 0 not in codes or FINE_TOP not in codes:
            raise MeasureError(f"band {band} lacks FINE 0 or {FINE_TOP}")
        low, high = codes[0], codes[FINE_TOP]
        if not high > low:
            raise MeasureError(f"band {band} does not rise with FINE")
        bands.append((low, high))
    return bands


def band_step_max_pct(bands):
    """Largest step from one band to the next at FINE 0 or 1023, in %."""
    if len(bands) < 2:
        raise MeasureError("need at least two bands")
    steps = [100 * (b[end] / a[end] - 1) for a, b in zip(bands[:-1], bands[1:]) for end in (0, 1)]
    if min(steps) <= 0:
        raise MeasureError("a band does not rise above the one below it")
    return max(steps)


def fine_range_ratio_min(bands):
    """Least FINE range of any band over the largest band step."""
    ranges = [100 * (high / low - 1) for low, high in bands]
    return min(ranges) / band_step_max_pct(bands)


def reaches_step_range(low, high):
    return high >= STEP_LOW and low <= STEP_HIGH


def mapped_curve(vbp, codes, frequencies):
    """Frequency for every code, from f against VBP through the measured points.

    Three points give a parabola in VBP, which follows the square-law bend of
    the starve devices. Two give a line.
    """
    codes = np.asarray(codes, dtype=int)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size < 2 or codes.size != frequencies.size:
        raise MeasureError("need two or more measured codes")
    if np.any(codes < 0) or np.any(codes >= vbp.size):
        raise MeasureError("a measured code lies outside the DAC sweep")
    order = min(2, codes.size - 1)
    fit = np.polyfit(vbp[codes], frequencies, order)
    return np.polyval(fit, vbp)


def mid_shape(points, bands):
    """FINE 512's share of each band's range, for the bands that reach 600 to 800 MHz.

    The testbench runs FINE 512 only in the lowest and highest of those bands.
    The share changes by well under 1% from band to band, so the bands between
    take it by linear interpolation over the band number.
    """
    reaching = [band for band, (low, high) in enumerate(bands) if reaches_step_range(low, high)]
    if not reaching:
        raise MeasureError("no band reaches 600 to 800 MHz")
    measured = [band for band in range(len(bands)) if FINE_MID in points[band]]
    if not measured or measured[0] > reaching[0] or measured[-1] < reaching[-1]:
        raise MeasureError("FINE 512 must run in the lowest and highest band that reach 600 to 800 MHz")
    shares = [(points[band][FINE_MID] - bands[band][0]) / (bands[band][1] - bands[band][0])
              for band in measured]
    if not all(0 < share < 1 for share in shares):
        raise MeasureError("FINE 512 lies outside its band's range")
    return {band: float(np.interp(band, measured, shares)) for band in reaching}


def all_shares(points, bands):
    """FINE 512's share of the range for every band, measured or interpolated."""
    measured = [band for band in range(len(bands)) if FINE_MID in points[band]]
    if not measured or measured[0] != 0 or measured[-1] != len(bands) - 1:
        raise MeasureError("FINE 512 must run in the lowest and highest band")
    shares = [(points[band][FINE_MID] - bands[band][0]) / (bands[band][1] - bands[band][0])
              for band in measured]
    if not all(0 < share < 1 for share in shares):
        raise MeasureError("FINE 512 lies outside its band's range")
    return [float(np.interp(band, measured, shares)) for band in range(len(bands))]


def band_curve(vbp, points, bands, shape, band):
    """Frequency of every FINE code in one band, with FINE 512 measured or interpolated."""
    low, high = bands[band]
    measured = dict(points[band])
    if FINE_MID not in measured:
        measured[FINE_MID] = low + shape[band] * (high - low)
    codes = sorted(measured)
    return mapped_curve(vbp, codes, [measured[code] for code in codes])


def fine_step_max(vbp, points, bands):
    """Largest FINE step over the bands that reach 600 to 800 MHz, in Hz."""
    shape = mid_shape(points, bands)
    return max(largest_step(np.arange(vbp.size), band_curve(vbp, points, bands, shape, band))
               for band in shape)


def gain_near(vbp, points, bands, target, span=64):
    """Local Hz per FINE LSB where the band centred nearest target crosses it.

    The slope is fitted over FINE codes within span of the crossing, because
    the gain falls by about half from FINE 0 to FINE 1023.
    """
    shape = mid_shape(points, bands)
    band = min(shape, key=lambda b: abs(0.5 * sum(bands[b]) - target))
    curve = band_curve(vbp, points, bands, shape, band)
    code = int(np.argmin(np.abs(curve - target)))
    window = np.arange(max(0, code - span), min(curve.size, code + span + 1))
    return band, code, fitted_gain(window, curve[window])


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

def code_steps(table):
    """(time, old code, new code) for every FINE change in the stepped run."""
    names = [f"v(s{bit})" for bit in range(FINE_BITS)]
    if any(name not in table for name in names):
        raise MeasureError("stepped run lacks the FINE bit sources")
    code = np.zeros(table["time"].size, dtype=int)
    for bit, name in enumerate(names):
        code += (table[name] > 0.5).astype(int) << bit
    changes = np.nonzero(np.diff(code))[0]
    return [(float(table["time"][index + 1]), int(code[index]), int(code[index + 1]))
            for index in changes]


def frequency_shift(hold, move):
    """Frequency of the stepped run less the held one, one value a period window.

    Every rising and every falling edge of every phase starts a window that
    ends one period later on the same phase and edge, and the window is
    compared with the held run's window of the same index. Each value is
    placed at the middle of its window in the stepped run.
    """
    level = supply_level(hold) / 2
    if abs(supply_level(move) / 2 - level) > 1e-3:
        raise MeasureError("the two step runs have different supplies")
    held = ring_frequency(hold)
    times, shifts = [], []
    for phase in range(PHASES):
        name = f"v(p{phase})"
        if name not in hold or name not in move:
            raise MeasureError(f"step runs lack {name}")
        for edge in ("rise", "fall"):
            a = crossings(hold["time"], hold[name], level, edge)
            b = crossings(move["time"], move[name], level, edge)
            count = min(a.size, b.size)
            if count < 8:
                raise MeasureError(f"too few {edge} edges on {name} in the step runs")
            a, b = a[:count], b[:count]
            if abs(a[0] - b[0]) > 1e-12:
                raise MeasureError("the step runs do not share their start")
            times.append(0.5 * (b[1:] + b[:-1]))
            shifts.append(held * (np.diff(a) / np.diff(b) - 1))
    times = np.concatenate(times)
    shifts = np.concatenate(shifts)
    order = np.argsort(times)
    return times[order], shifts[order], 1 / held


def step_response(times, shifts, start, end, period):
    """Settling time, opposite excursion in % and change of one FINE step.

    The change runs from the mean of the windows that end before the step to
    the mean of those in the last STEP_FINAL before the next one. The settling
    time is where the last window outside STEP_BAND of the change lies.
    """
    before = (times >= start - STEP_BEFORE) & (times < start - period / 2)
    final = (times >= end - STEP_FINAL - period / 2) & (times < end - period / 2)
    if np.count_nonzero(before) < 4 or np.count_nonzero(final) < 4:
        raise MeasureError(f"too few windows around the step at {start * 1e9:.2f} ns")
    baseline = float(np.mean(shifts[before]))
    target = float(np.mean(shifts[final]))
    change = target - baseline
    if change == 0:
        raise MeasureError(f"the step at {start * 1e9:.2f} ns changed nothing")
    after = (times >= start) & (times < end - STEP_FINAL - period / 2)
    outside = after & (np.abs(shifts - target) > STEP_BAND * abs(change))
    settle = float(times[outside][-1] - start) if np.any(outside) else 0.0
    opposite = -np.sign(change) * (shifts[after] - baseline)
    kick = max(0.0, float(np.max(opposite, initial=0.0))) / abs(change) * 100
    return settle, kick, change


def step_table(hold, move):
    """One row per FINE step: (old, new, settling in s, kick in %, change in Hz)."""
    steps = code_steps(move)
    if not steps:
        raise MeasureError("the stepped run holds no FINE step")
    sizes = {abs(new - old) for _, old, new in steps}
    if not set(STEP_SIZES) <= sizes:
        raise MeasureError(f"the stepped run lacks a step of {sorted(set(STEP_SIZES) - sizes)} codes")
    times, shifts, period = frequency_shift(hold, move)
    ends = [time for time, _, _ in steps[1:]] + [float(move["time"][-1])]
    rows = []
    for (start, old, new), end in zip(steps, ends):
        settle, kick, change = step_response(times, shifts, start, end, period)
        # A one-code step is near the resolution of the period windows, so a
        # small move the wrong way is counted and printed rather than refused.
        if np.sign(change) != np.sign(new - old) and abs(change) * period > WRONG_WAY:
            raise MeasureError(f"FINE {old} to {new} moved the frequency the wrong way")
        rows.append((old, new, settle, kick, change))
    return rows


def wrong_way_count(rows):
    return sum(1 for old, new, _, _, change in rows if np.sign(change) != np.sign(new - old))


def step_worst(rows):
    """Longest settling time and largest opposite excursion over the steps."""
    if not rows:
        raise MeasureError("no FINE steps")
    return max(row[2] for row in rows), max(row[3] for row in rows)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def collect_runs(folder):
    points = {}
    near = None
    hold = None
    for path in sorted(folder.iterdir()):
        match = TRAN_NAME.match(path.name)
        if match:
            band, code = int(match.group(1)), int(match.group(2))
            points.setdefault(band, {})[code] = ring_frequency(read_wrdata(path))
            continue
        match = NEAR_NAME.match(path.name)
        if match:
            if near is not None:
                raise MeasureError("more than one run near 800 MHz")
            near = (int(match.group(1)), int(match.group(2)), read_wrdata(path))
            continue
        match = HOLD_NAME.match(path.name)
        if match:
            if hold is not None:
                raise MeasureError("more than one step run")
            band = int(match.group(1))
            hold = (band, read_wrdata(path), read_wrdata(folder / f"step_move_{band}.dat"))
    if near is None:
        raise MeasureError("no run near 800 MHz")
    if hold is None:
        raise MeasureError("no step run")
    return points, near, hold


def fixed_run(folder):
    """(band, code, frequency) of the one run at fixed codes."""
    runs = [path for path in sorted(folder.iterdir()) if FIXED_NAME.match(path.name)]
    if len(runs) != 1:
        raise MeasureError(f"{len(runs)} runs at fixed codes, one expected")
    match = FIXED_NAME.match(runs[0].name)
    return int(match.group(1)), int(match.group(2)), ring_frequency(read_wrdata(runs[0]))


def drift_max_pct(folder):
    """Largest move of the fixed-code frequency from its value at 27 C, in %."""
    runs = {}
    for path in sorted(folder.iterdir()):
        match = DRIFT_NAME.match(path.name)
        if match:
            runs[int(match.group(3))] = ring_frequency(read_wrdata(path))
    if not runs:
        return None
    if DRIFT_REFERENCE not in runs or len(runs) < 2:
        raise MeasureError("the drift runs lack 27 C or a second temperature")
    reference = runs[DRIFT_REFERENCE]
    return max(100 * abs(frequency / reference - 1) for frequency in runs.values())


def printed_values(path):
    """Name and value pairs that ngspice's print wrote into a file."""
    if not path.exists():
        raise MeasureError(f"{path.name} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise MeasureError(f"{path.name} holds no values")
    return values


def write_band_table(path, points, bands):
    shares = all_shares(points, bands)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine0_mhz", "fine512_mhz", "fine1023_mhz", "fine512_measured"])
        for band, ((low, high), share) in enumerate(zip(bands, shares)):
            middle = points[band].get(FINE_MID, low + share * (high - low))
            writer.writerow([band, f"{low / 1e6:.4f}", f"{middle / 1e6:.4f}", f"{high / 1e6:.4f}",
                             int(FINE_MID in points[band])])


def write_curves(path, vbp, points, bands):
    shape = mid_shape(points, bands)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "frequency_mhz", "measured"])
        for band in range(len(bands)):
            measured = points[band]
            if band in shape:
                curve = band_curve(vbp, points, bands, shape, band)
                for code in range(vbp.size):
                    if code not in measured:
                        writer.writerow([band, code, f"{curve[code] / 1e6:.4f}", 0])
            for code in sorted(measured):
                writer.writerow([band, code, f"{measured[code] / 1e6:.4f}", 1])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder)

    vbp = read_dac(folder / "dac.dat")
    points, (near_band, near_code, near_table), (step_band, hold, move) = collect_runs(folder)
    bands = band_table(points)

    lows = [low for low, _ in bands]
    if any(b <= a for a, b in zip(lows[:-1], lows[1:])):
        raise MeasureError("band edges do not rise with BAND")
    tune = [100 * (high - low) / (0.5 * (high + low)) for low, high in bands]

    step = fine_step_max(vbp, points, bands)
    k_band, k_code, gain = gain_near(vbp, points, bands, K_TARGET)

    near_frequency = ring_frequency(near_table)
    if abs(near_frequency / P_TARGET - 1) > P_TOLERANCE:
        raise MeasureError(f"the run near 800 MHz ran at {near_frequency / 1e6:.1f} MHz")
    spacing = phase_spacing_error(near_table)
    power = supply_power(near_table)

    steps = step_table(hold, move)
    settle, kick = step_worst(steps)
    step_frequency = ring_frequency(hold)
    fixed_band, fixed_code, fixed_frequency = fixed_run(folder)

    write_curves(folder / "dco_tuning.csv", vbp, points, bands)
    write_band_table(folder / "dco_bands.csv", points, bands)
    source_min = printed_values(folder / "dac_source.txt")["dac_source_min_mv"]
    noise = printed_values(folder / "bias_noise.txt")
    drift = drift_max_pct(folder)

    figures = [
        ("f_lowest_mhz",            min(lows) / 1e6),
        ("dac_reversals",           dac_reversals(vbp)),
        ("f_highest_mhz",           max(high for _, high in bands) / 1e6),
        ("overlap_min_pct",         band_overlap_pct(bands)),
        ("fine_step_max_khz",       step / 1e3),
        ("tune_min_pct",            min(tune)),
        ("band_step_max_pct",       band_step_max_pct(bands)),
        ("fine_range_ratio_min",    fine_range_ratio_min(bands)),
        ("span_ratio",              max(high for _, high in bands) / min(lows)),
        ("dac_source_min_mv",       source_min),
        ("bias_noise_1mhz",         noise["bias_noise_1mhz"]),
        ("bias_noise_10mhz",        noise["bias_noise_10mhz"]),
        ("k_700_khz",               gain / 1e3),
        ("k_700_band",              k_band),
        ("k_700_fine",              k_code),
        ("phase_spacing_error_ps",  spacing * 1e12),
        ("power_800_mw",            power * 1e3),
        ("current_800_ma",          power / supply_level(near_table) * 1e3),
        ("freq_800_mhz",            near_frequency / 1e6),
        ("band_800",                near_band),
        ("fine_800",                near_code),
        ("fine_settle_ns",          settle * 1e9),
        ("fine_kick_pct",           kick),
        ("step_wrong_way",          wrong_way_count(steps)),
        ("step_band",               step_band),
        ("step_mhz",                step_frequency / 1e6),
        ("f_fixed_mhz",             fixed_frequency / 1e6),
        ("fixed_band",              fixed_band),
        ("fixed_fine",              fixed_code),
    ]
    if drift is not None:
        figures.append(("drift_max_pct", drift))
    for old, new, settle, kick, change in steps:
        figures += [
            (f"step_{old}_{new}_settle_ns",  settle * 1e9),
            (f"step_{old}_{new}_kick_pct",   kick),
            (f"step_{old}_{new}_khz",        change / 1e3),
        ]
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"dco_post: {error}", file=sys.stderr)
        sys.exit(1)
