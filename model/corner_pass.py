# ============================================================================
# corner_pass.py  Transistor pass of the model and spur benches
# ============================================================================

import re

import numpy as np

from model import dtc_pass
from model import params as schema
from ustix import blocks, measure

TARGET       = 730e6
LOW_EDGE     = 600e6
HIGH_EDGE    = 800e6

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

# Band sweeps: FINE 0 in about every fourth band from 16 up, low bits varied so
# that the bank law can weigh each bit, then FINE 1023 only where it can matter.
# Bands 0 to 15 lie far below 600 MHz and would need the longest segments, so
# the law gives them.
RANGE_LIMIT  = 1.3                # widest FINE range taken for a band, top over bottom
LAW_BANDS    = (16, 20, 25, 27, 32, 37, 39, 44, 49, 51, 56, 61, blocks.BAND_TOP)

# The loop's band: long holds at three codes, then FINE at the reference rate
HOLD         = blocks.FINE_SEGMENT
HOLD_SETTLE  = blocks.FINE_SETTLE
HOLD_CODES   = (0, 0, blocks.FINE_TOP, blocks.MIDDLE_FINE)
PERIOD       = 1 / blocks.F_REF
GAIN_LEAD    = 1                  # reference periods at the centre before the sequence

# Divider run: the real divider on P0 at the loop's code, one modulus
DIVIDER_STOP   = 45e-9
DIVIDER_FROM   = 5e-9             # DIV edges before this are the divider's start
DIVIDER_M      = 7
DIVIDER_CYCLES = 3                # whole DIV cycles that must be read

# TDC sweep: one skew a reference cycle, rising, over the corner's expected
# thresholds and a margin. The TDC is idle between reference edges, so the
# largest step is longer than the 50 ps of the loop's pass; edges and
# breakpoints still set the step where the flops decide.
TDC_MARGIN   = 75e-12
TDC_GRID     = blocks.TDC_SKEW_STEP
TDC_STEP     = 250e-12


class PassError(RuntimeError):
    """A transistor run of the pass that failed or gave nothing to measure."""


# ----------------------------------------------------------------------------
# DCO band tables
# ----------------------------------------------------------------------------

def sweep(env, ic, name, segments, floors=None):
    """Frequencies of the segments of one band sweep."""
    return blocks.band_sweep(env, ic, name, segments, floors)


def candidate_bands(bottoms):
    """Bands whose FINE range can meet 600 to 800 MHz, from their FINE 0 frequencies."""
    return [band for band, frequency in sorted(bottoms.items())
            if frequency <= HIGH_EDGE and frequency * RANGE_LIMIT >= LOW_EDGE]


def band_tables(env, ic):
    """FINE 0 and 1023 in all 64 bands, from the bank law fitted to the bands read.

    FINE 0 is read in the law's bands, which place each bit's weight. FINE
    1023 is read only in the law's bands that can reach 600 to 800 MHz and
    the one below them, and the FINE range of every other band follows a
    line in the band code fitted to those. Bands rise with the band code,
    so the band read below the candidates must fall short of 600 MHz at
    FINE 1023, which shows that no band below it was missed. Below the
    lowest band read, every band comes from the law.
    """
    bands = list(LAW_BANDS)
    read = sweep(env, ic, "bands_bottom", [(band, 0) for band in bands])
    if any(np.diff(read) <= 0):
        raise PassError("FINE 0 does not rise with the band code")
    bottoms = dict(zip(bands, read))
    try:
        bottom = blocks.bank_law(bottoms)
    except blocks.BenchError as error:
        raise PassError(f"FINE 0: {error}") from error
    candidates = candidate_bands(bottoms)
    if not candidates:
        raise PassError("no band can reach 600 to 800 MHz")
    lowest = bands.index(candidates[0])
    below = bands[lowest - 1] if lowest > 0 else None
    if below is not None:
        candidates.insert(0, below)

    top_down = candidates[::-1]
    # FINE 1023 runs faster than FINE 0, so the bottoms size the segments
    tops = dict(zip(top_down, sweep(env, ic, "bands_top", [(band, blocks.FINE_TOP) for band in top_down],
                                    bottoms)))
    if below is not None and tops[below] >= LOW_EDGE:
        raise PassError(f"band {below} reaches {tops[below] / 1e6:.1f} MHz at FINE 1023, "
                        f"so the bands below it were wrongly skipped")
    top = bottom * fine_ranges(bottom, tops)
    if np.any(top <= bottom) or np.any(np.diff(top) <= 0):
        raise PassError("the fitted FINE ranges leave a band that does not rise")
    return {band: {0: float(bottom[band]), blocks.FINE_TOP: float(top[band])}
            for band in range(blocks.BAND_TOP + 1)}


