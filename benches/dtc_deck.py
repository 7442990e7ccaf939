#!/usr/bin/env python3
# ============================================================================
# dtc_deck.py  Writes the DTC bench deck from its schedule
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import dtc_schedule as schedule  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "dtc.sp"
RAMP = 100e-12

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


def phase_points(phase, stop):
    """Corners of one phase over every segment, as (time, level) pairs."""
    points, start = [(0.0, 0)], schedule.TSTART
    for segment in schedule.SEGMENTS:
        period = 1e-6 / segment["mhz"]
        for count in range(len(segment["pairs"]) * schedule.MODULUS):
            rise = start + count * period + phase * period / 8
            if rise + period / 2 + schedule.TEDGE >= stop:
                break
            points += [(rise, 0), (rise + schedule.TEDGE, 1),
                       (rise + period / 2, 1), (rise + period / 2 + schedule.TEDGE, 0)]
        start += len(segment["pairs"]) * schedule.MODULUS * period
    return points


def div_points(records):
    points = [(0.0, 0)]
    for record in records:
        rise = record["launch"] + record["div"] * record["period"]
        fall = rise + 3 * record["period"]
        points += [(rise, 0), (rise + schedule.TEDGE, 1), (fall, 1), (fall + schedule.TEDGE, 0)]
    return points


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
    ]
    for phase in range(8):
        lines += pwl(f"Vp{phase}", f"src{phase}", phase_points(phase, stop))
    for phase in range(8):
        lines.append(f"Xbp{phase} src{phase} vss vss vdd vdd p{phase} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "* ----------------------------------------------------------------------------",
        "* DIV high three cycles of five, at the divider's clock-to-output",
        "* ----------------------------------------------------------------------------",
    ]
    lines += pwl("Vdiv", "divs", div_points(records))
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
        ".control",
        "set num_threads=1",
        f"tran 10p {stop * 1e9:.4f}n 0 20p",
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
