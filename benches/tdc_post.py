#!/usr/bin/env python3
# ============================================================================
# tdc_post.py  TDC transfer, offset and timing from the skew sweep
# ============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ustix import post  # noqa: E402
from ustix.measure import MeasureError, crossings, read_wrdata  # noqa: E402

TAPS = 14
MID_CODE = 7

# Q is read this long after each FB edge, after the retiming rank and well
# before the next FB edge.
READ_DELAY = 8e-9

# largest skew that the deck sets, with margin
SKEW_LIMIT = 1e-9


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def thermometer(word):
    """Count of ones of a thermometer word (Q0 first), or None for a bubble."""
    word = int(round(word))
    if word < 0 or word >= 1 << TAPS:
        raise MeasureError(f"word {word} does not fit {TAPS} bits")
    count = bin(word).count("1")
    return count if word == (1 << count) - 1 else None


def skew(reference, feedback):
    """FB edge less the nearest REF edge, also beyond the first and last REF edge."""
    if reference.size < 1 or feedback.size < 1:
        raise MeasureError("too few edges to pair")
    nearest = np.abs(feedback[:, None] - reference[None, :]).argmin(axis=1)
    result = feedback - reference[nearest]
    if np.any(np.abs(result) > SKEW_LIMIT):
        raise MeasureError("an FB edge has no reference edge beside it")
    return result


def value_at(time, values, instants):
    """Value of a piecewise-constant trace just before each instant."""
    index = np.searchsorted(time, instants, side="right") - 1
    if np.any(index < 0) or np.any(instants > time[-1]):
        raise MeasureError("an instant lies outside the trace")
    return values[index]


def levels(skews, codes):
    """Distinct codes along the longest non-decreasing run of valid codes, in skew order.

    Bubbles (None) count as no level, so a swapped pair of taps loses levels.
    """
    order = np.argsort(skews, kind="stable")
    sequence = [codes[i] for i in order if codes[i] is not None]
    if not sequence:
        raise MeasureError("no valid thermometer code in the sweep")
    # longest non-decreasing subsequence, patience sorting
    tails, links, ends = [], [None] * len(sequence), []
    for position, code in enumerate(sequence):
        slot = int(np.searchsorted(tails, code, side="right"))
        links[position] = ends[slot - 1] if slot else None
        if slot == len(tails):
            tails.append(code)
            ends.append(position)
        else:
            tails[slot] = code
            ends[slot] = position
    chain, position = [], ends[-1]
    while position is not None:
        chain.append(sequence[position])
        position = links[position]
    return len(set(chain))


def thresholds(skews, codes, wanted=range(1, TAPS + 1)):
    """Skew at which the code first reaches k, for each k wanted.

    Each threshold lies midway between the latest skew read below k and the
    earliest read at or above it.
    """
    skews = np.asarray(skews, dtype=float)
    valid = np.array([code is not None for code in codes])
    if valid.sum() < 2:
        raise MeasureError("fewer than two valid codes")
    skews = skews[valid]
    values = np.array([code for code in codes if code is not None])
    result = {}
    for k in wanted:
        below = skews[values < k]
        above = skews[values >= k]
        if below.size == 0 or above.size == 0:
            raise MeasureError(f"the sweep does not cross code {k}")
        result[k] = 0.5 * (below.max() + above.min())
    return result


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(data):
    """Figures of the sweep from the columns that the deck writes."""
    data = {name.lower(): column for name, column in data.items()}
    for name in ("time", "supply", "v(ref)", "v(fb)", "v(ckr)", "v(xdut.p)", "word", "idd", "searched"):
        if name not in data:
            raise MeasureError(f"column {name} is missing")
    time = data["time"]

    # a mismatch sample searches only the thresholds around mid code
    searched = np.unique(data["searched"])
    if searched.size != 1 or searched[0] not in (TAPS, 2):
        raise MeasureError(f"the deck searched {searched} thresholds, not {TAPS} or 2")
    whole = searched[0] == TAPS
    wanted = range(1, TAPS + 1) if whole else (MID_CODE, MID_CODE + 1)

    half = 0.5 * float(np.median(data["supply"]))
    if not 0.7 < half < 1.1:
        raise MeasureError(f"supply {2 * half:.3f} V is not a 1.8 V supply")

    reference = crossings(time, data["v(ref)"], half, "rise")
    feedback = crossings(time, data["v(fb)"], half, "rise")
    retime = crossings(time, data["v(xdut.p)"], half, "rise")
    received = crossings(time, data["v(ckr)"], half, "rise")

    # cycles read, the first one settles the bench
    feedback = feedback[1:]
    feedback = feedback[feedback + READ_DELAY < time[-1]]
    if feedback.size < 2 * len(wanted):
        raise MeasureError(f"only {feedback.size} FB cycles read")
    skews = skew(reference, feedback)

    words = value_at(time, data["word"], feedback + READ_DELAY)
    codes = [thermometer(word) for word in words]
    edges = thresholds(skews, codes, wanted)

    # when Q moves inside each cycle
    moves = time[1:][np.diff(data["word"]) != 0]
    first, last = [], []
    for start in feedback:
        inside = moves[(moves > start) & (moves < start + 10e-9)]
        if inside.size:
            first.append(inside[0] - start)
            last.append(inside[-1] - start)
    if not first:
        raise MeasureError("Q never moves after FB")

    delays = []
    for start in feedback:
        after = retime[(retime > start) & (retime < start + 8e-9)]
        if after.size != 1:
            raise MeasureError("the retiming clock does not fire once a cycle")
        delays.append(after[0] - start)

    ckr = []
    for start in reference:
        after = received[(received > start) & (received < start + 2e-9)]
        if after.size:
            ckr.append(after[0] - start)
    if not ckr:
        raise MeasureError("CKR never follows REF")

    span = (time >= feedback[0]) & (time <= feedback[-1])
    current = np.trapezoid(data["idd"][span], time[span]) / (time[span][-1] - time[span][0])

    result = {"offset_ps": 0.5 * (edges[MID_CODE] + edges[MID_CODE + 1]) * 1e12}
    if whole:
        widths = np.diff([edges[k] for k in range(1, TAPS + 1)])
        result.update({
            "levels": levels(skews, codes),
            "step_ps": (edges[TAPS] - edges[1]) / (TAPS - 1) * 1e12,
            "step_min_ps": widths.min() * 1e12,
            "step_max_ps": widths.max() * 1e12,
        })
    result.update({
        "bubbles": sum(code is None for code in codes),
        "retime_ns": float(np.median(delays)) * 1e9,
        "q_first_ns": min(first) * 1e9,
        "q_settle_ns": max(last) * 1e9,
        "ckr_delay_ps": float(np.median(ckr)) * 1e12,
        "idd_ua": current * 1e6,
        "power_uw": current * 2 * half * 1e6,
    })
    return result


def main():
    return post.run("tdc_post", lambda folder: figures(read_wrdata(folder / "tdc.dat")))

if __name__ == "__main__":
    sys.exit(main())
