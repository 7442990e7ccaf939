#!/usr/bin/env python3
# ============================================================================
# dtc_deck.py  Writes the DTC bench deck from its schedule
# ============================================================================

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import dtc_schedule as schedule  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "dtc.sp"
RAMP = 100e-12

# tanh gain of a phase edge, for the greatest slope of a TEDGE ramp
EDGE_GAIN = 2 / schedule.TEDGE

# the vectors that the post script reads, in two deck lines
SAVED = ("v(p0) v(div) v(fb) v(csel3) v(csel2) v(csel1) v(csel0)",
         "v(fsel7) v(fsel6) v(fsel5) v(fsel4) v(fsel3) v(fsel2) v(fsel1) v(fsel0) i(vdtc)")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def cycles():
    """One record a DIV cycle: segment, period, launching P0 edge and codes."""
    records, start = [], schedule.TSTART
    for segment in schedule.SEGMENTS:
        period = 1e-6 / segment["mhz"]
        for index, (csel, fsel) in enumerate(segment["pairs"]):
            records.append({"segment": segment["name"], "period": period, "div": segment["div"],
                            "settle": index == 0 and segment["settle"],
                            "launch": start + index * schedule.MODULUS * period,
                            "csel": csel, "fsel": fsel})
        start += len(segment["pairs"]) * schedule.MODULUS * period
    return records, start


def phase_corners(stop):
    """Corners of the DCO cycle count against time, as (time, cycles) pairs.

    Phase k rises through mid-level where the count less k/8 is whole and
    falls where it is a half, half an edge after the times of the schedule.
    """
    middle = schedule.TEDGE / 2
    first = 1e-6 / schedule.SEGMENTS[0]["mhz"]
    points, start, count = [(0.0, -(schedule.TSTART + middle) / first)], schedule.TSTART, 0
    for segment in schedule.SEGMENTS:
        points.append((start + middle, float(count)))
        periods = len(segment["pairs"]) * schedule.MODULUS
        start += periods * 1e-6 / segment["mhz"]
        count += periods
    last = 1e-6 / schedule.SEGMENTS[-1]["mhz"]
    points.append((stop, count - (start + middle - stop) / last))
    return points


def slope_corners(stop):
    """Tanh gain against time, as (time, gain) pairs.

    The gain steps with the rate at the P0 edge that starts each segment,
    where P0 and P4 are at mid-level and every other phase is settled, so
    that every edge keeps the ramp's slope.
    """
    ramp = 0.1e-12
    periods = [1e-6 / segment["mhz"] for segment in schedule.SEGMENTS]
    points = [(0.0, EDGE_GAIN * periods[0] / (2 * math.pi))]
    for index, (time, _) in enumerate(phase_corners(stop)[2:-1], start=1):
        points += [(time - ramp, EDGE_GAIN * periods[index - 1] / (2 * math.pi)),
                   (time + ramp, EDGE_GAIN * periods[index] / (2 * math.pi))]
    return points


def phase_source(phase, stop):
    """One phase as a tanh edge of a sine of the cycle count."""
    def listed(points):
        return ", ".join(f"{time:.9e}, {value:.9e}" for time, value in points)
    first = 1e-6 / schedule.SEGMENTS[0]["mhz"]
    gate = schedule.TSTART + schedule.TEDGE / 2 + (phase / 8 - 1 / 16) * first
    return [f"Bp{phase} src{phase} 0 V = u(time - {gate:.9e}) * {{vdd}} / 2 * (1 + tanh(",
            f"+ pwl(time, {listed(slope_corners(stop))}) *",
            f"+ sin(2 * pi * (pwl(time, {listed(phase_corners(stop))}) - {phase}/8))))"]


def div_corners(records, stop):
    """Signed time to the nearest DIV edge, positive while DIV is high.

    Each edge crosses mid-level half an edge after the times of the schedule,
    as the phases do, so both pass the kit buffers alike.
    """
    middle = schedule.TEDGE / 2
    edges = []
    for record in records:
        rise = record["launch"] + record["div"] * record["period"] + middle
        edges += [rise, rise + 3 * record["period"]]
    points = [(0.0, -edges[0])]
    for index, (edge, after) in enumerate(zip(edges, edges[1:] + [2 * stop - edges[-1]])):
        sign = 1 if index % 2 == 0 else -1
        points += [(edge, 0.0), ((edge + after) / 2, sign * (after - edge) / 2)]
    return points


