# TDC bench run time

## 1. What was seen

One run of the TDC bench takes 80 to 170 s of CPU (schematic with estimated wire loads, 72 reference cycles), against about 15 s planned for it. The range follows the load on the machine. About 5 to 10 s of each run is spent expanding the kit's device subcircuits, and each reference cycle then costs about 1.4 s at the typical corner. A first call of `signoff sim` on this bench also started the mismatch samples of the static phase error row, eight runs at once.

## 2. Cause

The block holds about 530 kit transistors, and every reference cycle moves two line edges, two clock-path edges, 14 flop decisions and the retiming rank, which gives about 145 accepted time points and 870 iterations a cycle at the default tolerances. Looser tolerances were tried on a 30-cycle run. With `trtol=15` two codes changed and thresholds moved by 10 to 20 ps, and with `reltol=3e-3` a false code 9 appeared at a skew that reads 7. With `trtol=2` one threshold moved by about 5 ps at 1.8 times the cost, so the default setting carries about that much numerical error. The levels row needs every one of the 15 codes seen at the fast corner (bins near 25 ps) and the end codes at the slow corner (near 340 ps from zero), which rules out a short sweep.

## 3. Fix

The deck keeps the default tolerances and the grid of skews, 10 ps steps within 260 ps of zero and 20 ps steps out to 440 ps, 71 points in all. A first grid with 28 ps steps beyond 200 ps lost code 1 in 3 of 14 mismatch samples at the typical corner, because that bin lay between two coarse steps. The bench loads Q with kit inverters rather than buffers, runs with device bypass and saves only the vectors that it reads (note on CI run time and device bypass).

The grid is no longer swept point by point. The run stops in each reference cycle after Q has settled, reads the code, and rewrites the FB source for the next cycle. The next read is the middle of an open bracket around a threshold, the lowest one above the last read, so that the skew still rises from one read to the next as in the sweep. The TDC's flops remember their last decision (note on the TDC flop memory), and with the widest bracket read first instead, five thresholds moved by 10 to 20 ps and the offset by 5 to 10 ps. When no open bracket lies above the last read, the next read returns to the lowest skew. The search ends when every bracket is one grid step wide, which leaves the same brackets, and so the same thresholds, levels and offset, as the full sweep. An ideal transfer needs 35 to 51 reads, including the returns, for steps of 20 to 43 ps. Because the run stops between reads, every rewritten source keeps a corner at the time that ngspice already holds as its next breakpoint, or the solver stepped over the new FB edge in one 380 ps step.

The results of both decks are given in the table below (schematic with estimated wire loads, `ngspice -b` on the decks that `signoff sim signoff/ustix.toml tdc --samples 0` writes, user CPU time with seven to ten other simulations on the eight cores).

| Corner  | Deck   | Read cycles | CPU (s) | Levels | Offset (ps) | Step (ps) | Retime (ns) |
|---------|--------|------------:|--------:|-------:|------------:|----------:|------------:|
| typical | sweep  | 71          | 225     | 15     | -1.047      | 32.425    | 2.584       |
| typical | search | 45          | 176     | 15     | -1.047      | 32.425    | 2.569       |
| slow    | sweep  | 71          | 233     | 15     | -10.732     | 42.805    | 3.059       |
| slow    | search | 48          | 176     | 15     | -10.731     | 42.804    | 3.072       |
| fast    | sweep  | 71          | 361     | 15     | 5.984       | 25.519    | 2.085       |
| fast    | search | 38          | 180     | 15     | 5.984       | 25.519    | 2.185       |

Every threshold came out the same at the typical and fast corners. At the slow corner code 5 was reached 10 ps earlier, which moved no printed figure beyond 0.002 ps. The retiming delay is the median of a delay that spreads from 1.86 to 2.28 ns from cycle to cycle at the fast corner in the sweep as well, so its median moves with the set of cycles read. The latest Q move after FB (`q_settle_ns`) rose from 3.36 to 4.38 ns at the slow corner, because the search changes up to all 14 bits at once when it returns to the lowest skew, which the sweep never does. The search cuts the read cycles by a third to a half. A search cycle costs about 15% more than a sweep cycle, because more Q bits change, so the CPU time fell by 22 to 50% and still exceeds the minute planned for a run. KLU took a further 17% off at the typical corner with the same figures (147 s against 176 s), but it is not used, because it failed the operating point of 3 of 20 mismatch samples at the fast corner (note on CI run time and device bypass).
