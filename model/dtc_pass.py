# ============================================================================
# dtc_pass.py  Short DTC run for the fine-stage bit weights
# ============================================================================

import subprocess
from pathlib import Path

import numpy as np

from ustix import measure

ROOT = Path(__file__).resolve().parent.parent

EDGE        = 40e-12              # phase and code source edges
CLOCK_TO_DIV = 0.3                # DIV after its launching P0 edge, in T
MODULUS     = 5
CSEL        = 4                   # phase 8, the next cycle's P0
LEAD_CYCLES = 1                   # code 0 ahead of the sequence
BITS        = 8
STEP        = 20e-12              # largest time step
GRID        = 10e-15              # phase source times, exactly

# FSEL 0, each bit alone, and all bits to check the sum
CODES = [0] + [1 << bit for bit in range(BITS)] + [255]

SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck"]


class PassError(RuntimeError):
    """A DTC run that failed or gave nothing to measure."""


def fatal(line):
    text = line.strip().lower()
    if text.startswith("error") and "out of range for ^" in text:
        return False
    return (text.startswith(("error", "fatal")) or "simulation interrupted" in text
            or "timestep too small" in text or "could not find" in text)


def pwl(levels, changes, vdd):
    """PWL text of a logic level that takes levels[i + 1] at changes[i]."""
    points = [(0.0, vdd * levels[0])]
    for index, time in enumerate(changes):
        if levels[index + 1] != levels[index]:
            points += [(time, vdd * levels[index]), (time + EDGE, vdd * levels[index + 1])]
    points.append((changes[-1] + 1e-9, vdd * levels[-1]))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def phase_pwl(phase, period, start, stop, vdd):
    """PWL text of one phase, its times whole multiples of GRID.

    The falling edge of each phase and the rising edge of the phase four
    after it fall at the same instant. Written as PULSE sources they came
    out a few ulp apart, and ngspice restarted its step from about 1e-17 s
    at every such pair, which gave 340 time points a nanosecond. Times on
    one grid make the two breakpoints the same number.
    """
    eighth = round(period / 8 / GRID)
    edge = round(EDGE / GRID)
    rise = round(start / GRID) + phase * eighth
    points = ["0 0"]
    while rise * GRID < stop:
        fall = rise + 4 * eighth
        points += [f"{rise * GRID:.9e} 0", f"{(rise + edge) * GRID:.9e} {vdd}",
                   f"{fall * GRID:.9e} {vdd}", f"{(fall + edge) * GRID:.9e} 0"]
        rise += 8 * eighth
    return " ".join(points)


def deck(env, period):
    """Phases at the DCO rate, DIV every MODULUS cycles, one FSEL code a DIV."""
    # the period is held to the phase sources' grid, so that DIV keeps step with them
    period = 8 * round(period / 8 / GRID) * GRID
    vdd = env["vdd"]
    divider = MODULUS * period
    start = 2e-9
    sequence = [0] * LEAD_CYCLES + CODES
    stop = start + (len(sequence) + 0.8) * divider
    # each code is written one period after the DIV before its own
    changes = [start + CLOCK_TO_DIV * period + (index - 1) * divider + period
               for index in range(1, len(sequence))]
    lines = [
        f"* DTC fine-stage bit weights at {1e-6 / period:.1f} MHz",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
    ]
    for phase in range(8):
        lines.append(f"Vp{phase} src{phase} 0 PWL({phase_pwl(phase, period, start, stop, vdd)})")
        lines.append(f"Xbp{phase} src{phase} vss vss vdd vdd p{phase} sky130_fd_sc_hd__buf_2")
    lines.append(f"Vdiv divs 0 PULSE(0 {vdd} {start + CLOCK_TO_DIV * period:.6e} {EDGE:.3e} "
                 f"{EDGE:.3e} {3 * period - EDGE:.6e} {divider:.6e})")
    lines.append("Xbdiv divs vss vss vdd vdd div sky130_fd_sc_hd__buf_2")
    for bit in range(4):
        level = (CSEL >> bit) & 1
        lines.append(f"Vc{bit} cs{bit} 0 {vdd * level:.4f}")
        lines.append(f"Xbc{bit} cs{bit} vss vss vdd vdd csel{bit} sky130_fd_sc_hd__buf_2")
    for bit in range(BITS):
        levels = [(code >> bit) & 1 for code in sequence]
        lines.append(f"Vf{bit} fs{bit} 0 PWL({pwl(levels, changes, vdd)})")
        lines.append(f"Xbf{bit} fs{bit} vss vss vdd vdd fsel{bit} sky130_fd_sc_hd__buf_2")
    lines += [
        "Xdut vdd vss div p7 p6 p5 p4 p3 p2 p1 p0 csel3 csel2 csel1 csel0",
        "+ fsel7 fsel6 fsel5 fsel4 fsel3 fsel2 fsel1 fsel0 fb dtc",
        "* FB into the TDC input and the logic clock buffer",
        "Xtdc vdd vss fb tdcin phase_rx",
        "Xckb vdd vss fb ckin phase_rx",
        "Cw_fb fb vss 5f",
        ".save v(p0) v(div) v(fb)",
        ".options method=trap reltol=1e-4 klu bypass=1",
        ".control",
        "set num_threads=1",
        f"tran {STEP / 2:.3e} {stop:.6e} 0 {STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata dtc_pass.dat v(p0) v(div) v(fb)",
        "quit",
        ".endc",
        ".end",
    ]
    return lines, sequence


