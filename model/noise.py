# ============================================================================
# noise.py  DCO phase noise and TDC jitter from ISF and .noise
# ============================================================================

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ustix.measure import MeasureError, crossings, read_wrdata  # noqa: E402

BOLTZMANN = 1.380649e-23

# Offsets of the L(f) table, 4 a decade from the bottom of the jitter band
OFFSETS   = np.logspace(4, 8, 17)
MEGAHERTZ = int(np.argmin(np.abs(np.log10(OFFSETS) - 6.0)))

# .noise sweep: the table's offsets and a point where only thermal noise is left
NOISE_START  = 1e3
NOISE_STOP   = 1e10
NOISE_DECADE = 4

# ISF kicks, P0 rises at phase 0
KICK_SPACING    = 3         # DCO cycles from one kick to the next
KICK_SETTLE     = 1.5       # cycles after a kick whose edges are not fitted
KICK_WIDTH      = 1 / 50    # triangle base, in cycles
KICKS = {                   # node in stage 1: (kicks, charge in C)
    "p0": (20, 4e-15),
    "vp": (6, 10e-15),
    "vn": (6, 10e-15),
}
BIAS_PHASES     = 24        # bias points over one cycle for .noise
STEPS_PER_CYCLE = 80
START_CYCLES    = 6

# VP and VN serve both halves of the stage, so their ISF repeats every half
# cycle and their kicks are spread over half a cycle only.
HALF_CYCLE = {"vp", "vn"}

# Frequency sensitivity to the starve gates
INJECTION   = 2e-6          # DC current into VBP or VBN
SEGMENT     = 9e-9
SEGMENT_FIT = 6e-9          # last part of a segment that is measured
SENSE_STEP  = 20e-12

BAND_BITS = 6
FINE_BITS = 10

# Stage 1 devices (XS1: INX P3, INY P7, OUTX P0, OUTY P4) as drain, gate,
# source, bulk. The flow of a device's noise current from drain to source
# moves the crossing by h(source) - h(drain).
STAGE_DEVICES = {
    "xmps":  ("vp", "vbp", "vdd", "vdd"),
    "xmns":  ("vn", "vbn", "vss", "vss"),
    "xmpx":  ("p0", "p3", "vp", "vdd"),
    "xmnx":  ("p0", "p3", "vn", "vss"),
    "xmpy":  ("p4", "p7", "vp", "vdd"),
    "xmny":  ("p4", "p7", "vn", "vss"),
    "xmplx": ("p0", "p4", "vp", "vdd"),
    "xmnlx": ("p0", "p4", "vn", "vss"),
    "xmply": ("p4", "p0", "vp", "vdd"),
    "xmnly": ("p4", "p0", "vn", "vss"),
}
STAGES = 4
RING_NODES = {"p0": "xtop.p0", "p3": "xtop.p3", "p4": "xtop.p4", "p7": "xtop.p7",
              "vp": "xtop.xdco.xs1.vp", "vn": "xtop.xdco.xs1.vn",
              "vbp": "xtop.xdco.vbp", "vbn": "xtop.xdco.vbn"}


class NoiseError(RuntimeError):
    """A noise run that failed or gave nothing to measure."""


# ----------------------------------------------------------------------------
# Environment and simulator
# ----------------------------------------------------------------------------

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")


def environment(source=None):
    """The corner's files and settings, from a mapping or the process environment."""
    source = os.environ if source is None else source
    missing = [name for name in ENVIRONMENT if not source.get(name)]
    if missing:
        raise NoiseError("not set: " + ", ".join(missing))
    env = {name: source[name] for name in ENVIRONMENT}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise NoiseError(f"{name} names no file")
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
        env["temp"] = float(env["SIGNOFF_TEMP"])
    except ValueError as error:
        raise NoiseError(f"unreadable supply or temperature: {error}") from error
    env["dir"] = Path(env["SIGNOFF_DIR"])
    env["dir"].mkdir(parents=True, exist_ok=True)
    return env


def fatal(line):
    """A log line that voids a run.

    The kit's poly resistors report an overflow on the first Newton step of
    an operating point and recover, so that message alone is let pass.
    """
    text = line.strip().lower()
    if text.startswith("error") and "out of range for ^" in text:
        return False
    return (text.startswith(("error", "fatal")) or "simulation interrupted" in text
            or "timestep too small" in text or "could not find" in text
            or "aborted" in text)


def ngspice(env, name, lines):
    init = env["dir"] / ".spiceinit"
    if not init.exists():
        init.write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    path = env["dir"] / f"{name}.sp"
    log = env["dir"] / f"{name}.log"
    path.write_text("\n".join(lines) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=env["dir"],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = env.setdefault("cpu_s", {})
    cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or any(fatal(line) for line in text.splitlines()):
        tail = "\n".join(text.splitlines()[-20:])
        raise NoiseError(f"ngspice failed on {name} (exit {result.returncode}):\n{tail}")
    return text


def control(commands):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            *commands, ".endc", ".end"]


def code_bits(value, width):
    if not 0 <= value < 2 ** width:
        raise NoiseError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


# ----------------------------------------------------------------------------
# ISF from charge kicks
# ----------------------------------------------------------------------------

def kick_schedule(start, period, counts, spacing=KICK_SPACING, half=()):
    """(time, node, sign) of every kick, in order of phase.

    The sign alternates along each node's phases, so that the ISF's mean
    does not pile up into a ramp that a period error could take up.
    """
    plan = []
    for node, count in counts.items():
        span = 0.5 if node in half else 1.0
        plan += [((index + 0.5) * span / count, node, 1 - 2 * (index % 2)) for index in range(count)]
    plan.sort(key=lambda item: item[0])
    return [(start + (slot * spacing + phase) * period, node, sign)
            for slot, (phase, node, sign) in enumerate(plan)]


