# ============================================================================
# blocks.py  Trimmed pass over the blocks at one corner
# ============================================================================

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ustix import cosim, measure
from ustix.loop import first_steady, kp_ki_codes, open_loop_fine

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import params as model_params  # noqa: E402

PARTS = ("dco", "top", "dtc", "tdc")

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

F_REF          = 100e6
STEPS_PER_DCO  = 50               # trap steps a DCO cycle
EDGE           = 50e-12           # code source edges before the kit buffers
REF_EDGE       = 150e-12          # reference source rise and fall
POWER_RAMP     = 2e-9             # supply rise of the power-up run
RESET_HOLD     = 1e-9             # analog reset low at the start of a run without the logic
POWER_RUN      = 10e-9            # power-up run that gives the latches' state
FINE_TOP       = 1023
BAND_BITS      = 6
BAND_TOP       = (1 << BAND_BITS) - 1
MIDDLE_BAND    = 32
MIDDLE_FINE    = 512

# DCO runs: a coarse sweep at FINE 512, the bands near the channel at FINE 0
# and 1023, then the loop's band at three codes. A band's segment holds
# READ_CYCLES periods at the slowest frequency that it can have at any corner,
# a bank law through FLOOR_HZ at band 0 and FINE 0 spanning FLOOR_SPAN.
DCO_SEGMENT    = 5e-9
DCO_SETTLE     = 1.5e-9
READ_CYCLES    = 3
FLOOR_HZ       = 180e6
FLOOR_SPAN     = 3.0
COARSE_BANDS   = (16, 24, 32, 40, 48, 56, BAND_TOP)
NEAR_BANDS     = 2                # bands read either side of the predicted one
BANK_TOLERANCE = 0.01             # largest miss of the bank law, relative
COARSE_MISS    = 0.04             # the coarse sweep's law, about one band step
RANGE_FLOOR    = 0.8              # FINE 0 over FINE 512, least at any corner
FINE_SEGMENT   = 12e-9            # the loop's band, one code
FINE_SETTLE    = 6e-9

# Top-level run with the logic: the preset held past the first steady FB
# edge, then FINE stepped at the reference rate around it
GAIN_CYCLES    = 7
GAIN_SWING     = 16               # FINE codes either side of the centre
GAIN_TAIL      = 1                # reference cycles after the last step
RELEASE        = 10e-9            # RESETB rises here, after the register writes
HCLK_PERIOD    = 1e-9             # host writes within the first reference cycle
HOLD_CYCLES    = 8                # reference cycles at the preset after release
OPEN_SETTLE    = 10e-9            # DCO's rate at the preset read from this long after release
RESET_BAND     = 52               # the logic's register reset values
RESET_FINE     = 560

# DTC run: ideal phases and DIV at the target frequency
DTC_MODULUS    = 5
DTC_DIV_DELAY  = 0.25             # DIV after its launching P0 edge, in DCO periods
DTC_PHASE_EDGE = 40e-12
DTC_SETTLE     = 1                # DIV cycles before the first one read
FSEL_BITS      = 8
CSEL_CODES     = 16
PHASE_PATHS    = 8

# TDC run: one skew a reference cycle
TDC_SKEW_SPAN  = 420e-12          # past the slow corner's outer thresholds, about 300 ps out
TDC_SKEW_STEP  = 15e-12
TDC_RAMP_SPAN  = 110e-12          # middle thresholds, about 2.5 slow-corner steps either side
TDC_RAMP_STEP  = 4e-12
TDC_RAMP_TSTEP = 25e-12           # largest time step of the sweep
TDC_LEVELS     = 14
TDC_READ       = 8e-9             # Q read after each FB edge, past the retiming rank
TDC_HIGH       = 4e-9             # FB high time, as the DTC output


class BenchError(RuntimeError):
    """A simulation that failed or gave nothing to measure."""


# ----------------------------------------------------------------------------
# Environment and simulator
# ----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names no file")
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["dir"] = Path(env["SIGNOFF_DIR"])
    env["corner"] = env["SIGNOFF_CORNER"]
    return env


# The kit's ngspice settings, for runs that signoff does not start itself
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck"]


def fatal(line):
    """A log line that voids a run.

    The kit's poly resistors overflow a power in their body-effect source
    on the first Newton step of an operating point, which ngspice reports
    as an error and then recovers from, so that message alone is let pass.
    """
    text = line.strip().lower()
    if text.startswith("error") and "out of range for ^" in text:
        return False
    return (text.startswith(("error", "fatal")) or "simulation interrupted" in text
            or "timestep too small" in text or "could not find" in text)


def spiceinit(env):
    init = env["dir"] / ".spiceinit"
    if not init.exists():
        init.write_text("\n".join(SPICEINIT) + "\n")


# CPU seconds of each finished ngspice run, by deck name
RUN_CPU = {}


def ngspice(env, name, lines):
    spiceinit(env)
    path = env["dir"] / f"{name}.sp"
    log = env["dir"] / f"{name}.log"
    errors = env["dir"] / f"{name}.stderr"
    path.write_text("\n".join(lines) + "\n")
    # the run is reaped with wait4, so that its own CPU time can be kept
    with open(errors, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name, "-o", log.name], cwd=env["dir"],
                                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=stream)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    RUN_CPU[name] = RUN_CPU.get(name, 0.0) + usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace") if log.exists() else ""
    failed = process.returncode != 0 or any(fatal(line) for line in text.splitlines())
    if failed:
        tail = "\n".join(text.splitlines()[-20:])
        stderr = errors.read_text(errors="replace")[-2000:]
        raise BenchError(f"ngspice failed on {name} (exit {process.returncode}):\n{tail}\n{stderr}")
    return text


def control(commands, xspice=False):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if xspice:
        # XSPICE devices otherwise cut trtol to 1 and double the time points
        lines.append("set xtrtol=7")
    return lines + commands + [".endc", ".end"]


# The top level's operating point, with every named node held by its .ic,
# fails direct Newton iteration after several CPU minutes and then converges
# by gmin stepping, so its runs go straight to gmin stepping.
TOP_OPTIONS = "klu noopiter"


def transient(stop, step, start=0.0, uic=False, options="klu"):
    """Trapezoidal run to a little past stop, with step as the largest step.

    A stop time on a whole number of largest steps left ngspice a last step
    of about 1e-23 s at the slow corner, which failed as "timestep too small"
    after the whole run; stopping 0.37 of a step later avoids that step.
    """
    return [f".options method=trap {options}".rstrip(),
            f".tran {step:.4e} {stop + 0.37 * step:.6e} {start:.6e} {step:.4e}" + (" uic" if uic else "")]