def fine_ranges(bottom, tops, tolerance=blocks.BANK_TOLERANCE):
    """FINE 1023 over FINE 0 for all 64 bands, a line in the band code through the bands read."""
    bands = sorted(tops)
    ratios = np.array([tops[band] / bottom[band] for band in bands])
    if np.any(ratios <= 1):
        raise PassError("FINE 1023 does not lie above FINE 0")
    if len(bands) == 1:
        return np.full(bottom.size, ratios[0])
    line = np.polynomial.Polynomial.fit(bands, ratios, 1)
    miss = np.abs(line(np.array(bands)) / ratios - 1)
    if np.max(miss) > tolerance:
        raise PassError(f"the FINE range of band {bands[int(np.argmax(miss))]} lies "
                        f"{100 * np.max(miss):.2f}% off the line through the others")
    return line(np.arange(bottom.size))


def law_miss(law, measured):
    """Largest relative miss of a band's law table against its own long-hold reads."""
    return max(abs(law[code] / measured[code] - 1) for code in law if code in measured)


def centre_code(table, target):
    """FINE for the target on the line through a band's two end points."""
    low, high = table[0], table[blocks.FINE_TOP]
    code = (target - low) / (high - low) * blocks.FINE_TOP
    return int(round(min(max(code, blocks.GAIN_SWING), blocks.FINE_TOP - blocks.GAIN_SWING)))


# ----------------------------------------------------------------------------
# The loop's band and the divider
# ----------------------------------------------------------------------------

def divider_deck(env):
    """Bias and DCO with their phase loads, the real divider in place of its load on P0.

    HOLD is held low, as the SYNC one-shot leaves it in operation, and DIV
    carries the DTC's input and the one-shot's pin, as in the divider bench.
    """
    lines = blocks.dco_top(env)
    stand_in = "Xrx_mmd VDD VSS P0 rx_mmd phase_rx"
    if stand_in not in lines:
        raise PassError("the DCO deck has no divider load on P0 to replace")
    codes = " ".join(f"{net}_d" for name in ("band", "fine", "m") for net in blocks.bus(name))
    old_codes = " ".join(f"{net}_d" for name in ("band", "fine") for net in blocks.bus(name))
    result = []
    for line in lines:
        if line.startswith(".subckt start ") or line.startswith("Xtop "):
            if not line.endswith(old_codes + (" start" if line.startswith("Xtop ") else "")):
                raise PassError(f"unexpected line in the DCO deck: {line}")
            line = line.replace(old_codes, codes)
        if line == stand_in:
            result += [
                *[f"Xb_{net} {net}_d VSS VSS VDDL VDDL {net} sky130_fd_sc_hd__buf_2" for net in blocks.bus("m")],
                "Xmmd VDD VSS P0 " + " ".join(blocks.bus("m")) + " HOLD DIV mmd",
                "Vhold HOLD VSS 0",
                "Xrx_div VDD VSS DIV rx_div phase_rx",
                "Xdiv_k DIV VSS VSS VDD VDD div_k sky130_fd_sc_hd__buf_1",
                "Cw_div DIV VSS 4f",
            ]
            continue
        result.append(line)
    return result