def kick_shifts(edge_trains, kicks, period, settle=KICK_SETTLE, degree=3):
    """Edge shift that each kick left, from a least-squares fit of the edge trains.

    edge_trains holds arrays of edge times, one array for each edge kind that
    repeats once a cycle. Every edge is modelled as its train's offset plus a
    polynomial in the cycle count (the period and the slow drift of the
    start) plus the sum of the shifts of the kicks before it. Edges less than
    settle cycles after a kick are left out, while the ring's amplitude
    recovers.
    """
    kick_times = np.asarray(kicks, dtype=float)
    if kick_times.ndim != 1 or kick_times.size == 0:
        raise MeasureError("no kicks to fit")
    if np.any(np.diff(kick_times) <= 0):
        raise MeasureError("kick times must rise")
    if not period > 0:
        raise MeasureError("the period must be positive")
    trains = len(edge_trains)
    rows, targets = [], []
    first = min(float(np.asarray(train, dtype=float)[0]) for train in edge_trains if len(train))
    span = max(float(np.asarray(train, dtype=float)[-1]) for train in edge_trains if len(train)) - first
    for train_index, train in enumerate(edge_trains):
        edges = np.asarray(train, dtype=float)
        if edges.size < 3:
            raise MeasureError("an edge train holds fewer than three edges")
        if np.any(np.diff(edges) <= 0.5 * period) or np.any(np.diff(edges) >= 1.5 * period):
            raise MeasureError("an edge train misses or doubles an edge")
        counts = np.rint((edges - edges[0]) / period)
        for edge, count in zip(edges, counts):
            since = edge - kick_times
            if np.any((since > 0) & (since < settle * period)):
                continue
            row = np.zeros(trains + degree + kick_times.size)
            row[train_index] = 1.0
            row[trains] = count
            scaled = (edge - first) / span
            for power in range(2, degree + 1):
                row[trains + power - 1] = scaled ** power
            row[trains + degree:] = since > 0
            rows.append(row)
            targets.append(edge - edges[0])
    matrix = np.array(rows)
    if matrix.shape[0] < matrix.shape[1] + 2:
        raise MeasureError("too few settled edges for the kicks")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("a kick has no settled edge between it and the next")
    solution, *_ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
    return solution[trains + degree:]


def kick_phases(reference_edges, kicks, period):
    """Phase of each kick in cycles after the last reference edge before it."""
    edges = np.asarray(reference_edges, dtype=float)
    phases = []
    for time in kicks:
        before = edges[edges <= time]
        if before.size == 0:
            raise MeasureError("a kick comes before the first reference edge")
        phases.append(((time - before[-1]) / period) % 1.0)
    return np.array(phases)


def common_shift(samples):
    """Shift common to every kick that the fit cannot tell from a period error.

    samples maps each node to (h, g) in order of phase, h the shift per charge
    and g = 1/(sign*charge) of each kick. A common shift c adds c*g to h,
    which alternates with the kicks' signs, so c is the value that leaves the
    samples smoothest (least cyclic second difference).
    """
    numerator = denominator = 0.0
    for h, g in samples.values():
        h = np.asarray(h, dtype=float)
        g = np.asarray(g, dtype=float)
        if h.size < 3 or h.shape != g.shape:
            raise MeasureError("a node needs three kicks or more")
        curve_h = np.roll(h, 1) - 2 * h + np.roll(h, -1)
        curve_g = np.roll(g, 1) - 2 * g + np.roll(g, -1)
        numerator += float(np.dot(curve_h, curve_g))
        denominator += float(np.dot(curve_g, curve_g))
    if denominator == 0.0:
        raise MeasureError("the kicks' signs do not alternate")
    return numerator / denominator