def written(env, name, columns):
    """Columns of a run's wrdata file, with repeated time points dropped.

    ngspice writes two points closer than its printed precision at some
    source breakpoints, which read as the same time; the first is kept.
    """
    data = measure.read_wrdata(env["dir"] / f"{name}.dat")
    missing = [column for column in columns if column not in data]
    if missing:
        raise BenchError(f"{name}.dat lacks {', '.join(missing)}")
    time = data["time"]
    keep = time > np.maximum.accumulate(np.concatenate([[-np.inf], time[:-1]]))
    return {column: values[keep] for column, values in data.items()}


# ----------------------------------------------------------------------------
# Buses and code sources
# ----------------------------------------------------------------------------

BUSES = {
    "band": BAND_BITS,
    "fine": 10,
    "m":    4,
    "csel": 4,
    "fsel": 8,
    "sync": 1,
}
DEFAULTS = {"band": MIDDLE_BAND, "fine": MIDDLE_FINE, "m": 10, "csel": 0, "fsel": 0, "sync": 0}


def bus(name, width=None):
    width = BUSES[name] if width is None else width
    if width == 1:
        return [name]
    return [f"{name}{bit}" for bit in range(width - 1, -1, -1)]


def code_sources(schedule, vdd, suffix="_d", names=None):
    """PWL sources on the code nets from a list of (start, {bus: value})."""
    lines = []
    for name, width in BUSES.items():
        if names is not None and name not in names:
            continue
        for position, net in enumerate(bus(name)):
            bit = width - 1 - position
            points = []
            level_before = None
            for start, codes in schedule:
                level = vdd * ((dict(DEFAULTS, **codes)[name] >> bit) & 1)
                if level_before is None:
                    points.append((0.0, level))
                elif level != level_before:
                    points += [(start, level_before), (start + EDGE, level)]
                level_before = level
            if len(points) == 1:
                lines.append(f"V_{net} {net}{suffix} 0 {points[0][1]:.4f}")
                continue
            # edges meant to coincide must print alike, or ngspice takes two
            # breakpoints under 1 fs apart and restarts from a tiny step at each
            text = " ".join(f"{t:.15e} {v:.4f}" for t, v in points)
            lines.append(f"V_{net} {net}{suffix} 0 PWL({text})")
    return lines


# ----------------------------------------------------------------------------
# Start state: bias and DCO from their operating point, ring on one side
# ----------------------------------------------------------------------------

def ring_ic(env):
    """The ring held on one side, so that it starts at once."""
    return [f".ic v(xtop.p{k})={env['vdd'] if k in (0, 5, 6, 7) else 0.0:.3f}" for k in range(8)]


def operating_point(env, name, lines):
    """Node voltages from an operating point, read from ngspice's print."""
    text = ngspice(env, name, lines + [".options klu", ".op"] + control(["run", "print all"]))
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(xtop\.[\w.]+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if "xtop.ibias" not in values or "xtop.xdco.vbp" not in values:
        raise BenchError(f"the operating point {name} printed no bias node")
    return values


def dco_state(env, band, fine):
    """.ic lines for the bias and DCO alone, under the names of the loop.

    The ring's operating point is its balanced state, so the ring nodes are
    replaced by one side of the oscillation. The DCO's RESETB is held low
    here and in the DCO runs of the pass, which keeps its bias filters
    shorted as they stay through every top-level run, all of which end
    within the shorts' hold after the release.
    """
    codes = dict(DEFAULTS, band=band, fine=fine)
    sources = [
        f"V_{net} {net} 0 {env['vdd'] * ((codes[name] >> (BUSES[name] - 1 - position)) & 1):.4f}"
        for name in ("band", "fine") for position, net in enumerate(bus(name))
    ]
    lines = [
        "* start state of bias and DCO",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".subckt start VDD VSS",
        "Xbias VDD VSS IBIAS IDAC bias",
        "Xdco  VDD VSS IBIAS IDAC " + " ".join(bus("band") + bus("fine"))
        + " " + " ".join(f"P{k}" for k in range(7, -1, -1)) + " VSS dco",
        *sources,
        ".ends",
        "Vdd VDD 0 {vdd}",
        "Xtop VDD 0 start",
    ]
    skip = {f"xtop.{net}" for name in ("band", "fine") for net in bus(name)}
    skip |= {f"xtop.p{k}" for k in range(8)}
    values = operating_point(env, "start_dco", lines)
    return [f".ic v({node})={value:.5f}" for node, value in sorted(values.items()) if node not in skip] + ring_ic(env)


def power_state(env, band, fine):
    """Node voltages of the whole top level shortly after its supplies rise.

    The latches of the divider, DTC and TDC leave ngspice without a direct
    operating point of the whole top level at some corners, so their state
    comes from a power-up instead: supplies and codes ramp from zero in
    POWER_RAMP and every node is saved after POWER_RUN. The bias is still
    far from settled by then; its nodes and the DCO's come from their own
    operating point instead (dco_state).
    """
    codes = dict(DEFAULTS, band=band, fine=fine)
    lines = ["* power-up of the top level"] + loop_top(env, [], ramp=POWER_RAMP)
    lines += [
        f"V_{net} {net}_d 0 PWL(0 0 {POWER_RAMP:.4e} "
        f"{env['vdd'] * ((codes[name] >> (BUSES[name] - 1 - position)) & 1):.4f})"
        for name in BUSES for position, net in enumerate(bus(name))
    ]
    step = 1 / (1.0e9 * STEPS_PER_DCO)
    lines += transient(POWER_RUN, step, start=POWER_RUN - 10 * step, uic=True)
    lines += control(["run", "set filetype=ascii", "write power.raw"])
    ngspice(env, "power", lines)
    state = measure.read_raw_last(env["dir"] / "power.raw")
    # kit cells' own internal nodes carry a '#' and are left to the solver
    return {node: value for node, value in state.items() if node.startswith("xtop.") and "#" not in node}


def loop_state(env, band, fine):
    """.ic lines for every node of the top level that later runs start from.

    Bias and DCO (with the ring on one side) from their own operating point,
    every other node from the power-up. Without uic, ngspice holds each of
    these nodes during the operating point and releases them at the first
    time point, so the operating point only solves the kit cells' internal
    nodes and converges at once at every corner.
    """
    held = {}
    for line in dco_state(env, band, fine):
        match = re.match(r"^\.ic v\(([\w.]+)\)=([-+0-9.eE]+)$", line)
        if not match:
            raise BenchError(f"unreadable start line {line!r}")
        held[match.group(1)] = float(match.group(2))
    powered = power_state(env, band, fine)
    for node in ("xtop.xmmd", "xtop.xdtc", "xtop.xtdc"):
        if not any(name.startswith(node + ".") for name in powered):
            raise BenchError(f"the power-up state holds no node of {node}")
    state = dict(powered, **held)
    return [f".ic v({node})={value:.5f}" for node, value in sorted(state.items())]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def reference_source(edges, vdd_name="{vdd}"):
    """Reference source from its rising-edge times, through 50 ohm.

    An empty list gives a steady 100 MHz clock from time zero.
    """
    if not len(edges):
        period = 1 / F_REF
        return [f"Vref refsrc 0 PULSE(0 {vdd_name} 0 {REF_EDGE:.3e} {REF_EDGE:.3e} "
                f"{0.5 * period - REF_EDGE:.6e} {period:.6e})", "Rref refsrc REF 50"]
    points = [(0.0, "0")]
    for edge in edges:
        start = edge - 0.5 * REF_EDGE
        high = 0.5 / F_REF
        points += [(start, "0"), (start + REF_EDGE, vdd_name),
                   (start + high, vdd_name), (start + high + REF_EDGE, "0")]
    text = " ".join(f"{t:.7e} {v}" for t, v in points)
    return [f"Vref refsrc 0 PWL({text})", "Rref refsrc REF 50"]


def loop_top(env, reference, ramp=None, reset=None):
    """The analog top level, the reference through 50 ohm, loads on the outputs.

    reference holds the reference's rising edges at the source. With ramp,
    both supplies rise from zero over that time.
    """
    supply = "{vdd}" if ramp is None else f"PWL(0 0 {ramp:.4e} {{vdd}})"
    reset_source = []
    if reset is None:
        # Without the logic the analog reset is held for RESET_HOLD, which
        # clears the SYNC one-shot as a power-up does
        reset = "resetb_d"
        reset_source = [f"Vrstb resetb_d 0 PWL(0 0 {RESET_HOLD:.4e} 0 {RESET_HOLD + EDGE:.4e} {{vdd}})"]
    codes = [f"{net}_d" for name in BUSES for net in bus(name)]
    q = [f"q{bit}_d" for bit in range(13, -1, -1)]
    return [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'blocks' / 'ustix_top.spice'}",
        "",
        "* supplies: analog blocks on VDD, kit buffers on VDDL",
        f"Vdd  VDD  0 {supply}",
        f"Vddl VDDL 0 {supply}",
        "",
        "Xtop VDD VDDL 0 REF OUTP OUTN ckfb_d " + " ".join(codes + q + [reset, "ckr_d"]) + " ustix_top",
        *reset_source,
        "Cload_p OUTP 0 100f",
        "Cload_n OUTN 0 100f",
        "",
        *reference_source(reference),
        "",
    ]