def divider_state(env):
    """.ic lines for the divider, its code buffers and its loads.

    The divider's latches left the whole deck's operating point to dynamic
    gmin stepping, which took about 30 CPU seconds. The divider alone, with
    P0 held high as the ring's start holds it, converges at once, and its
    node voltages then hold the divider during the whole deck's operating
    point.
    """
    codes = " ".join(f"{net}_d" for net in blocks.bus("m"))
    lines = [
        "* start state of the divider",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".subckt start VDD VSS P0 " + codes,
        *[f"Xb_{net} {net}_d VSS VSS VDD VDD {net} sky130_fd_sc_hd__buf_2" for net in blocks.bus("m")],
        "Xmmd VDD VSS P0 " + " ".join(blocks.bus("m")) + " HOLD DIV mmd",
        "Vhold HOLD VSS 0",
        "Xrx_div VDD VSS DIV rx_div phase_rx",
        "Xdiv_k DIV VSS VSS VDD VDD div_k sky130_fd_sc_hd__buf_1",
        "Cw_div DIV VSS 4f",
        ".ends",
        "Vdd VDD 0 {vdd}",
        "Vp0 P0 0 {vdd}",
        *[f"V_{net} {net}_d 0 {env['vdd'] * ((DIVIDER_M >> (len(blocks.bus('m')) - 1 - position)) & 1):.4f}"
          for position, net in enumerate(blocks.bus("m"))],
        "Xtop VDD 0 P0 " + codes + " start",
        ".options klu",
        ".op",
    ]
    text = blocks.ngspice(env, "start_divider", lines + blocks.control(["run", "print all"]))
    return divider_ic(text)


def divider_ic(text):
    """.ic lines from the divider's printed operating point.

    P0 is left to the ring's start and HOLD to its source, and the kit
    cells' own internal nodes to the solver.
    """
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(xtop\.[\w.]+) = ([-+0-9.eE]+)$", line.strip())
        if match and match.group(1) not in ("xtop.p0", "xtop.hold"):
            values[match.group(1)] = float(match.group(2))
    if not any(node.startswith("xtop.xmmd.") for node in values):
        raise PassError("the divider's operating point printed no node of the divider")
    return [f".ic v({node})={value:.5f}" for node, value in sorted(values.items())]


def divider_run(env, ic, band, centre):
    """Clock-to-output of the divider from the DCO's own P0 at the loop's code."""
    schedule = [(0.0, {"band": band, "fine": centre, "m": DIVIDER_M})]
    saved = ["v(xtop.p0)", "v(xtop.div)"]
    lines = ["* DCO at the loop's code with the divider"] + divider_deck(env)
    lines += blocks.code_sources(schedule, env["vdd"], names=("band", "fine", "m"))
    lines += ic + divider_state(env) + [".save " + " ".join(saved)]
    lines += blocks.transient(DIVIDER_STOP, 1 / (1.2e9 * blocks.STEPS_PER_DCO))
    lines += blocks.control(["run", "wrdata divider.dat " + " ".join(saved)])
    blocks.ngspice(env, "divider", lines)
    data = blocks.written(env, "divider", saved)
    level = env["vdd"] / 2
    p0 = measure.crossings(data["time"], data["v(xtop.p0)"], level)
    div = measure.crossings(data["time"], data["v(xtop.div)"], level)
    return divider_timing(p0, div, DIVIDER_M)


def divider_timing(p0, div, modulus):
    """Median clock-to-output from the launching P0 edge, and cycles off the modulus."""
    counts, delays = measure.divider_cycles(p0, div)
    div = div[div > p0[0]]
    kept = div[:-1] >= DIVIDER_FROM
    if np.sum(kept) < DIVIDER_CYCLES:
        raise PassError(f"the divider run gave {int(np.sum(kept))} whole DIV cycles, "
                        f"{DIVIDER_CYCLES} are needed")
    wrong = int(np.sum(counts[kept] != modulus))
    return {"clock_to_output": float(np.median(delays[:-1][kept])), "count_errors": wrong}


def loop_band_schedule(band, centre):
    """Holds at FINE 0, 1023 and 512, then the gain codes once a reference period."""
    schedule, time = [], 0.0
    for code in HOLD_CODES:
        schedule.append((time, {"band": band, "fine": code}))
        time += HOLD
    codes = blocks.gain_codes(centre)
    start = time + GAIN_LEAD * PERIOD
    schedule.append((time, {"band": band, "fine": centre}))
    for cycle, code in enumerate(codes):
        schedule.append((start + cycle * PERIOD, {"band": band, "fine": code}))
    return schedule, codes, start, start + len(codes) * PERIOD