def periodic_grid(phases, values, points):
    """Values on a uniform grid over one cycle, linear between samples."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 3:
        raise MeasureError("an ISF needs three samples or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("an ISF sample is not finite")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasureError("two ISF samples share a phase")
    grid = np.arange(points) / points
    return np.interp(grid, phases, values, period=1.0)


# ----------------------------------------------------------------------------
# Phase noise from the ISF and the device noise
# ----------------------------------------------------------------------------

def timing_psd(sensitivity, white, flicker):
    """One-sided PSD of dx/dt (s^2/s^2/Hz) at each offset.

    sensitivity is the crossing shift per injected charge (s/C) on a uniform
    grid over one cycle, white the device's white current PSD (A^2/Hz) on the
    same grid, flicker its excess over white at each offset (offsets x grid).
    The white part folds in from every harmonic of the cycle (mean of h^2 S),
    the flicker part only through the cycle mean of h times its rms.
    """
    h = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.clip(np.asarray(flicker, dtype=float), 0.0, None)
    if h.shape != white.shape or flicker.ndim != 2 or flicker.shape[1] != h.size:
        raise MeasureError("sensitivity and noise grids differ in shape")
    if np.any(white < 0):
        raise MeasureError("a white noise density is negative")
    white_part = np.mean(h * h * white)
    flicker_part = np.mean(h[None, :] * np.sqrt(flicker), axis=1) ** 2
    return white_part, flicker_part


def single_sideband(offsets, carrier, rate_psd):
    """L(f) in dBc/Hz from the one-sided PSD of dx/dt at each offset."""
    offsets = np.asarray(offsets, dtype=float)
    rate_psd = np.broadcast_to(np.asarray(rate_psd, dtype=float), offsets.shape)
    if np.any(offsets <= 0) or not carrier > 0:
        raise MeasureError("offsets and carrier must be positive")
    if np.any(rate_psd <= 0):
        raise MeasureError("a timing PSD is not positive")
    return 10 * np.log10((carrier / offsets) ** 2 * rate_psd / 2)


def frequency_noise_dbc(offsets, frequency_psd):
    """L(f) in dBc/Hz from the one-sided PSD of the frequency (Hz^2/Hz)."""
    offsets = np.asarray(offsets, dtype=float)
    frequency_psd = np.asarray(frequency_psd, dtype=float)
    if np.any(frequency_psd <= 0) or np.any(offsets <= 0):
        raise MeasureError("a frequency PSD or offset is not positive")
    return 10 * np.log10(frequency_psd / (2 * offsets ** 2))


def fit_white_flicker(offsets, dbc, band=(10e3, 50e6)):
    """White level at 1 MHz and flicker corner of L(f) = W (1 MHz/f)^2 (1 + fc/f).

    The fit is linear in W and W*fc, weighted to relative error over the band.
    """
    offsets = np.asarray(offsets, dtype=float)
    power = 10 ** (np.asarray(dbc, dtype=float) / 10)
    inside = (offsets >= band[0] * 0.999) & (offsets <= band[1] * 1.001)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three offsets inside the fit band")
    scaled = 1e6 / offsets[inside]
    matrix = np.column_stack([scaled ** 2, scaled ** 3 / 1e6]) / power[inside, None]
    solution, *_ = np.linalg.lstsq(matrix, np.ones(np.count_nonzero(inside)), rcond=None)
    white, flicker = solution
    if not white > 0:
        raise MeasureError("L(f) has no white part")
    return float(10 * np.log10(white)), float(max(flicker, 0.0) / white)


def power_sum_db(*levels):
    return 10 * np.log10(sum(10 ** (np.asarray(level) / 10) for level in levels))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def dco_top(env, band, fine):
    """Bias and DCO with the loop's phase loads, codes through kit buffers.

    The DCO's ports are read from the netlist, so that a reset input, where
    there is one, is held released.
    """
    codes = [f"band{bit}" for bit in range(BAND_BITS - 1, -1, -1)]
    codes += [f"fine{bit}" for bit in range(FINE_BITS - 1, -1, -1)]
    levels = code_bits(band, BAND_BITS) + code_bits(fine, FINE_BITS)
    held = dict(zip(codes, levels))
    ports = subckt_ports(env["SIGNOFF_NETLIST"], "dco")
    known = {"vdd", "vss", "ibias", "idac", "resetb"} | set(codes) | {f"p{k}" for k in range(8)}
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise NoiseError("the DCO has ports that the noise deck cannot drive: " + ", ".join(unknown))
    if "resetb" in ports:
        held["resetb"] = 1
    return [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "Vdd  VDD  0 {vdd}",
        "Vddl VDDL 0 {vdd}",
        ".subckt start VDD VDDL VSS",
        "Xbias VDD VSS IBIAS IDAC bias",
        "Xdco " + " ".join(port.upper() for port in ports) + " dco",
        *[f"V_{net} {net}_d VSS {env['vdd'] * level:.4f}" for net, level in held.items()],
        *[f"Xb_{net} {net}_d VSS VSS VDDL VDDL {net} sky130_fd_sc_hd__buf_2" for net in held],
        *[f"Xrx{k} VDD VSS P{k} rx{k} phase_rx" for k in range(8)],
        "Xrx_mmd  VDD VSS P0 rx_mmd  phase_rx",
        "Xrx_outp VDD VSS P0 rx_outp phase_rx",
        "Xrx_outn VDD VSS P4 rx_outn phase_rx",
        *[f"Cw_p{k} P{k} VSS 5f" for k in range(8)],
        ".ends",
        "Xtop VDD VDDL 0 start",
    ]


def ring_ic(env):
    return [f".ic v(xtop.p{k})={env['vdd'] if k in (0, 5, 6, 7) else 0.0:.3f}" for k in range(8)]


def triangle_pwl(times, width, charges):
    """PWL points of triangular current pulses, each carrying its charge."""
    points = [(0.0, 0.0)]
    for time, charge in zip(times, charges):
        points += [(time - width / 2, 0.0), (time, 2 * charge / width), (time + width / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def transient(stop, step):
    # sparse solver: KLU fails the DCO's operating point
    return [".options method=trap",
            f".tran {step:.4e} {stop + 0.37 * step:.6e} 0 {step:.4e}"]


# ----------------------------------------------------------------------------
# DCO runs
# ----------------------------------------------------------------------------

def sensitivity_run(env, band, fine):
    """Frequency and starve-gate voltages bare, with current into VBN, then into VBP."""
    lines = ["* DCO frequency against its starve gates"] + dco_top(env, band, fine) + ring_ic(env)
    lines += [
        f"Ivbn 0 xtop.xdco.vbn PWL(0 0 {SEGMENT:.4e} 0 {SEGMENT + 0.1e-9:.4e} {INJECTION:.4e}"
        f" {2 * SEGMENT:.4e} {INJECTION:.4e} {2 * SEGMENT + 0.1e-9:.4e} 0)",
        f"Ivbp 0 xtop.xdco.vbp PWL(0 0 {2 * SEGMENT:.4e} 0 {2 * SEGMENT + 0.1e-9:.4e} {INJECTION:.4e})",
        ".save v(xtop.p0) v(xtop.xdco.vbp) v(xtop.xdco.vbn)",
    ]
    lines += transient(3 * SEGMENT, SENSE_STEP)
    lines += control(["run", "wrdata sense.dat v(xtop.p0) v(xtop.xdco.vbp) v(xtop.xdco.vbn)"])
    ngspice(env, "sense", lines)
    data = read_wrdata(env["dir"] / "sense.dat")
    time = data["time"]
    edges = crossings(time, data["v(xtop.p0)"], env["vdd"] / 2, "rise")
    segments = []
    for index in range(3):
        stop = (index + 1) * SEGMENT
        start = stop - SEGMENT_FIT
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 3:
            raise NoiseError(f"segment {index} of the sensitivity run holds {inside.size} edges")
        window = (time >= inside[0]) & (time <= inside[-1])
        span = time[window]
        weights = np.gradient(span)
        segments.append({
            "frequency": (inside.size - 1) / (inside[-1] - inside[0]),
            "vbp": float(np.sum(data["v(xtop.xdco.vbp)"][window] * weights) / np.sum(weights)),
            "vbn": float(np.sum(data["v(xtop.xdco.vbn)"][window] * weights) / np.sum(weights)),
        })
    return segments


def ring_frequency(env, band, fine, stop=10e-9, settle=4e-9):
    """P0 frequency at one code over a short run, after the start has settled."""
    lines = ["* DCO frequency at one code"] + dco_top(env, band, fine) + ring_ic(env)
    lines += [".save v(xtop.p0)"] + transient(stop, SENSE_STEP)
    lines += control(["run", "wrdata frequency.dat v(xtop.p0)"])
    ngspice(env, f"frequency_{band}_{fine}", lines)
    data = read_wrdata(env["dir"] / "frequency.dat")
    edges = crossings(data["time"], data["v(xtop.p0)"], env["vdd"] / 2, "rise")
    edges = edges[edges > settle]
    if edges.size < 3:
        raise NoiseError(f"band {band} FINE {fine} gave {edges.size} edges after its start")
    return (edges.size - 1) / (edges[-1] - edges[0])


def gate_sensitivity(segments):
    """df/dVBP and df/dVBN (Hz/V) from the bare run and the two injections."""
    bare, into_vbn, into_vbp = segments
    matrix = np.array([[into_vbn["vbp"] - bare["vbp"], into_vbn["vbn"] - bare["vbn"]],
                       [into_vbp["vbp"] - bare["vbp"], into_vbp["vbn"] - bare["vbn"]]])
    change = np.array([into_vbn["frequency"] - bare["frequency"],
                       into_vbp["frequency"] - bare["frequency"]])
    if abs(np.linalg.det(matrix)) < 1e-12:
        raise MeasureError("the injections did not move VBP and VBN apart")
    return np.linalg.solve(matrix, change)


def kick_run(env, band, fine, period):
    """One transient with every kick, and the stage's waveforms over a bare cycle."""
    start = START_CYCLES * period
    schedule = kick_schedule(start, period, {node: count for node, (count, _) in KICKS.items()},
                             half=HALF_CYCLE)
    stop = schedule[-1][0] + (KICK_SPACING + 1) * period
    sources = []
    for node, (count, charge) in KICKS.items():
        times = [time for time, name, _ in schedule if name == node]
        charges = [sign * charge for _, name, sign in schedule if name == node]
        sources.append(f"Ikick_{node} 0 {RING_NODES[node]} PWL({triangle_pwl(times, KICK_WIDTH * period, charges)})")
    saved = " ".join(f"v({net})" for net in RING_NODES.values())
    lines = ["* DCO impulse sensitivity"] + dco_top(env, band, fine) + ring_ic(env) + sources
    lines += [f".save {saved}"]
    lines += transient(stop, period / STEPS_PER_CYCLE)
    lines += control(["run", f"wrdata kicks.dat {saved}"])
    ngspice(env, "kicks", lines)
    return read_wrdata(env["dir"] / "kicks.dat"), schedule