def dco_top(env):
    """Bias and DCO with the phase loads that the loop puts on them."""
    return [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "Vdd  VDD  0 {vdd}",
        "Vddl VDDL 0 {vdd}",
        ".subckt start VDD VDDL VSS " + " ".join(f"{net}_d" for name in ("band", "fine") for net in bus(name)),
        "Xbias VDD VSS IBIAS IDAC bias",
        "Xdco  VDD VSS IBIAS IDAC " + " ".join(bus("band") + bus("fine"))
        + " " + " ".join(f"P{k}" for k in range(7, -1, -1)) + " VSS dco",
        *[f"Xb_{net} {net}_d VSS VSS VDDL VDDL {net} sky130_fd_sc_hd__buf_2"
          for name in ("band", "fine") for net in bus(name)],
        "* the divider, DTC and output buffer inputs",
        *[f"Xrx{k} VDD VSS P{k} rx{k} phase_rx" for k in range(8)],
        "Xrx_mmd VDD VSS P0 rx_mmd phase_rx",
        "Xrx_outp VDD VSS P0 rx_outp phase_rx",
        "Xrx_outn VDD VSS P4 rx_outn phase_rx",
        *[f"Cw_p{k} P{k} VSS 5f" for k in range(8)],
        ".ends",
        "Xtop VDD VDDL 0 " + " ".join(f"{net}_d" for name in ("band", "fine") for net in bus(name)) + " start",
    ]


# ----------------------------------------------------------------------------
# DCO: every band at three FINE codes
# ----------------------------------------------------------------------------

def dco_deck(env, ic, name, segments, length):
    """One DCO run over (band, FINE) segments; returns every phase's edges.

    length is one segment length for all, or a list of one length a segment.
    """
    lengths = [length] * len(segments) if np.isscalar(length) else list(length)
    if len(lengths) != len(segments):
        raise BenchError(f"{len(segments)} segments with {len(lengths)} lengths")
    starts = np.concatenate([[0.0], np.cumsum(lengths)])
    schedule = [(float(start), {"band": band, "fine": fine}) for start, (band, fine) in zip(starts, segments)]
    # a little past the last segment, so that its end lies between edges
    stop = float(starts[-1]) + 2e-9
    phases = [f"v(xtop.p{k})" for k in range(8)]
    lines = [f"* DCO {name}"] + dco_top(env)
    lines += code_sources(schedule, env["vdd"], names=("band", "fine"))
    lines += ic + [".save " + " ".join(phases)]
    lines += transient(stop, 1 / (1.2e9 * STEPS_PER_DCO))
    lines += control(["run", f"wrdata {name}.dat " + " ".join(phases)])
    ngspice(env, name, lines)
    data = written(env, name, phases)
    return [measure.crossings(data["time"], data[phase], env["vdd"] / 2) for phase in phases]


def segment_length(band, floor=None):
    """Segment of a band sweep that holds READ_CYCLES periods at the band's floor.

    Without a floor of its own, the band's floor is the bank law through
    FLOOR_HZ at band 0.
    """
    if floor is None:
        units = BAND_TOP / (FLOOR_SPAN - 1)
        floor = FLOOR_HZ * (units + BAND_TOP) / (units + BAND_TOP - band)
    return max(DCO_SEGMENT, READ_CYCLES / floor)


def band_sweep(env, ic, name, segments, floors=None):
    """Frequency of each (band, FINE) segment of one DCO run, in order.

    The first segment is run twice and read the second time, so that every
    read follows a single code step. floors may give the least frequency
    of some bands, from an earlier read, to shorten their segments.
    """
    floors = floors or {}
    runs = [segments[0]] + list(segments)
    lengths = [segment_length(band, floors.get(band)) for band, _ in runs]
    edges = dco_deck(env, ic, name, runs, lengths)
    starts = np.cumsum(lengths)[:-1]
    return settled_frequencies(edges[0], starts, lengths[1:])


