# TDC bench run time

## 1. What was seen

One run of the TDC bench takes 80 to 170 s of CPU (schematic with estimated wire loads, 72 reference cycles), against about 15 s planned for it. The range follows the load on the machine. About 5 to 10 s of each run is spent expanding the kit's device subcircuits, and each reference cycle then costs about 1.4 s at the typical corner. A first call of `signoff sim` on this bench also started the mismatch samples of the static phase error row, eight runs at once.

## 2. Cause

The block holds about 530 kit transistors, and every reference cycle moves two line edges, two clock-path edges, 14 flop decisions and the retiming rank, which gives about 145 accepted time points and 870 iterations a cycle at the default tolerances. Looser tolerances were tried on a 30-cycle run. With `trtol=15` two codes changed and thresholds moved by 10 to 20 ps, and with `reltol=3e-3` a false code 9 appeared at a skew that reads 7. With `trtol=2` one threshold moved by about 5 ps at 1.8 times the cost, so the default setting carries about that much numerical error. The levels row needs every one of the 15 codes seen at the fast corner (bins near 25 ps) and the end codes at the slow corner (near 340 ps from zero), which rules out a short sweep.

## 3. Fix

The deck keeps the default tolerances and steps the skew by 10 ps within 260 ps of zero and by 20 ps out to 440 ps, 71 read cycles in all. A first grid with 28 ps steps beyond 200 ps lost code 1 in 3 of 14 mismatch samples at the typical corner, because that bin lay between two coarse steps. The bench loads Q with kit inverters rather than buffers. While designing, single corners are run with `--samples 0`, and mismatch samples are run two at a time from the deck that `signoff sim` writes. The run time is still about eight times the plan's, which the CI estimate must carry (60 runs of the deck for the mismatch row at three corners). The deck now runs with device bypass and saves only the vectors that it reads, about 109 s against 171 s for a typical mismatch sample run side by side (note on CI run time and device bypass).