def ring_sensitivities(data, schedule, vdd, period):
    """Crossing shift per charge (s/C) of P0, P4, VP and VN on a uniform phase grid."""
    time = data["time"]
    level = vdd / 2
    rise_p0 = crossings(time, data[f"v({RING_NODES['p0']})"], level, "rise")
    rise_p4 = crossings(time, data[f"v({RING_NODES['p4']})"], level, "rise")
    first_kick = schedule[0][0]
    trains = [rise_p0[rise_p0 > first_kick - 3 * period], rise_p4[rise_p4 > first_kick - 3 * period]]
    kick_times = [time for time, _, _ in schedule]
    shifts = kick_shifts(trains, kick_times, period)
    phases = kick_phases(rise_p0, kick_times, period)
    samples = {}
    for node, (_, charge) in KICKS.items():
        chosen = [index for index, (_, name, _) in enumerate(schedule) if name == node]
        inverse = 1 / (charge * np.array([schedule[index][2] for index in chosen]))
        samples[node] = (chosen, shifts[chosen] * inverse, inverse)
    common = common_shift({node: (h, g) for node, (_, h, g) in samples.items()})
    grids = {}
    for node, (chosen, h, g) in samples.items():
        per_charge = h - common * g
        if node in HALF_CYCLE:
            half = periodic_grid((2 * phases[chosen]) % 1.0, per_charge, BIAS_PHASES // 2)
            grids[node] = np.tile(half, 2)
        else:
            grids[node] = periodic_grid(phases[chosen], per_charge, BIAS_PHASES)
    # P4 is the complement of P0, half a cycle later
    grids["p4"] = np.roll(grids["p0"], BIAS_PHASES // 2)
    return grids, rise_p0


def bias_points(data, rise_p0, first_kick, vdd):
    """Stage voltages at BIAS_PHASES points of the last bare cycle before the kicks."""
    before = rise_p0[rise_p0 < first_kick]
    if before.size < 2:
        raise MeasureError("no bare cycle before the first kick")
    start, stop = before[-2], before[-1]
    instants = start + (stop - start) * np.arange(BIAS_PHASES) / BIAS_PHASES
    points = {name: np.interp(instants, data["time"], data[f"v({net})"]) for name, net in RING_NODES.items()}
    points["vdd"] = np.full(BIAS_PHASES, vdd)
    points["vss"] = np.zeros(BIAS_PHASES)
    return points


# ----------------------------------------------------------------------------
# Device noise at the cycle's bias points
# ----------------------------------------------------------------------------

def subckt_devices(netlist, name):
    """Instance lines of the kit transistors in one subcircuit, joined."""
    lines, inside, current = [], False, None
    for raw in Path(netlist).read_text().splitlines():
        stripped = raw.strip()
        if stripped.lower().startswith(".subckt") and stripped.split()[1].lower() == name:
            inside = True
            continue
        if not inside:
            continue
        if stripped.lower().startswith(".ends"):
            break
        if stripped.startswith("+") and current is not None:
            current += " " + stripped[1:].strip()
            continue
        if current is not None:
            lines.append(current)
            current = None
        if stripped.lower().startswith("x") and "sky130_fd_pr__" in stripped:
            current = stripped
    if current is not None:
        lines.append(current)
    devices = {}
    for line in lines:
        fields = line.split()
        devices[fields[0].lower()] = fields
    if not devices:
        raise NoiseError(f"no kit transistor in subcircuit {name}")
    return devices


def device_noise_deck(env, devices, points, tag):
    """Each device alone, its terminals held at every bias point in turn.

    The drain current runs through a zero source that a 1 ohm CCVS reads, so
    the output noise of each .noise run is the drain current noise (A/rtHz).
    The drain currents at each bias point are printed as well.
    """
    lines = [f"* device noise at the bias points ({tag})", f".include {env['SIGNOFF_HEADER']}"]
    for name, (fields, terminals) in devices.items():
        model_at = next(index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__"))
        for label, node in zip("dgsb", terminals):
            lines.append(f"V{label}_{name} {label}_{name} 0 {points[node][0]:.6f}" + (" ac 1" if label == "g" else ""))
        lines.append(f"Vsense_{name} d_{name} dd_{name} 0")
        lines.append(f"X{name} dd_{name} g_{name} s_{name} b_{name} " + " ".join(fields[model_at:]))
        lines.append(f"Hout_{name} out_{name} 0 Vsense_{name} 1")
    commands = []
    count = len(next(iter(points.values())))
    for index in range(count):
        for name, (fields, terminals) in devices.items():
            for label, node in zip("dgsb", terminals):
                commands.append(f"alter V{label}_{name} dc = {points[node][index]:.6f}")
        commands += ["op", f"echo bias point {index}"]
        commands += [f"print i(vsense_{name})" for name in devices]
        commands.append("destroy all")
        for name in devices:
            commands += [f"noise v(out_{name}) Vg_{name} dec {NOISE_DECADE} {NOISE_START:.3e} {NOISE_STOP:.3e}",
                         "setplot noise1",
                         f"wrdata {tag}_{index}_{name}.dat onoise_spectrum",
                         "destroy all"]
    return lines + control(commands)


def drain_currents(text, devices, count):
    """Drain current of every device at every bias point, from the printed lines."""
    currents = {name: np.full(count, np.nan) for name in devices}
    index = -1
    for line in text.splitlines():
        stripped = line.strip()
        match = re.match(r"^bias point (\d+)$", stripped)
        if match:
            index = int(match.group(1))
            continue
        match = re.match(r"^i\(vsense_([\w.]+)\) = ([-+0-9.eE]+)$", stripped)
        if match and 0 <= index < count and match.group(1) in currents:
            currents[match.group(1)][index] = float(match.group(2))
    for name, values in currents.items():
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"no drain current printed for {name}")
    return currents


def read_spectrum(path):
    data = read_wrdata(path)
    if "onoise_spectrum" not in data or "frequency" not in data:
        raise MeasureError(f"{path} holds no noise spectrum")
    frequency, density = data["frequency"], data["onoise_spectrum"]
    if np.any(density < 0):
        raise MeasureError(f"{path} holds a negative noise density")
    return frequency, density ** 2


def device_spectra(env, devices, points, tag):
    """Drain current PSD (A^2/Hz) of every device at every bias point.

    Returns ({device: (white[points], excess[offsets, points])}, currents,
    frequency, psd): white is read at the top of the sweep and the excess
    over it at each table offset is the flicker noise.
    """
    text = ngspice(env, f"{tag}_noise", device_noise_deck(env, devices, points, tag))
    count = len(next(iter(points.values())))
    currents = drain_currents(text, devices, count)
    spectra, raw = {}, {}
    for name in devices:
        white = np.zeros(count)
        flicker = np.zeros((OFFSETS.size, count))
        rows = []
        for index in range(count):
            frequency, psd = read_spectrum(env["dir"] / f"{tag}_{index}_{name}.dat")
            if frequency[-1] < 0.99 * NOISE_STOP or frequency[0] > 1.01 * OFFSETS[0]:
                raise MeasureError(f"the noise sweep of {name} does not span the offsets")
            white[index] = psd[-1]
            table = np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(np.maximum(psd, 1e-60))))
            flicker[:, index] = np.clip(table - psd[-1], 0.0, None)
            rows.append(psd)
        if not np.all(np.isfinite(white)) or not np.all(np.isfinite(flicker)):
            raise MeasureError(f"{name} gave a noise density that is not finite")
        spectra[name] = (white, flicker)
        raw[name] = (frequency, np.array(rows))
    return spectra, currents, raw