def loop_band(env, ic, band, centre, gain=True):
    """Fine table and phase spacing in the loop's band, and with gain its realised gain."""
    schedule, codes, start, stop = loop_band_schedule(band, centre)
    if not gain:
        schedule, stop = schedule[:len(HOLD_CODES)], len(HOLD_CODES) * HOLD
    phases = [f"v(xtop.p{k})" for k in range(8)]
    lines = ["* DCO in the loop's band"] + blocks.dco_top(env)
    lines += blocks.code_sources(schedule, env["vdd"], names=("band", "fine"))
    lines += ic + [".save " + " ".join(phases)]
    # a little past the last segment, so that its end lies between edges
    lines += blocks.transient(stop + 2e-9, 1 / (1.2e9 * blocks.STEPS_PER_DCO))
    lines += blocks.control(["run", "wrdata loop_band.dat " + " ".join(phases)])
    blocks.ngspice(env, "loop_band", lines)
    data = blocks.written(env, "loop_band", phases)

    edges = [measure.crossings(data["time"], data[phase], env["vdd"] / 2) for phase in phases]
    holds = [index * HOLD for index in range(1, len(HOLD_CODES))]
    table = dict(zip(HOLD_CODES[1:], blocks.segment_frequencies(edges[0], holds, HOLD, HOLD_SETTLE)))
    spacing = blocks.phase_spacing(edges, holds[-1] + HOLD_SETTLE, holds[-1] + HOLD)
    result = {"table": table, "spacing": spacing}
    if gain:
        result.update(fine_gain(edges[0], codes, start + blocks.code_delay(env), centre))
        result["realised_gain"] = result["same_cycle_hz"] / blocks.table_slope(table, centre)
        result["next_gain"] = result["next_cycle_hz"] / blocks.table_slope(table, centre)
    return result


def fine_gain(p0, codes, start, centre):
    """Same-period and next-period gain of FINE stepped once a reference period.

    start is the first code's arrival at the DCO.
    """
    bounds = start + PERIOD * np.arange(len(codes) + 1)
    bounds = bounds[bounds < p0[-1]]
    frequencies = measure.interval_frequencies(p0, bounds)
    used = np.asarray(codes[:frequencies.size], dtype=float)
    # the ring still creeps from the hold before, so a drift is fitted too
    lags = measure.lagged_gain(used, frequencies, lags=2, trend=True)
    if lags[0] <= 0:
        raise PassError("FINE stepped at the reference rate does not raise the frequency")
    return {"same_cycle_hz": float(lags[0]), "next_cycle_hz": float(lags[1]), "centre": centre}


# ----------------------------------------------------------------------------
# TDC sweep
# ----------------------------------------------------------------------------

def tdc_skews(expected):
    """Rising skews that pass the outer expected thresholds by the margin, first one read twice."""
    span = max(abs(value) for value in expected) + TDC_MARGIN
    count = int(np.ceil(2 * span / TDC_GRID)) + 1
    grid = np.linspace(-span, span, count)
    return [float(grid[0])] + [float(value) for value in grid]


def tdc_thresholds(env, skews):
    """Thresholds and step of the TDC from a skew sweep at its pins, as in the loop's pass."""
    return blocks.tdc_sweep(env, skews, TDC_STEP)


# ----------------------------------------------------------------------------
# The pass
# ----------------------------------------------------------------------------

def dtc_tables(env, params, target=TARGET):
    """DTC fine table and offset from its own bit weights at the target."""
    period = 1 / target
    sequence, measured = dtc_pass.run(env, period)
    table, checks = dtc_pass.fine_table(sequence, measured)
    params["dtc"]["fine_ps"] = table
    # FB follows the launching P0 edge by (4 + CSEL) T/8 and the offset
    params["dtc"]["offset_ps"] = checks["delay_ps"] - (1 - dtc_pass.CLOCK_TO_DIV) * period * 1e12
    line = np.arange(256) * table[-1] / 255
    return {
        "dtc_step_ps":          table[-1] / 255,
        "dtc_inl_ps":           float(np.max(np.abs(np.array(table) - line))),
        "dtc_msb_weight_ps":    float(checks["weights_ps"][-1]),
        "dtc_superposition_ps": float(checks["superposition_ps"]),
    }


