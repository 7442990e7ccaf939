# TDC bench run time

## 1. Seen

One run of the TDC bench took about 200 s of CPU (schematic with estimated wire loads, 39 to 49 reference cycles), against under a minute planned. Sign-off runs the deck 63 times, at three corners with 20 mismatch samples each for the static phase error row, so the bench took the largest share of CI's CPU time. Note that a first call of `signoff sim` on this bench also starts the mismatch samples, as many at once as there are cores, unless `--samples 0` or `-j` is given.

## 2. Cause

The block holds about 530 kit transistors. A cycle holds about 146 time points, and under a fifth of them lie in the quiet parts of the cycle. The rest follow the edges down the line and the clock path in steps of 20 to 30 ps that the truncation error sets. With `itl4=40` every count stayed the same, so the rejected points come from the truncation error and not from failed Newton steps.

Looser tolerances change the codes. With `trtol=15` two codes changed and thresholds moved by 10 to 20 ps, and with `reltol=3e-3` a false code 9 appeared at a skew that reads 7. With `trtol=2` one threshold moved by about 5 ps, so the default setting carries about that much numerical error.

The levels row needs all 15 codes at the fast corner (bins near 25 ps, the narrowest 9 ps) and the end codes at the slow corner (near 290 ps from zero), which rules out a short or coarse sweep. A first grid with 28 ps steps beyond 200 ps lost code 1 in 3 of 14 mismatch samples at the typical corner.

## 3. Fix

The deck keeps the default tolerances and a grid of 71 skews (10 ps steps within 260 ps of zero, 20 ps steps out to 440 ps). It stops in each reference cycle once Q has settled, reads the code and rewrites the FB source for the next cycle. Every rewritten source must keep a corner at the breakpoint that ngspice already holds, or the solver steps over the new FB edge in one 380 ps step.

Each read lies in the lowest open bracket above the last read, so the skew rises as in a sweep. This matters because the flops remember their last decision (note on the TDC flop memory), and reading the widest bracket first moved five thresholds by 10 to 20 ps. With no open bracket above, the next read returns to the lowest skew. The first cycle settles at the lowest skew with every flop at 0, so the search starts at zero skew. The search ends when every bracket is one grid step wide, which gives the same thresholds, levels and offset as a full sweep of the grid. Once two codes between 0 and 14 are known, the read goes to the grid point 5 ps below the threshold's place on a line fitted to them, which took 32 to 35 reads offline on six measured transfers against 39 to 47 for bracket middles. The line is used only for 5 to 200 ps a code, because two reads of one code give a slope of zero plus rounding and sent 3 of 20 fast-corner samples up one grid step at a time (25 to 27 reads in place of 8 to 10).

The deck runs with device bypass and KLU. With both, the first Newton step of the operating point drove the poly resistors of the retiming delay (`xdut.xdelay.xr2`) out of range in 3 of 20 mismatch samples at the fast corner, and sign-off voids a run that prints that error. The deck therefore sets `noopiter`, so the operating point starts with gmin stepping (which the sparse solver fell back to at the fast corner anyway), and the same 20 samples then printed no error.

A mismatch sample is judged on `offset_ps` alone, which takes only the thresholds of codes 7 and 8. The deck reads the kit's mismatch switch (`.csparam sample = {MC_MM_SWITCH}`) and in a sample searches only those two brackets, starting at 33 ps a code (7 reads in place of 8). The two brackets end on the same grid points as in the whole search as long as a flop's decision depends on its last one alone. The seed cannot tell a sample from the run without mismatch, because `.option seed` is 1 in both. The deck writes the number of thresholds searched (14 or 2) into its data, and for 2 the post script prints the offset, bubbles, timing and current but no levels or step figures, which no row judges in a sample.

The figures before and after are given in the results of the TDC bench before and after the threshold search. At all three corners the 14 thresholds came out the same, and CPU time fell from 204 to 210 s a run to 98 to 127 s. A sample fell from about 180 s to about 30 s. With the planted fault `tdc_taps_swapped` the levels row still fails. Sign-off's CPU time on this bench is expected to fall from about 12,600 s to about 2,200 s.

## 4. Attempts and open points

A skewed split, single steps in narrow brackets and interpolation between the bracket ends did not beat the bracket middles offline. Options given at a stop (`option trtol=30`) do not reach the running transient, so the quiet part of a cycle cannot get its own tolerances. `itl4`, `abstol` and `vntol` and a larger step limit gained under 2% (results, section 5).

In slow mismatch sample 20 threshold 8 came out one grid step lower after the change, which moved the offset from -33.95 to -39.54 ps. Either that skew lies within the bench's 5 ps of numerical error, or a flop depends on more than its last decision, which was not isolated. A sample's offset is thus known to about half a grid step either way. A run without mismatch still takes about 100 to 130 s, up to twice the minute planned.