def bias_share(env, band, fine, slopes):
    """L(f) from the bias and the DCO's mirrors, through VBP and VBN.

    The ring sits at its balanced operating point, which leaves the gate
    lines at their running values because they are set by the mirrors alone.
    """
    lines = ["* bias and mirror noise into the DCO frequency"] + dco_top(env, band, fine)
    lines += [f"Bfm fm 0 v = {slopes[0]:.6e}*v(xtop.xdco.vbp) + {slopes[1]:.6e}*v(xtop.xdco.vbn)",
              "Vdd_ac ac_in 0 dc 0 ac 1", "Rac ac_in 0 1k"]
    lines += control([f"noise v(fm) Vdd_ac dec {NOISE_DECADE} {NOISE_START:.3e} {NOISE_STOP:.3e}",
                      "setplot noise1", "wrdata bias_noise.dat onoise_spectrum"])
    ngspice(env, "bias_noise", lines)
    frequency, psd = read_spectrum(env["dir"] / "bias_noise.dat")
    table = np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(np.maximum(psd, 1e-60))))
    return frequency_noise_dbc(OFFSETS, table)


# ----------------------------------------------------------------------------
# DCO phase noise
# ----------------------------------------------------------------------------

def dco_phase_noise(env, band, fine):
    """Noise keys of the params for the DCO at one band and FINE code.

    Returns (keys, figures): keys holds "noise" in the params' form, figures
    the ring's own and the bias's L(f) tables and the margin between them.
    """
    env = environment(env) if "dir" not in env else env
    segments = sensitivity_run(env, band, fine)
    carrier = segments[0]["frequency"]
    period = 1 / carrier
    slopes = gate_sensitivity(segments)

    data, schedule = kick_run(env, band, fine, period)
    grids, rise_p0 = ring_sensitivities(data, schedule, env["vdd"], period)
    edges = rise_p0[rise_p0 < schedule[0][0]]
    carrier = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size > 3 else carrier
    points = bias_points(data, rise_p0, schedule[0][0], env["vdd"])

    netlist = subckt_devices(env["SIGNOFF_NETLIST"], "dco_stage")
    missing = [name for name in STAGE_DEVICES if name not in netlist]
    if missing:
        raise NoiseError("dco_stage lacks " + ", ".join(missing))
    devices = {name: (netlist[name], terminals) for name, terminals in STAGE_DEVICES.items()}
    spectra, _, _ = device_spectra(env, devices, points, "ring")

    white_total = 0.0
    flicker_total = np.zeros(OFFSETS.size)
    shares = {}
    for name, (drain, _, source, _) in STAGE_DEVICES.items():
        h = grids.get(source, np.zeros(BIAS_PHASES)) - grids.get(drain, np.zeros(BIAS_PHASES))
        white, flicker = spectra[name]
        white_part, flicker_part = timing_psd(h, white, flicker)
        white_total += STAGES * white_part
        flicker_total += STAGES * flicker_part
        shares[name] = STAGES * (white_part + flicker_part[MEGAHERTZ])

    ring_dbc = single_sideband(OFFSETS, carrier, white_total + flicker_total)
    bias_dbc = bias_share(env, band, fine, slopes)
    total_dbc = power_sum_db(ring_dbc, bias_dbc)
    white_1mhz, corner = fit_white_flicker(OFFSETS, total_dbc)

    window = (OFFSETS >= 1e6 * 0.999) & (OFFSETS <= 1e7 * 1.001)
    keys = {"noise": {
        "white_dbc_1mhz":    round(float(white_1mhz), 3),
        "flicker_corner_hz": round(float(corner), 1),
        "at_mhz":            round(carrier / 1e6, 4),
        "table": {"offset_hz": [float(value) for value in OFFSETS],
                  "dbc":       [round(float(value), 3) for value in total_dbc]},
    }}
    figures = {
        "carrier_hz":        carrier,
        "offset_hz":         OFFSETS,
        "ring_dbc":          ring_dbc,
        "bias_dbc":          bias_dbc,
        "total_dbc":         total_dbc,
        "l_1mhz_dbc":        float(np.interp(6.0, np.log10(OFFSETS), total_dbc)),
        "ring_1mhz_dbc":     float(np.interp(6.0, np.log10(OFFSETS), ring_dbc)),
        "bias_1mhz_dbc":     float(np.interp(6.0, np.log10(OFFSETS), bias_dbc)),
        "bias_margin_db":    float(np.min(ring_dbc[window] - bias_dbc[window])),
        "df_dvbp_hz_v":      float(slopes[0]),
        "df_dvbn_hz_v":      float(slopes[1]),
        "isf":               grids,
        "device_share_1mhz": shares,
    }
    print(f"L(1 MHz) at {carrier / 1e6:.1f} MHz = {figures['l_1mhz_dbc']:.2f} dBc/Hz "
          f"(ring {figures['ring_1mhz_dbc']:.2f}, bias and mirrors {figures['bias_1mhz_dbc']:.2f})")
    return keys, figures