def settled_frequencies(edges, starts, lengths):
    """Frequency of a clock in each segment from its whole periods after the first.

    The first edge after a code step ends a cycle begun on the old code and
    the next ends a cycle that the bank's switching still pulls by up to
    0.8%, so the periods from the second edge on are read; the segment must
    hold three edges or more.
    """
    edges = np.asarray(edges, dtype=float)
    frequencies = []
    for start, length in zip(starts, lengths):
        inside = edges[(edges > start) & (edges < start + length)]
        if inside.size < 3:
            raise measure.MeasureError(f"{inside.size} edges in the segment at {1e9 * start:.2f} ns, "
                                       f"three are needed")
        frequencies.append(float((inside.size - 2) / (inside[-1] - inside[1])))
    return frequencies


def band_reads(env, ic, name, bands, fine, floors=None):
    """Frequency of each band at one FINE code, from one DCO run."""
    return dict(zip(bands, band_sweep(env, ic, name, [(band, fine) for band in bands], floors)))


def dco_run(env, ic, target):
    """Band tables near the target, and FINE 0, 512 and 1023 in the loop's band.

    A coarse sweep at FINE 512 places the bank law, which predicts the band
    centred on the target; that band and NEAR_BANDS either side are read at
    FINE 0 and 1023. A band or FINE step leaves the frequency creeping by
    up to 0.5% over the next 5 ns, so these sweeps read it to that accuracy
    only. The band picked for the target is run again with a long hold
    before each code, and its phase spacing is read at FINE 512.
    """
    coarse = band_reads(env, ic, "bands_coarse", list(COARSE_BANDS), MIDDLE_FINE)
    # the coarse law only places the near bands, so it may miss by a band step
    law = bank_law(coarse, tolerance=COARSE_MISS)
    predicted = int(np.argmin(np.abs(law - target)))
    near = list(range(max(predicted - NEAR_BANDS, 0), min(predicted + NEAR_BANDS, BAND_TOP) + 1))
    # FINE 0 lies at most RANGE_FLOOR below FINE 512, and FINE 1023 above FINE 0
    floors = {band: RANGE_FLOOR * float(law[band]) for band in near}
    bottoms = band_reads(env, ic, "bands_bottom", near, 0, floors)
    tops = band_reads(env, ic, "bands_top", near[::-1], FINE_TOP, bottoms)
    tables = {band: {0: bottoms[band], FINE_TOP: tops[band]} for band in near}
    band = pick_band(tables, target)

    codes = [0, 0, MIDDLE_FINE, FINE_TOP]
    edges = dco_deck(env, ic, "fine", [(band, code) for code in codes], FINE_SEGMENT)
    starts = [index * FINE_SEGMENT for index in range(1, len(codes))]
    frequencies = segment_frequencies(edges[0], starts, FINE_SEGMENT, FINE_SETTLE)
    tables[band] = dict(zip(codes[1:], frequencies))
    miss = abs(law[band] / tables[band][MIDDLE_FINE] - 1)
    if miss > BANK_TOLERANCE:
        raise BenchError(f"the bank law misses band {band} at FINE {MIDDLE_FINE} by {100 * miss:.2f}%")
    spacing = phase_spacing(edges, starts[1] + FINE_SETTLE, starts[1] + FINE_SEGMENT)
    return tables, spacing, band


# ----------------------------------------------------------------------------
# Bank law
# ----------------------------------------------------------------------------

def band_bits(bands):
    bands = np.asarray(bands, dtype=int)
    return (bands[:, None] >> np.arange(BAND_BITS)) & 1


def bank_design(bands, per_bit):
    """Columns of the period's law: a constant and the switched-off units."""
    off = 1 - band_bits(bands)
    if per_bit:
        return np.column_stack([np.ones(len(bands)), off])
    return np.column_stack([np.ones(len(bands)), off @ (1 << np.arange(BAND_BITS))])


