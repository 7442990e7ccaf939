#!/usr/bin/env python3
# ============================================================================
# sync_post.py  SYNC one-shot figures from the run's waveforms
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ustix import post  # noqa: E402
from ustix.measure import MeasureError, crossings, read_wrdata  # noqa: E402

PHASES   = 2
COLUMNS  = ("time", "v(p0)", "v(ckr)", "v(div)", "v(sync)", "v(hold)", "v(resetb)",
            "v(xmmd.halt)", "v(xdut.halted)")
SETTLED  = 2       # DIV intervals after the reset release that set the nominal period


# ----------------------------------------------------------------------------
# One reference phase
# ----------------------------------------------------------------------------

def analyse(table):
    """Restarts, longest pause and release delay of one run."""
    for name in COLUMNS:
        if name not in table:
            raise MeasureError(f"column {name} is missing")
    time = table["time"]
    vdd = float(np.max(table["v(resetb)"]))
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"RESETB reaches {vdd:.3f} V, not a 1.8 V rail")
    level = vdd / 2

    clock = crossings(time, table["v(p0)"], level, "rise")
    reference = crossings(time, table["v(ckr)"], level, "rise")
    divider = crossings(time, table["v(div)"], level, "rise")
    release = crossings(time, table["v(resetb)"], level, "rise")
    pulses = crossings(time, table["v(sync)"], level, "rise")
    if clock.size < 20 or reference.size < 4:
        raise MeasureError(f"only {clock.size} P0 and {reference.size} CKR edges")
    if release.size != 1:
        raise MeasureError(f"RESETB rises {release.size} times, not once")
    pulses = pulses[pulses > release[0]]
    if pulses.size != 1:
        raise MeasureError(f"{pulses.size} SYNC pulses after the reset release, not one")
    clock_period = float(np.median(np.diff(clock)))
    reference_period = float(np.median(np.diff(reference)))

    divider = divider[divider > release[0]]
    intervals = np.diff(divider)
    before = intervals[divider[1:] < pulses[0]]
    if before.size < SETTLED:
        raise MeasureError(f"only {before.size} DIV intervals before the SYNC pulse")
    nominal = float(np.median(before[-SETTLED:]))

    # Every halt of the prescaler for half a P0 period or more is a restart,
    # and no other cycle may depart from the modulus by half a P0 period. The
    # divider's halt gate glitches for tens of ps at the edge that sees SYNC,
    # before its last-period flop clears, so shorter pulses are not counted.
    starts = crossings(time, table["v(xmmd.halt)"], level, "rise")
    ends = crossings(time, table["v(xmmd.halt)"], level, "fall")
    halts = []
    for start in starts[starts > divider[0]]:
        later = ends[ends > start]
        end = later[0] if later.size else time[-1]
        if end - start >= clock_period / 2:
            halts.append(start)
    halts = np.array(halts)
    result = {"restarts": int(halts.size), "clock_period": clock_period,
              "reference_period": reference_period}
    if halts.size == 0:
        raise MeasureError("the divider never halted")
    halted = np.searchsorted(divider, halts[0]) - 1
    if not before.size <= halted <= intervals.size - 2:
        raise MeasureError("no whole DIV cycle follows the restart, or it precedes the pulse")
    irregular = np.abs(intervals - nominal) > clock_period / 2
    irregular[halted] = False
    result["irregular"] = int(np.count_nonzero(irregular))
    stretch = intervals[halted] - nominal

    # release delay, from the last CKR edge before the first edge after the halt
    first = divider[halted + 1]
    earlier = reference[reference < first]
    if earlier.size == 0:
        raise MeasureError("no CKR edge precedes the restart")
    result["delay"] = first - earlier[-1]

    # The one-shot takes the first CKR edge after its halted flop sets, and a
    # reference edge that just misses the flop gives the longest pause. The
    # worst case replaces the wait seen here by a whole reference period.
    ready = crossings(time, table["v(xdut.halted)"], level, "rise")
    ready = ready[(ready > divider[halted]) & (ready < earlier[-1])]
    if ready.size != 1:
        raise MeasureError(f"the one-shot's halted flop sets {ready.size} times in the restart cycle")
    wait = earlier[-1] - ready[0]

    # The divider samples the release on the first P0 edge after HOLD falls,
    # so that wait too is replaced by its longest, one P0 period.
    falls = crossings(time, table["v(hold)"], level, "fall")
    falls = falls[(falls > earlier[-1]) & (falls < first)]
    if falls.size != 1:
        raise MeasureError(f"HOLD falls {falls.size} times between the release and the restart")
    sampling = clock[clock > falls[0]]
    if sampling.size == 0:
        raise MeasureError("no P0 edge follows the release")
    quantum = sampling[0] - falls[0]
    result["pause"] = stretch / reference_period
    result["pause_worst"] = (stretch - wait - quantum + clock_period + reference_period) / reference_period
    return result


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(folder):
    folder = Path(folder)
    runs = [analyse(read_wrdata(folder / f"sync_{phase}.dat")) for phase in range(PHASES)]
    restarts = [run["restarts"] for run in runs]
    delays = np.array([run["delay"] for run in runs])
    clock_period = float(np.median([run["clock_period"] for run in runs]))
    return {
        "pause_ref_periods": max(run["pause_worst"] for run in runs),
        "pause_seen_ref_periods": max(run["pause"] for run in runs),
        "ref_to_div_max_ns": 1e9 * float(delays.max()),
        "ref_to_div_min_ns": 1e9 * float(delays.min()),
        "ref_to_div_max_cycles": float(delays.max()) / clock_period,
        "restarts": max(restarts),
        "restarts_min": min(restarts),
        "irregular_cycles": sum(run["irregular"] for run in runs),
    }


def main():
    return post.run("sync_post", figures)


if __name__ == "__main__":
    sys.exit(main())