# ----------------------------------------------------------------------------
# TDC and receiver jitter
# ----------------------------------------------------------------------------

# Ranks of the two timing paths as (instance, node of its cell). The edge
# time of a rank is taken as that of one of its nodes, so a rank's variance is
# the mean of its nodes' variances. The REF line runs to tap 7, where zero
# skew at the pins puts the FB clock.
REF_RECEIVER = [[("xrx_ref", "x")], [("xrx_ref", "y")]]
REF_LINE = ([[("xsp_ref", "ad"), ("xsp_ref", "x")], [("xsp_ref", "ya"), ("xsp_ref", "yb")],
             [("xst_ref", "ya"), ("xst_ref", "yb")]]
            + [[(f"xs{tap}", "ya"), (f"xs{tap}", "yb")] for tap in range(1, 8)])
FB_PATH = ([[("xrx_fb", "x")], [("xrx_fb", "y")],
            [("xsp_fb", "ad"), ("xsp_fb", "x")], [("xsp_fb", "ya"), ("xsp_fb", "yb")]]
           + [[(f"xc{stage}", "ya"), (f"xc{stage}", "yb")] for stage in range(1, 5)]
           + [[("xdr_ck", "x")], [("xdr_ck", "y")]])

TDC_EDGE     = 1.0e-9        # REF edge at the source, mid-ramp
REF_RAMP     = 150e-12
FB_BUFFER    = 90e-12        # kit buffer delay, taken off the FB source edge
TDC_STOP     = 2.2e-9
TDC_STEP     = 2e-12
SOURCE_OHMS  = 50.0
BAND_LOW     = 10e3          # jitter integration band
BAND_HIGH    = 50e6
WINDOW_START = 0.1           # fraction of the swing where a node leaves its rail