def run(env, period):
    """FB delay after DIV's launching P0 edge for each code of the sequence."""
    folder = Path(env["dir"])
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("\n".join(SPICEINIT) + "\n")
    lines, sequence = deck(env, period)
    (folder / "dtc_pass.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "dtc_pass.sp", "-o", "dtc_pass.log"], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = folder / "dtc_pass.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or any(fatal(line) for line in text.splitlines()):
        tail = "\n".join(text.splitlines()[-15:])
        raise PassError(f"ngspice failed on the DTC pass (exit {result.returncode}):\n{tail}")
    data = measure.read_wrdata(folder / "dtc_pass.dat")
    # wrdata repeats the time points at source breakpoints
    kept = np.concatenate([[True], np.diff(data["time"]) > 0])
    level = env["vdd"] / 2
    div = measure.crossings(data["time"][kept], data["v(div)"][kept], level)
    fb = measure.crossings(data["time"][kept], data["v(fb)"][kept], level)
    return sequence, delays(div, fb, len(sequence))


def delays(div, fb, count):
    """Delay from each DIV edge to the FB edge that follows it."""
    div = np.asarray(div, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if div.size < count:
        raise PassError(f"{div.size} DIV edges, {count} expected")
    result = []
    for index in range(count):
        later = fb[fb > div[index]]
        if later.size == 0 or (index + 1 < div.size and later[0] > div[index + 1]):
            raise PassError(f"no FB edge in DIV cycle {index}")
        result.append(later[0] - div[index])
    return np.array(result)


def fine_table(sequence, measured):
    """Fine delay against FSEL from the bit weights, and the check figures.

    The table is the sum of the weights of the bits set, relative to FSEL 0,
    in ps. The superposition error is the all-ones delay less the sum of
    the weights.
    """
    measured = np.asarray(measured, dtype=float)
    lead = LEAD_CYCLES
    if len(sequence) != measured.size or sequence[lead:] != CODES:
        raise PassError("the delays do not match the code sequence")
    zero = measured[lead]
    weights = measured[lead + 1:lead + 1 + BITS] - zero
    if np.any(weights <= 0):
        raise PassError(f"a fine bit adds no delay: {np.round(weights * 1e12, 2)} ps")
    table = [float(sum(weights[bit] for bit in range(BITS) if (code >> bit) & 1)) * 1e12
             for code in range(256)]
    return table, {
        "delay_ps":         zero * 1e12,
        "superposition_ps": (measured[lead + 1 + BITS] - zero - weights.sum()) * 1e12,
        "weights_ps":       weights * 1e12,
    }