def dco_params(params, tables, spacing):
    bands = {}
    for band in sorted(tables):
        table = tables[band]
        codes = sorted(table)
        bands[str(band)] = {"fine": codes, "mhz": [round(table[code] / 1e6, 5) for code in codes]}
    params["dco"]["bands"] = bands
    params["dco"]["phase_error_ps"] = [round(value * 1e12, 4) for value in spacing]


def loop_band_for(reach, target, nearest=False):
    """Band for the target, and whether it covers the target.

    With nearest, a band set that misses the target gives the band whose
    FINE range ends nearest to it, so that a mismatch sample can still be
    measured; otherwise it fails.
    """
    covering = [band for band, table in reach.items() if table[0] < target < table[blocks.FINE_TOP]]
    if covering:
        return blocks.pick_band(reach, target), True
    if not nearest:
        raise PassError(f"no band covers {target / 1e6:.1f} MHz")
    return min(reach, key=lambda band: min(abs(reach[band][0] - target),
                                           abs(reach[band][blocks.FINE_TOP] - target))), False


def measure_corner(env, divider=True, tdc=True, target=TARGET, nearest=False):
    """Parameters of the corner, with the figures that the pass itself prints.

    The DCO, its phase spacing and the DTC are always measured. With
    divider, FINE is also stepped at the reference rate in the loop's band
    and the divider is run on P0; with tdc, the TDC thresholds are swept.
    With nearest, a band set that misses the target is read in its nearest
    band, and target_covered is printed as 0.
    """
    params = schema.default_params(env["corner"] if env["corner"] in schema.CORNERS else "typical")
    params["corner"] = env["corner"]
    figures = {}

    ic = blocks.dco_state(env, blocks.MIDDLE_BAND, blocks.MIDDLE_FINE)
    tables = band_tables(env, ic)
    reach = {band: table for band, table in tables.items()
             if table[blocks.FINE_TOP] >= LOW_EDGE and table[0] <= HIGH_EDGE}
    if not reach:
        raise PassError("no band reaches 600 to 800 MHz")
    band, covered = loop_band_for(reach, target, nearest)
    figures["target_covered"] = int(covered)
    centre = centre_code(reach[band], target)
    loop = loop_band(env, ic, band, centre, gain=divider)
    # the loop's band is read with long holds, which checks the law in a band
    # that it was not fitted to unless the band is one of its own
    miss = law_miss(tables[band], loop["table"])
    if miss > blocks.BANK_TOLERANCE:
        raise PassError(f"the bank law misses the loop's band {band} by {100 * miss:.2f}%")
    figures["bank_law_miss_pct"] = 100 * miss
    if divider:
        timing = divider_run(env, ic, band, centre)
        params["dco"]["realised_gain"] = round(loop["realised_gain"], 4)
        params["dco"]["next_gain"] = round(loop["next_gain"], 4)
        params["mmd"]["clock_to_output_ps"] = round(timing["clock_to_output"] * 1e12, 2)
        figures.update({
            "realised_gain":         loop["realised_gain"],
            "same_cycle_khz":        loop["same_cycle_hz"] / 1e3,
            "next_cycle_khz":        loop["next_cycle_hz"] / 1e3,
            "clock_to_output_ps":    timing["clock_to_output"] * 1e12,
            "divider_count_errors":  timing["count_errors"],
        })
    table, spacing = loop["table"], loop["spacing"]
    tables[band] = table
    dco_params(params, blocks.shaped_tables(tables, band), spacing)
    figures.update({"loop_band": band, "reach_bands": len(reach),
                    "dco_spacing_ps": float(np.max(np.abs(spacing))) * 1e12})

    figures.update(dtc_tables(env, params, target))
    if tdc:
        # the sweep is placed on the defaults' thresholds, and a level that
        # it does not cross fails the run
        expected = [value * 1e-12 for value in params["tdc"]["thresholds_ps"]]
        found = tdc_thresholds(env, tdc_skews(expected))
        params["tdc"]["thresholds_ps"] = [round(value * 1e12, 3) for value in found["thresholds"]]
        figures["tdc_step_ps"] = found["step"] * 1e12
    schema.validate(params)
    return params, figures