def subckt_ports(netlist, name):
    lines = Path(netlist).read_text().splitlines()
    for index, raw in enumerate(lines):
        fields = raw.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port.lower() for port in ports]
    raise NoiseError(f"no subcircuit {name} in the netlist")


def subckt_instances(netlist, name):
    """{instance: (nets, cell)} of one subcircuit, lower case."""
    instances, inside, current = {}, False, None
    for raw in Path(netlist).read_text().splitlines() + [".ends"]:
        stripped = raw.split("$")[0].strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt") and lowered.split()[1] == name:
            inside = True
            continue
        if not inside:
            continue
        if stripped.startswith("+") and current is not None:
            current += " " + stripped[1:]
            continue
        if current is not None:
            fields = current.lower().split()
            instances[fields[0]] = (fields[1:-1], fields[-1])
            current = None
        if lowered.startswith(".ends"):
            break
        if lowered.startswith("x"):
            current = stripped
    if not instances:
        raise NoiseError(f"no instance in subcircuit {name}")
    return instances


def node_variance(white, excess_band, window, current):
    """Edge-time variance (s^2) of a node charged by current over window.

    white is the one-sided white current PSD (A^2/Hz) on the node while it
    moves, excess_band the flicker current power (A^2) inside the jitter band,
    which acts as a steady offset over the window.
    """
    if not current > 0 or not window > 0:
        raise MeasureError("a node's current and window must be positive")
    if white < 0 or excess_band < 0:
        raise MeasureError("a noise power is negative")
    return white * window / (2 * current ** 2) + excess_band * (window / current) ** 2


def settled_variance(kelvin, current, slope):
    """Edge-time variance (s^2) of a node that its source resistance settles.

    The 50 ohm source and the pin capacitance settle within a picosecond, so
    the pin carries kT/C, with C = current/slope taken from the edge itself.
    """
    if not current > 0 or not slope > 0 or not kelvin > 0:
        raise MeasureError("current, slope and temperature must be positive")
    return BOLTZMANN * kelvin / (current * slope)


def band_power(frequency, psd, low=BAND_LOW, high=BAND_HIGH):
    """Power of psd less its top value (the white floor) from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    excess = np.clip(np.asarray(psd, dtype=float) - psd[-1], 0.0, None)
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError("the noise sweep does not span the jitter band")
    grid = np.logspace(np.log10(low), np.log10(high), 200)
    values = np.interp(np.log(grid), np.log(frequency), excess)
    return float(np.trapezoid(values, grid))


def path_jitter(ranks, variances):
    """rms jitter of a path, each rank the mean of its nodes' variances."""
    total = 0.0
    for rank in ranks:
        values = [variances[node] for node in rank]
        total += float(np.mean(values))
    return math.sqrt(total)


def tdc_deck(env, saved):
    q = " ".join(f"Q{bit}" for bit in range(13, -1, -1))
    fb_edge = TDC_EDGE - FB_BUFFER
    return [
        "* TDC edge for the noise pass",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "Vdut VDD 0 {vdd}",
        "Vlog VDDL 0 {vdd}",
        f"Vref REFS 0 PWL(0 0 {TDC_EDGE - REF_RAMP / 2:.4e} 0 {TDC_EDGE + REF_RAMP / 2:.4e} {{vdd}})",
        f"Rref REFS REF {SOURCE_OHMS}",
        f"Vfb FBS 0 PWL(0 0 {fb_edge - 50e-12:.4e} 0 {fb_edge + 50e-12:.4e} {{vdd}})",
        "Xfbuf FBS 0 0 VDDL VDDL FB sky130_fd_sc_hd__buf_2",
        f"Xtdc VDD 0 REF FB {q} CKR tdc",
        *[f"Xl{bit} Q{bit} 0 0 VDDL VDDL L{bit} sky130_fd_sc_hd__inv_1" for bit in range(14)],
        "Xlck CKR 0 0 VDDL VDDL LCK sky130_fd_sc_hd__clkbuf_4",
        ".options method=trap",
        f".save {' '.join(f'v({net})' for net in saved)}",
        f".tran {TDC_STEP:.3e} {TDC_STOP:.4e} 0 {TDC_STEP:.3e}",
        *control(["run", f"wrdata tdc_edge.dat {' '.join(f'v({net})' for net in saved)}"]),
    ]