def bank_law(frequencies, per_bit=None, tolerance=BANK_TOLERANCE):
    """Frequency of every band at one FINE code from the bands read.

    The bank's capacitance is linear in its switched units, so the period
    is a constant plus a weight for each unit that is switched off, and
    f = A/(C0 + (63 - b) Cu) for an exact binary bank. Each bit gets its own
    weight where the bands read set every bit apart (per_bit None picks
    that when it can), otherwise the weights are binary. A band read that
    the fitted law misses by more than tolerance fails.
    """
    bands = sorted(frequencies)
    if len(bands) < 3 or any(not 0 <= band <= BAND_TOP for band in bands):
        raise BenchError("the bank law needs three bands or more within 0 to 63")
    values = np.array([frequencies[band] for band in bands], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError("a band read gave no frequency")
    if per_bit is None:
        per_bit = np.linalg.matrix_rank(bank_design(bands, True)) == BAND_BITS + 1 \
            and len(bands) > BAND_BITS + 2
    design = bank_design(bands, per_bit)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise BenchError("the bands read do not set the bank's weights apart")
    weights, *_ = np.linalg.lstsq(design, 1 / values, rcond=None)
    miss = np.abs(values * (design @ weights) - 1)
    if np.max(miss) > tolerance:
        worst = bands[int(np.argmax(miss))]
        raise BenchError(f"the bank law misses band {worst} by {100 * np.max(miss):.2f}%")
    periods = bank_design(np.arange(BAND_TOP + 1), per_bit) @ weights
    if np.any(periods <= 0) or np.any(np.diff(periods) >= 0):
        raise BenchError("the fitted bank law does not rise with the band code")
    return 1 / periods


def segment_frequencies(edges, starts, length, settle):
    """Mean frequency of a clock over each segment, after settle into it.

    The window ends on the segment's last edge, because the bracket past it
    would hold the disturbed cycle of the next code. Its start is placed by
    the clock's interpolated phase, so a slow band with a single whole cycle
    after settling is still measured.
    """
    edges = np.asarray(edges, dtype=float)
    frequencies = []
    for start in starts:
        inside = edges[(edges > start + settle) & (edges < start + length)]
        if inside.size == 0:
            raise measure.MeasureError(f"no edge between {1e9 * (start + settle):.2f} and "
                                       f"{1e9 * (start + length):.2f} ns")
        frequencies.append(float(measure.interval_frequencies(edges, [start + settle, inside[-1]])[0]))
    return frequencies


def phase_spacing(edges, start, stop):
    """Mean error of each phase's edge against k*T/8 after P0, over a window."""
    p0 = edges[0][(edges[0] >= start) & (edges[0] < stop)]
    if p0.size < 3:
        raise measure.MeasureError("too few P0 edges for the phase spacing")
    period = (p0[-1] - p0[0]) / (p0.size - 1)
    errors = np.zeros(8)
    for k in range(1, 8):
        later = edges[k][(edges[k] >= p0[0]) & (edges[k] < p0[-1])]
        if later.size < 1:
            raise measure.MeasureError(f"no edge of P{k} in the spacing window")
        offset = np.array([edge - p0[p0 <= edge][-1] for edge in later])
        errors[k] = float(np.mean(offset)) - k * period / 8
    return errors


def shaped_tables(tables, band):
    """Tables whose two-point bands take the FINE shape of the band read at more codes.

    FINE moves the frequency by a share of the band's own frequency in every
    band, so its bow is the same throughout the bank. Without it the
    two-point bands would run straight while the loop's band bows, and the
    FINE step between neighbours would come out a third too large on one
    side and too small on the other.
    """
    reference = tables[band]
    low, high = reference[0], reference[FINE_TOP]
    inner = [code for code in sorted(reference) if 0 < code < FINE_TOP]
    shaped = {}
    for other, table in tables.items():
        if set(table) != {0, FINE_TOP} or not inner:
            shaped[other] = dict(table)
            continue
        share = {code: (reference[code] - low) / (high - low) for code in inner}
        span = table[FINE_TOP] - table[0]
        shaped[other] = {0: table[0], **{code: table[0] + share[code] * span for code in inner},
                         FINE_TOP: table[FINE_TOP]}
    return shaped


def reach_bands(tables):
    """Bands whose FINE range lies within reach of 600 to 800 MHz."""
    bands = [band for band, table in tables.items()
             if table[FINE_TOP] >= 600e6 and table[0] <= 800e6]
    if not bands:
        raise BenchError("no band reaches 600 to 800 MHz")
    return sorted(bands)


def pick_band(tables, target):
    """Band whose range is most nearly centred on the target."""
    inside = [band for band, table in tables.items() if table[0] < target < table[FINE_TOP]]
    if not inside:
        raise BenchError(f"no band covers {target / 1e6:.1f} MHz")
    return min(inside, key=lambda band: abs(0.5 * (tables[band][0] + tables[band][FINE_TOP]) - target))


def table_slope(table, code):
    """Slope of the band's table in the segment that holds code, as the model interpolates it."""
    codes = sorted(table)
    index = min(max(int(np.searchsorted(codes, code, side="right")) - 1, 0), len(codes) - 2)
    low, high = codes[index], codes[index + 1]
    return (table[high] - table[low]) / (high - low)


def fine_at(table, target):
    """FINE code for the target from a band's points, by a quadratic through them."""
    codes = sorted(table)
    fit = np.polynomial.Polynomial.fit(codes, [table[code] for code in codes], min(2, len(codes) - 1))
    grid = np.arange(FINE_TOP + 1)
    curve = fit(grid)
    if np.any(np.diff(curve) <= 0) or not (curve[0] <= target <= curve[-1]):
        raise BenchError(f"FINE cannot reach {target / 1e6:.3f} MHz in this band")
    return int(np.argmin(np.abs(curve - target)))


# ----------------------------------------------------------------------------
# Top level: FINE at the reference rate, divider sequence
# ----------------------------------------------------------------------------

def gain_codes(centre, swing=GAIN_SWING):
    """FINE codes, one a reference cycle, either side of the centre.

    The signs follow a 7-long maximal-length sequence, which is balanced
    and leaves each code uncorrelated with the one before, so that the
    same-cycle and next-cycle gains separate cleanly.
    """
    register, signs = 0b100, []
    for _ in range(GAIN_CYCLES):
        signs.append(1 if register & 1 else -1)
        feedback = (register ^ (register >> 1)) & 1
        register = (register >> 1) | (feedback << 2)
    return [int(centre + swing * sign) for sign in signs]


def logic_nodes(sourced=()):
    """Nodes of the logic's ports; the buses named in sourced go to spare nets."""
    nodes = {
        "CKFB":    "ckfb_d",
        "CKR":     "ckr_d",
        "HCLK":    "hclk",
        "RESETB":  "resetb_a",
        "HRESETB": "hresetb",
        "Q":       [f"q{bit}_d" for bit in range(13, -1, -1)],
        "HWRITE":  "hwrite",
        "HADDR":   "haddr",
        "HWDATA":  "hwdata",
        "BAND":    [f"{net}_d" for net in bus("band")],
        "FINE":    [f"{net}_d" for net in bus("fine")],
        "M":       [f"{net}_d" for net in bus("m")],
        "CSEL":    [f"{net}_d" for net in bus("csel")],
        "FSEL":    [f"{net}_d" for net in bus("fsel")],
        "SYNC":    "sync_d",
        "LOCK":    "lock_a",
        "LOL":     "lol_a",
    }
    for name in sourced:
        nodes[name.upper()] = [f"{net}_x" for net in bus(name)]
    return nodes


def logic_lines(registers, sourced=()):
    """The logic, its register writes while RESETB is low, and RESETB."""
    writes = cosim.preset_writes(registers["fcw"], registers["band"], registers["fine"], registers["gain"],
                                 registers["kp"], registers["ki"], registers["tdc"], control=cosim.CLOSE)
    sources, last = cosim.register_sources(writes, HCLK_PERIOD, 0.0)
    if last + HCLK_PERIOD > RELEASE:
        raise BenchError("the register writes do not end before RESETB rises")
    lines = cosim.logic_lines(logic_nodes(sourced), library=cosim.LIBRARY, root=str(ROOT))
    lines += sources
    lines.append(f"Vrst resetb_a 0 PWL(0 0 {RELEASE:.6e} 0 {RELEASE + 100e-12:.6e} {{vdd}})")
    return lines


def preset_times():
    """When the logic's BAND and FINE outputs take their reset values and the written presets.

    The first HCLK edge, with HRESETB low, resets the registers; the preset
    register is written at its own edge of the write sequence.
    """
    order = [address for address, _ in cosim.preset_writes(0, 0, 0, 0, 0, 0, 0)]
    index = order.index(cosim.REGISTERS["PRESET_BAND_FINE"])
    return 0.5 * HCLK_PERIOD + cosim.LOGIC_DELAY, (index + 1.5) * HCLK_PERIOD + cosim.LOGIC_DELAY


def bus_read(data, nets, instants, level):
    value = np.zeros(len(instants), dtype=int)
    for net in nets:
        value = 2 * value + (np.interp(instants, data["time"], data[net]) > level)
    return value


def top_run(env, ic, registers, target):
    """The top level with the logic, BAND and FINE from sources.

    BAND and FINE follow the logic's own reset and preset, so the run
    matches a closed-loop run up to the first steady FB edge, and the
    preset is held a while past it: the DCO's rate there gives the FINE
    that holds the target, and the FB and REF edges place the reference of
    the run in lock. FINE then steps once a reference period, at the
    period boundaries as the logic writes it, while the logic drives the
    divider and the DTC.
    """
    period = 1 / F_REF
    band, preset = registers["band"], registers["fine"]
    reset, preset_at = preset_times()
    start = RELEASE + HOLD_CYCLES * period
    centre = min(max(preset, GAIN_SWING), FINE_TOP - GAIN_SWING)
    codes = gain_codes(centre)
    schedule = [(0.0, {"band": 0, "fine": 0}), (reset, {"band": RESET_BAND, "fine": RESET_FINE}),
                (preset_at, {"band": band, "fine": preset})]
    schedule += [(start + cycle * period, {"band": band, "fine": code}) for cycle, code in enumerate(codes)]
    stop = start + (len(codes) + GAIN_TAIL) * period

    spare = [f"v({net}_x)" for name in ("band", "fine") for net in bus(name)]
    moduli = [f"v({net}_d)" for net in bus("m")]
    saved = ["v(ref)", "v(xtop.fb)", "v(xtop.p0)", "v(xtop.div)"] + moduli + spare
    lines = ["* top level with the logic, FINE at the reference rate"] + loop_top(env, [], reset="resetb_a")
    lines += logic_lines(registers, sourced=("band", "fine"))
    lines += code_sources(schedule, env["vdd"], names=("band", "fine"))
    lines += ic + [".save " + " ".join(saved)]
    lines += transient(stop, 1 / (target * STEPS_PER_DCO), options=TOP_OPTIONS)
    lines += control(["run", "wrdata top.dat " + " ".join(saved)], xspice=True)
    ngspice(env, "top", lines)
    data = written(env, "top", saved)

    level = env["vdd"] / 2
    # the sources must have followed the logic's own BAND and FINE
    band_nets = [f"v({net}_x)" for net in bus("band")]
    fine_nets = [f"v({net}_x)" for net in bus("fine")]
    checks = [(reset - 0.2e-9, 0, 0), (reset + 0.3e-9, RESET_BAND, RESET_FINE),
              (preset_at - 0.2e-9, RESET_BAND, RESET_FINE), (preset_at + 0.3e-9, band, preset)]
    for instant, band_expected, fine_expected in checks:
        read = (int(bus_read(data, band_nets, [instant], level)[0]), int(bus_read(data, fine_nets, [instant], level)[0]))
        if read != (band_expected, fine_expected):
            raise BenchError(f"the logic gave BAND {read[0]} and FINE {read[1]} at {instant * 1e9:.2f} ns, "
                             f"where the top-level run's sources assume {band_expected} and {fine_expected}")

    p0 = measure.crossings(data["time"], data["v(xtop.p0)"], level)
    div = measure.crossings(data["time"], data["v(xtop.div)"], level)
    feedback = measure.crossings(data["time"], data["v(xtop.fb)"], level)
    reference = measure.crossings(data["time"], data["v(ref)"], level)
    after = feedback[feedback > RELEASE]
    first = after[first_steady(after, period)]
    if first + period > start:
        raise BenchError("the first steady FB edge comes too late for the hold at the preset")
    logic_fine = bus_read(data, fine_nets, after, level)
    moved = after[logic_fine != preset]
    if moved.size and moved[0] < first:
        raise BenchError("the logic moved FINE before the first steady FB edge")

    bounds = start + period * np.arange(len(codes) + 1) + code_delay(env)
    bounds = bounds[bounds < p0[-1]]
    frequencies = measure.interval_frequencies(p0, bounds)
    used = np.asarray(codes[:frequencies.size], dtype=float)
    # the ring still creeps from its start state, so a drift is fitted too
    lags = measure.lagged_gain(used, frequencies, lags=2, trend=True)
    local = float(lags.sum())
    if local <= 0 or lags[0] <= 0:
        raise BenchError("FINE stepped at the reference rate does not raise the frequency")
    fine = open_loop_fine(p0, RELEASE + OPEN_SETTLE, start, preset, target, local)

    # each DIV cycle from the first steady FB edge on against the modulus the logic set
    counted = div[(div > first - 0.5 * period) & (div < stop - 0.5 * period)]
    counts, _ = measure.divider_cycles(p0, counted)
    modulus = bus_read(data, moduli, counted[:-1] - 0.2e-9, level)
    _, delays = measure.divider_cycles(p0, div[div > RELEASE])
    return {
        "codes": used,
        "frequencies": frequencies,
        "same_cycle_hz": float(lags[0]),
        "next_cycle_hz": float(lags[1]),
        "preset_hz": float(measure.interval_frequencies(p0, [RELEASE + OPEN_SETTLE, start])[0]),
        "fine": fine,
        "count_errors": int(np.sum(counts != modulus)),
        "counted_cycles": int(counts.size),
        "clock_to_output": float(np.median(delays)),
        "moduli": sorted(set(int(value) for value in modulus)),
        "feedback": feedback,
        "reference": reference,
        "first_edge": float(first),
        "preset_time": preset_at,
        "end": float(data["time"][-1]),
    }


def code_delay(env):
    """Source edge to DCO input, which the frequency intervals are shifted by.

    The kit buffer's delay is small against the period; half the source edge
    and about 100 ps of buffer are taken.
    """
    return 0.5 * EDGE + 100e-12


# ----------------------------------------------------------------------------
# DTC: ideal phases and DIV at the target frequency
# ----------------------------------------------------------------------------

def dtc_codes():
    """(CSEL, FSEL) a DIV cycle: the first eight coarse codes, then every single fine bit.

    CSEL c and c + 8 select the same phase path one DCO cycle apart, so the
    upper eight coarse codes are taken to repeat the errors of the lower.
    """
    coarse = [(code, 0) for code in range(PHASE_PATHS)]
    fine = [(0, 1 << bit) for bit in range(FSEL_BITS)] + [(0, (1 << FSEL_BITS) - 1)]
    return [(0, 0)] * DTC_SETTLE + coarse + fine


def dtc_run(env, frequency, div_delay=None):
    """FB delay from DIV for each code, with ideal phases at one frequency."""
    period = 1 / frequency
    delay = DTC_DIV_DELAY * period if div_delay is None else div_delay
    start = 2e-9
    cycle = DTC_MODULUS * period
    codes = dtc_codes()
    lines = ["* DTC at one frequency", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             "Vdd vdd 0 {vdd}", "Vdtc vdtc 0 {vdd}"]
    for k in range(8):
        lines.append(f"Vp{k} src{k} 0 PULSE(0 {{vdd}} {start + k * period / 8:.15e} {DTC_PHASE_EDGE:.2e} "
                     f"{DTC_PHASE_EDGE:.2e} {period / 2 - DTC_PHASE_EDGE:.15e} {period:.15e})")
        lines.append(f"Xbp{k} src{k} 0 0 vdd vdd p{k} sky130_fd_sc_hd__buf_2")
    lines.append(f"Vdiv divs 0 PULSE(0 {{vdd}} {start + delay:.15e} {DTC_PHASE_EDGE:.2e} {DTC_PHASE_EDGE:.2e} "
                 f"{3 * period - DTC_PHASE_EDGE:.15e} {cycle:.15e})")
    lines.append("Xbdiv divs 0 0 vdd vdd div sky130_fd_sc_hd__buf_2")

    # each code is written one period after its DIV edge's predecessor
    schedule = [(0.0, {"csel": codes[0][0], "fsel": codes[0][1]})]
    for index, (csel, fsel) in enumerate(codes[1:], start=1):
        schedule.append((start + delay + (index - 1) * cycle + period, {"csel": csel, "fsel": fsel}))
    lines += code_sources(schedule, env["vdd"], suffix="_s", names=("csel", "fsel"))
    lines += [f"Xb_{net} {net}_s 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_2"
              for name in ("csel", "fsel") for net in bus(name)]
    lines += ["Xdut vdtc 0 div p7 p6 p5 p4 p3 p2 p1 p0 " + " ".join(bus("csel") + bus("fsel")) + " fb dtc",
              "Xtdc vdd 0 fb tdcin phase_rx",
              "Xckb vdd 0 fb ckin phase_rx",
              "Cw_fb fb 0 6f",
              ".save v(div) v(fb) v(p0)"]
    stop = start + delay + len(codes) * cycle
    lines += transient(stop, period / STEPS_PER_DCO, options="reltol=1e-4 klu bypass=1")
    lines += control(["run", "wrdata dtc.dat v(div) v(fb) v(p0)"])
    ngspice(env, "dtc", lines)
    data = written(env, "dtc", ["v(div)", "v(fb)", "v(p0)"])

    level = env["vdd"] / 2
    div = measure.crossings(data["time"], data["v(div)"], level)
    fb = measure.crossings(data["time"], data["v(fb)"], level)
    if div.size < len(codes):
        raise BenchError(f"the DTC run has {div.size} DIV edges for {len(codes)} codes")
    delays = []
    for index in range(len(codes)):
        later = fb[(fb > div[index]) & (fb < div[index] + cycle)]
        if later.size != 1:
            raise BenchError(f"DIV edge {index} of the DTC run has {later.size} FB edges")
        delays.append(float(later[0] - div[index]))
    return dtc_tables(codes[DTC_SETTLE:], delays[DTC_SETTLE:], period)


def dtc_tables(codes, delays, period):
    """Offset, fine table and coarse errors from the delay of each code."""
    coarse, fine = {}, {}
    for (csel, fsel), delay in zip(codes, delays):
        if fsel == 0:
            coarse.setdefault(csel, delay)
        if csel == 0:
            fine.setdefault(fsel, delay)
    if sorted(coarse) != list(range(PHASE_PATHS)):
        raise measure.MeasureError("the DTC run lacks a coarse code")
    # the cascaded loads do not quite add, so the bits' sum is scaled to
    # the measured full scale
    top = (1 << FSEL_BITS) - 1
    if top not in fine:
        raise measure.MeasureError("the DTC run lacks the full-scale fine code")
    table = measure.superposed_table(fine, FSEL_BITS)
    table = (table - table[0]) * (fine[top] - fine[0]) / (table[top] - table[0])
    errors = [coarse[code % PHASE_PATHS] - coarse[0] - (code % PHASE_PATHS) * period / 8
              for code in range(CSEL_CODES)]
    return {
        "offset": coarse[0],
        "fine": table,
        "coarse_errors": errors,
        "step": (fine[top] - fine[0]) / top,
        "superposition_error": float(measure.superposed_table(fine, FSEL_BITS)[top] - fine[top]),
    }


# ----------------------------------------------------------------------------
# TDC: one short skew sweep
# ----------------------------------------------------------------------------

def tdc_skews():
    """Rising skews: the outer grid, a fine ramp over the middle thresholds, the outer grid.

    The first skew is read twice, so that the flops start from a known
    decision.
    """
    outer = int(round((TDC_SKEW_SPAN - TDC_RAMP_SPAN) / TDC_SKEW_STEP))
    ramp = int(round(2 * TDC_RAMP_SPAN / TDC_RAMP_STEP))
    low = np.linspace(-TDC_SKEW_SPAN, -TDC_RAMP_SPAN, outer + 1)[:-1]
    middle = np.linspace(-TDC_RAMP_SPAN, TDC_RAMP_SPAN, ramp + 1)
    high = np.linspace(TDC_RAMP_SPAN, TDC_SKEW_SPAN, outer + 1)[1:]
    return [-TDC_SKEW_SPAN] + [float(value) for value in np.concatenate([low, middle, high])]


def tdc_run(env):
    """Thresholds and step of the TDC from the pass's skew sweep at the pins."""
    return tdc_sweep(env, tdc_skews(), TDC_RAMP_TSTEP)


def tdc_sweep(env, skews, step):
    """One skew a reference cycle at the TDC's pins, step the largest time step."""
    period = 1 / F_REF
    first = 3e-9
    lines = ["* TDC skew sweep", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             "Vdut VDDT 0 {vdd}", "Vlog VDDL 0 {vdd}",
             f"Vref REFS 0 PULSE(0 {{vdd}} {first - 0.5 * REF_EDGE:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
             f"{0.5 * period - REF_EDGE:.6e} {period:.6e})",
             "Rref REFS REF 50"]
    # FB is placed through its kit buffer, whose delay the pin crossing absorbs
    points = ["0 0"]
    for cycle, skew in enumerate(skews):
        edge = first + cycle * period + skew - 90e-12
        points.append(f"{edge - 50e-12:.6e} 0 {edge + 50e-12:.6e} {{vdd}}")
        points.append(f"{edge + TDC_HIGH - 50e-12:.6e} {{vdd}} {edge + TDC_HIGH + 50e-12:.6e} 0")
    lines.append("Vfb FBS 0 PWL(" + " ".join(points) + ")")
    lines += ["Xfbuf FBS 0 0 VDDL VDDL FB sky130_fd_sc_hd__buf_2",
              "Xdut VDDT 0 REF FB " + " ".join(f"Q{bit}" for bit in range(13, -1, -1)) + " CKR tdc"]
    lines += [f"Xl{bit} Q{bit} 0 0 VDDL VDDL L{bit} sky130_fd_sc_hd__buf_2" for bit in range(14)]
    lines += [f"Cw_q{bit} Q{bit} 0 5f" for bit in range(14)]
    lines += ["Xlck CKR 0 0 VDDL VDDL LCK sky130_fd_sc_hd__clkbuf_4", "Cw_ckr CKR 0 20f"]
    saved = ["v(ref)", "v(fb)"] + [f"v(q{bit})" for bit in range(14)]
    lines += [".save " + " ".join(saved)]
    stop = first + len(skews) * period
    lines += transient(stop, step, options="klu bypass=1")
    lines += control(["run", "wrdata tdc.dat " + " ".join(saved)])
    ngspice(env, "tdc", lines)
    return tdc_read(written(env, "tdc", saved), env["vdd"])


def tdc_read(data, vdd):
    """Thresholds from the skew at the pins and the count read after each FB edge."""
    level = vdd / 2
    reference = measure.crossings(data["time"], data["v(ref)"], level)
    feedback = measure.crossings(data["time"], data["v(fb)"], level)
    feedback = feedback[feedback + TDC_READ < data["time"][-1]][1:]
    measured = measure.phase_error(reference, feedback)
    reads = feedback[(feedback >= reference[0]) & (feedback <= reference[-1])] + TDC_READ
    counts = np.zeros(reads.size, dtype=int)
    for bit in range(TDC_LEVELS):
        counts += np.interp(reads, data["time"], data[f"v(q{bit})"]) > level
    thresholds = measure.skew_thresholds(measured, counts, TDC_LEVELS)
    step = measure.fitted_gain(np.arange(TDC_LEVELS), thresholds)
    if step <= 0:
        raise BenchError(f"the TDC step is not positive ({step:.3e} s)")
    return {"thresholds": thresholds, "step": step}


# ----------------------------------------------------------------------------
# The pass and its parameters
# ----------------------------------------------------------------------------

def preset_registers(result, target, fine, gain_hz):
    """Register presets of the logic for the target, from the pass's DTC and TDC steps."""
    period = 1 / target
    tdc_step, dtc_step = result["tdc"]["step"], result["dtc"]["step"]
    kp, ki = kp_ki_codes(period, tdc_step, gain_hz, 1 / F_REF)
    return {
        "fcw": int(round(target / F_REF * 2**20)),
        "band": int(result["band"]),
        "fine": int(round(fine)),
        "gain": round(4 * (period / 8) / dtc_step),
        "kp": kp,
        "ki": ki,
        "tdc": round(4 * tdc_step / dtc_step),
        "gain_hz": gain_hz,
    }


def run_pass(env, target, parts=PARTS):
    """Every part asked for, in order, with the figures that the loop bench prints.

    The top-level part needs the other three. The DTC and TDC parts need
    nothing from the others, so they run beside the DCO runs.
    """
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise BenchError(f"unknown parts {', '.join(sorted(unknown))}")
    if "top" in parts and not {"dco", "dtc", "tdc"} <= set(parts):
        raise BenchError("the top-level part needs the DCO, DTC and TDC parts")
    result = {"parts": tuple(parts), "target": target}

    # the settings file is written first, so no run reads it half written
    spiceinit(env)
    pool = ThreadPoolExecutor(max_workers=2)
    tdc = pool.submit(tdc_run, env) if "tdc" in parts else None
    dtc = pool.submit(dtc_run, env, target) if "dtc" in parts else None

    if "dco" in parts:
        tables, spacing, band = dco_run(env, dco_state(env, MIDDLE_BAND, MIDDLE_FINE), target)
        result.update(tables=tables, spacing=spacing, band=band,
                      static_gain=measure.fitted_gain(sorted(tables[band]),
                                                      [tables[band][code] for code in sorted(tables[band])]))
        result["fine_guess"] = fine_at(tables[band], target)

    if "top" in parts:
        band, preset = result["band"], result["fine_guess"]
        ic = loop_state(env, band, preset)
        # the logic's fine gain comes from the DTC and its loop gains from
        # the TDC, so the top-level run waits for both
        result["dtc"], result["tdc"] = dtc.result(), tdc.result()
        registers = preset_registers(result, target, preset, result["static_gain"])
        top = top_run(env, ic, registers, target)
        if not 0 <= top["fine"] <= FINE_TOP:
            raise BenchError(f"the preset FINE {top['fine']:.1f} lies outside the band")
        slope = table_slope(result["tables"][band], preset)
        result.update(top=top, ic=ic, centre=preset, fine=int(round(top["fine"])), registers=registers,
                      table_gain=slope, realised_gain=top["same_cycle_hz"] / slope,
                      next_gain=top["next_cycle_hz"] / slope)

    if dtc is not None:
        result["dtc"] = dtc.result()
        # the coarse stage retimes DIV on a DCO phase, so FB's time after P0
        # does not move with DIV, and the offset is taken to the divider's
        # own clock-to-output
        if "top" in result:
            result["dtc"]["offset"] += DTC_DIV_DELAY / target - result["top"]["clock_to_output"]

    if tdc is not None:
        result["tdc"] = tdc.result()
    pool.shutdown()

    result["params"] = parameters(env["corner"], result)
    return result


def parameters(corner, result):
    """The model's parameters of the corner, measured keys in place of the defaults."""
    params = model_params.default_params(corner if corner in model_params.CORNERS else "typical")
    params["corner"] = corner
    if "tables" in result:
        bands = {}
        tables = shaped_tables(result["tables"], result["band"])
        for band in reach_bands(tables):
            table = tables[band]
            codes = sorted(table)
            bands[str(band)] = {"fine": codes, "mhz": [round(table[code] / 1e6, 5) for code in codes]}
        params["dco"]["bands"] = bands
        params["dco"]["phase_error_ps"] = [round(value * 1e12, 4) for value in result["spacing"]]
    if "realised_gain" in result:
        params["dco"]["realised_gain"] = round(result["realised_gain"], 4)
        params["dco"]["next_gain"] = round(result["next_gain"], 4)
        params["mmd"]["clock_to_output_ps"] = round(result["top"]["clock_to_output"] * 1e12, 2)
    if "dtc" in result:
        dtc = result["dtc"]
        params["dtc"]["offset_ps"] = round(dtc["offset"] * 1e12, 3)
        params["dtc"]["fine_ps"] = [round(value * 1e12, 4) for value in dtc["fine"]]
        params["dtc"]["coarse_error_ps"] = [round(value * 1e12, 4) for value in dtc["coarse_errors"]]
    if "tdc" in result:
        params["tdc"]["thresholds_ps"] = [round(value * 1e12, 3) for value in result["tdc"]["thresholds"]]
    return model_params.validate(params)


def measure_corner(env, parts=PARTS, target=730e6):
    """The model's parameters from one trimmed pass at the corner."""
    return run_pass(env, target, parts)["params"]


def tdc_step(params):
    thresholds = params["tdc"]["thresholds_ps"]
    return 1e-12 * measure.fitted_gain(np.arange(len(thresholds)), thresholds)


