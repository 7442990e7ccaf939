# DCO testbench: DC sweep from the point before, transients on KLU

## 1. Change

Under the kit's HSPICE compatibility (`set ngbehavior=hsa`), ngspice solves every point of a DC sweep as a new operating point from its junction defaults, so each FINE code took about 33 Newton iterations and a code whose cold start failed fell into gmin stepping. A deck that holds an event-driven instance takes the other path of the sweep, in which each point starts from the one before and falls back to a full operating point only when that fails. The DCO testbench therefore holds one idle `d_pullup` with no analog connection, and sets `xtrtol` to 7 so that its transients keep the default `trtol`.

The sweep walks FINE in Gray order through a second source (`vgray`), so exactly one bit changes from one point to the next, and writes the applied code (`v(code)`) beside VBP. The post script sorts the points by that code and refuses a file in which a code is missing, repeated or not an integer. After the noise analysis the deck selects KLU for its transients, which start from the phases held at the rails and from the solution before them, and saves only the vectors that it reads. KLU needs that starting point: in a scratch deck whose first transient started cold on KLU, dynamic and true gmin stepping and source stepping failed (singular matrix at the base filter's middle node), and the operating point took about 350 s before ngspice's transient operating point found it. The ring, its bias and the tolerances of every analysis are unchanged, and device bypass stays off.

## 2. Runs

The runs are given in the table below. All are schematic, run with `signoff sim signoff/ustix.toml dco --corner C --at ...` (the `--at` values are those of each corner, so that one run is made). The "before" runs used the deck of commit fbe5dd2, which is unchanged since f3c621f, from a copy of that commit. The "after" runs used commit 713d236. Each pair ran side by side on a machine that carried other runs (load average 5 to 7 on 8 cores).

| Corner | Options | Before | After |
|---|---|---|---|
| Typical (tt, 1.80 V, 27 °C) | `--corner typical --at temp=27` | fbe5dd2 | 713d236 |
| Slow (ss, 1.71 V, 125 °C) | `--corner slow --at temp=125` | fbe5dd2 | 713d236 |
| Fast (ff, 1.89 V, -40 °C) | `--corner fast --at temp=-40` | fbe5dd2 | 713d236 |
| Slow, 1.71 V, -40 °C | `--corner slow --at temp=-40` | fbe5dd2 | 713d236 |
| Fast, 1.71 V, 125 °C | `--corner fast --at vdd=1.71 --at temp=125` | fbe5dd2 | 713d236 |

## 3. Figures

The figures of the rows and the DAC reversals are given in the table below. Each value was the same before and after to the six digits that the post script prints. At slow, 1.71 V, -40 °C no band reaches 600 to 800 MHz, so the post script stops at its run near 800 MHz in both decks (as it did in the run recorded in the note on the crossings), and the values were read from the run folders with the post script's own functions.

| Corner | Lowest (MHz) | Highest (MHz) | Least overlap (%) | Largest FINE step (kHz) | DAC reversals | Band 8, FINE 512 (MHz) |
|---|---|---|---|---|---|---|
| Typical | 395.157 | 861.499 | 66.373 | 139.661 | 0 | 573.543 |
| Slow | 369.892 | 832.541 | 45.9004 | 108.415 | 0 | 542.574 |
| Fast | 434.821 | 879.261 | 76.3314 | 155.311 | 0 | 612.222 |
| Slow, 1.71 V, -40 °C | 199.474 | 510.04 | 56.6627 | no band in range | 0 | 306.068 |
| Fast, 1.71 V, 125 °C | 717.278 | 1228.72 | 47.9913 | 91.388 | 0 | 939.325 |

Every other figure that the post script printed, and the least DAC source voltage and bias noise that the deck prints, were compared as well. The largest changes were in the step response: `step_705_704_kick_pct` 10.0661 to 10.0663 and `step_704_703_khz` -96.4873 to -96.488 at typical, `step_705_704_kick_pct` 68.5069 to 68.507 at fast, and `fine_kick_pct` 209.38 to 209.379 and `phase_spacing_error_ps` -0.0745931 to -0.0745932 at fast and hot. These are rounding changes of the solver, far inside the resolution of the period windows. The least DAC source voltage and the bias noise at 1 and 10 MHz agreed to nine digits.

## 4. Run time

The ngspice analysis time (`rusage time`) of each run and the number of gmin steppings in the DC sweep are given in the table below.

| Corner | Before (s) | After (s) | Gmin steppings before | Gmin steppings after |
|---|---|---|---|---|
| Typical | 217.9 | 155.4 | 31 | 0 |
| Slow | 220.4 | 171.5 | 3 | 0 |
| Fast | 261.0 | 191.7 | 82 | 15 |
| Slow, 1.71 V, -40 °C | 221.6 | 182.5 | 28 | 0 |
| Fast, 1.71 V, 125 °C | 239.2 | 158.0 | 41 | 0 |

Earlier runs made one at a time at a lighter load gave 181.9 s before and 143.7 s after at typical, and 191.0 and 143.7 s at slow, with the same figures. The DC sweep now takes 22 to 46 s of a run against 73 to 83 s before. In the lighter-load run at typical after the change, the sweep took 32 s and the rest split into about 75 s for the 32 band runs, 10 s for the fixed and midpoint runs, 9 s for the run near 800 MHz and 28 s for the two step runs, so the band runs are now the largest part. At the fast corner 15 codes still fail their first Newton solve and fall back to gmin stepping, and a limit of 200 iterations a point left 12 of them (scratch sweep of the same deck). Holding the ring's phases at the rails in a scratch copy left VBP unchanged to 0.001 µV and did not remove them, so the ring is not their cause.

These times were taken on a machine that carried other runs. The CI run of commit 21f6d4c measured 19 CPU minutes for this bench at a corner, against 3.6 to 4.4 minutes for the same deck here, so the ratio above, not the absolute time, is what carries over to CI.