def div_source(records, stop):
    listed = ", ".join(f"{time:.9e}, {value:.9e}" for time, value in div_corners(records, stop))
    return [f"Bdiv divs 0 V = {{vdd}} / 2 * (1 + tanh({EDGE_GAIN:.9e} *",
            f"+ pwl(time, {listed})))"]


def code_points(records, field, bit):
    """A code bit for each cycle, written one period after the launch before it."""
    level = (records[0][field] >> bit) & 1
    points = [(0.0, level)]
    for previous, record in zip(records, records[1:]):
        value = (record[field] >> bit) & 1
        if value != level:
            moment = previous["launch"] + previous["period"]
            points += [(moment, level), (moment + RAMP, value)]
            level = value
    return points


def pwl(name, node, points):
    body = [f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(body), 6):
        lines.append("+ " + "  ".join(body[start:start + 6]))
    lines[-1] += ")"
    return lines


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck():
    records, end = cycles()
    stop = end - records[-1]["period"]
    rates = ", ".join(dict.fromkeys(f"{segment['mhz']:g}" for segment in schedule.SEGMENTS))
    lines = [
        f"USTIX DTC bench, coarse steps at {rates} MHz, fine range and INL",
        "",
        "* ============================================================================",
        "* dtc.sp  Coarse steps, fine range, INL and supply current",
        "* ============================================================================",
        "",
        "* Written by benches/dtc_deck.py from benches/dtc_schedule.py. Edit those",
        "* and run make benches/dtc.sp.",
        "",
        "* ----------------------------------------------------------------------------",
        "* Supplies",
        "* ----------------------------------------------------------------------------",
        "Vdd  vdd  0 {vdd}",
        "Vdtc vdtc 0 {vdd}",
        "Vss  vss  0 0",
        "",
        "* ----------------------------------------------------------------------------",
        "* Eight phases through kit buffers",
        "* ----------------------------------------------------------------------------",
        "* The phases and DIV are smooth edges from B sources, which set no",
        "* breakpoints. A PWL corner restarts the integration at a tenth of the last",
        "* step, and the phases' corners took about a fifth of the time points.",
    ]
    for phase in range(8):
        lines += phase_source(phase, stop)
    for phase in range(8):
        lines.append(f"Xbp{phase} src{phase} vss vss vdd vdd p{phase} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "* ----------------------------------------------------------------------------",
        "* DIV high three cycles of five, at the divider's clock-to-output",
        "* ----------------------------------------------------------------------------",
    ]
    lines += div_source(records, stop)
    lines += [
        "Xbdiv divs vss vss vdd vdd div sky130_fd_sc_hd__buf_2",
        "",
        "* ----------------------------------------------------------------------------",
        "* Codes through kit buffers",
        "* ----------------------------------------------------------------------------",
        "* Each cycle's code is written one period after the previous launch, while",
        "* that cycle's edge is still in flight, so the latches must hold it.",
    ]
    for field, width, prefix in (("csel", 4, "c"), ("fsel", 8, "f")):
        for bit in reversed(range(width)):
            lines += pwl(f"V{prefix}{bit}", f"{prefix}s{bit}", code_points(records, field, bit))
    for field, width, prefix in (("csel", 4, "c"), ("fsel", 8, "f")):
        for bit in reversed(range(width)):
            lines.append(f"Xb{prefix}{bit} {prefix}s{bit} vss vss vdd vdd {field}{bit} "
                         "sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "* ----------------------------------------------------------------------------",
        "* DTC under test, FB into the TDC input and the logic clock buffer",
        "* ----------------------------------------------------------------------------",
        "Xdut vdtc vss div p7 p6 p5 p4 p3 p2 p1 p0 csel3 csel2 csel1 csel0",
        "+ fsel7 fsel6 fsel5 fsel4 fsel3 fsel2 fsel1 fsel0 fb dtc",
        "Xtdc vdd vss fb tdcin phase_rx",
        "Xckb vdd vss fb ckin phase_rx",
        "Cw_fb fb vss 5f",
        "",
        "* ----------------------------------------------------------------------------",
        "* Run",
        "* ----------------------------------------------------------------------------",
        ".save " + SAVED[0],
        "+ " + SAVED[1],
        ".options method=trap reltol=1e-4 klu bypass=1",
        "* The 10 ps step limit stops a step from outgrowing the next phase edge,",
        "* which halves the rejected steps and saves more than the added points.",
        ".control",
        "set num_threads=1",
        f"tran 10p {stop * 1e9:.4f}n 0 10p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata dtc.dat " + SAVED[0],
        "+ " + SAVED[1],
        "quit",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    DECK.write_text(deck())
    return 0

if __name__ == "__main__":
    sys.exit(main())