def tdc_noise(env):
    """Input-referred rms jitter of the TDC and of the reference receiver.

    Returns (keys, figures): keys holds tdc.noise_ps and ref.noise_ps in the
    params' form, figures the jitter of each path and the 50 ohm source.
    """
    env = environment(env) if "dir" not in env else env
    netlist = env["SIGNOFF_NETLIST"]
    instances = subckt_instances(netlist, "tdc")

    tdc_ports = subckt_ports(netlist, "tdc")
    top_nets = ["vdd", "vss", "ref", "fb"] + [f"q{bit}" for bit in range(13, -1, -1)] + ["ckr"]
    if len(tdc_ports) != len(top_nets):
        raise NoiseError("the TDC's ports differ from the agreed ones")

    def net(instance, node):
        nets, cell = instances[instance]
        ports = subckt_ports(netlist, cell)
        if node not in ports:
            return f"xtdc.{instance}.{node}"
        parent = nets[ports.index(node)]
        if parent in tdc_ports:
            return top_nets[tdc_ports.index(parent)]
        return "xtdc." + parent

    # devices on each path node, with hierarchical terminal names
    ranks = REF_RECEIVER + REF_LINE + FB_PATH
    nodes = sorted({node for rank in ranks for node in rank})
    devices, owners, saved = {}, {}, {"refs", "ref"}
    for instance, node in nodes:
        if instance not in instances:
            raise NoiseError(f"the TDC has no instance {instance}")
        cell = instances[instance][1]
        for device, fields in subckt_devices(netlist, cell).items():
            terminals = [field.lower() for field in fields[1:5]]
            if node not in (terminals[0], terminals[2]):
                continue
            full = [net(instance, terminal) for terminal in terminals]
            key = f"{instance}_{node}_{device}".replace(".", "_")
            devices[key] = (fields, full)
            owners[key] = (instance, node, terminals[0] == node)
            saved |= {name for name in full if name not in ("vdd", "vss")}
    saved |= {net(instance, node) for instance, node in nodes}
    saved = sorted(saved)

    ngspice(env, "tdc_edge", tdc_deck(env, saved))
    data = read_wrdata(env["dir"] / "tdc_edge.dat")
    time = data["time"]
    vdd = env["vdd"]

    # crossing instant and window of every node
    instants, windows = {}, {}
    for instance, node in nodes:
        wave = data[f"v({net(instance, node)})"]
        after = time > TDC_EDGE - REF_RAMP
        rising = crossings(time[after], wave[after], vdd / 2, "rise")
        falling = crossings(time[after], wave[after], vdd / 2, "fall")
        found = np.sort(np.concatenate([rising, falling]))
        if found.size == 0:
            raise MeasureError(f"{instance}.{node} never switched")
        crossing = float(found[0])
        start_level = np.interp(TDC_EDGE - REF_RAMP, time, wave)
        rail = vdd if start_level > vdd / 2 else 0.0
        away = np.abs(wave - rail) > WINDOW_START * vdd
        before = (time < crossing) & ~away
        if not np.any(before):
            raise MeasureError(f"{instance}.{node} was never at its rail before switching")
        instants[(instance, node)] = crossing
        windows[(instance, node)] = crossing - float(time[before][-1])

    points = {}
    for key, (fields, full) in devices.items():
        at = instants[owners[key][:2]]
        for label, name in zip("dgsb", full):
            value = vdd if name == "vdd" else 0.0 if name == "vss" else float(np.interp(at, time, data[f"v({name})"]))
            points[f"{key}.{label}"] = np.array([value])
    held = {key: (fields, [f"{key}.{label}" for label in "dgsb"]) for key, (fields, full) in devices.items()}
    spectra, currents, raw = device_spectra(env, held, points, "tdc")

    variances = {}
    for instance, node in nodes:
        white, excess, current = 0.0, 0.0, 0.0
        for key, (owner_instance, owner_node, is_drain) in owners.items():
            if (owner_instance, owner_node) != (instance, node):
                continue
            white += spectra[key][0][0]
            frequency, rows = raw[key]
            excess += band_power(frequency, rows[0])
            current += -currents[key][0] if is_drain else currents[key][0]
        variances[(instance, node)] = node_variance(white, excess, windows[(instance, node)], abs(current))

    # 50 ohm source on the REF pin
    refs, ref = data["v(refs)"], data["v(ref)"]
    pin = crossings(time, ref, vdd / 2, "rise")
    if pin.size == 0:
        raise MeasureError("the REF pin never rose")
    pin_current = abs(np.interp(pin[0], time, refs) - np.interp(pin[0], time, ref)) / SOURCE_OHMS
    slope = float(np.interp(pin[0], time, np.gradient(ref, time)))
    source = settled_variance(env["temp"] + 273.15, pin_current, slope)

    receiver = path_jitter(REF_RECEIVER, variances)
    line = path_jitter(REF_LINE, variances)
    clock = path_jitter(FB_PATH, variances)
    reference = math.sqrt(receiver ** 2 + source)
    tdc = math.hypot(line, clock)
    keys = {"tdc": {"noise_ps": round(tdc * 1e12, 4)}, "ref": {"noise_ps": round(reference * 1e12, 4)}}
    figures = {
        "ref_source_ps":   math.sqrt(source) * 1e12,
        "ref_receiver_ps": receiver * 1e12,
        "ref_line_ps":     line * 1e12,
        "fb_path_ps":      clock * 1e12,
        "tdc_ps":          tdc * 1e12,
        "reference_ps":    reference * 1e12,
        "node_ps":         {f"{instance}.{node}": math.sqrt(value) * 1e12
                            for (instance, node), value in variances.items()},
    }
    print(f"TDC input-referred jitter {figures['tdc_ps']:.3f} ps rms, "
          f"reference and receiver {figures['reference_ps']:.3f} ps rms")
    return keys, figures
