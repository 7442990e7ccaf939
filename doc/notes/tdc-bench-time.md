# TDC bench run time

## 1. What was seen

One run of the TDC bench took about 200 s of CPU on this machine (schematic with estimated wire loads, 39 to 49 reference cycles), against under a minute planned for it. Sign-off runs the deck 63 times, at three corners and for 20 mismatch samples at each corner for the static phase error row, so the bench was the largest share of CI's CPU time. A first call of `signoff sim` on this bench also starts the mismatch samples, as many runs at once as there are cores, unless `--samples 0` or `-j` is given.

## 2. Cause

The block holds about 530 kit transistors. ngspice's own accounting of one run at the typical corner (47 cycles, sparse solver, device bypass) is given in the table below.

| Item                     | Value  |
|--------------------------|-------:|
| Newton iterations        | 40,128 |
| Accepted time points     | 6,857  |
| Rejected time points     | 1,649  |
| Analysis time (s)        | 219    |
| Device load (s)          | 148    |
| Matrix factorisation (s) | 38     |
| Matrix solve (s)         | 15     |

A cycle holds about 146 time points, and under a fifth of them lie in the quiet parts of the cycle. The rest follow the edges down the line and the clock path after REF and FB rise, after FB falls and after REF falls, in steps of 20 to 30 ps that the truncation error sets. With `itl4=40` every count stayed the same, so the rejected points come from the truncation error and not from failed Newton steps. Looser tolerances change the codes: with `trtol=15` two codes changed and thresholds moved by 10 to 20 ps, and with `reltol=3e-3` a false code 9 appeared at a skew that reads 7. With `trtol=2` one threshold moved by about 5 ps, so the default setting carries about that much numerical error.

The levels row needs every one of the 15 codes seen at the fast corner (bins near 25 ps, the narrowest 9 ps) and the end codes at the slow corner (near 290 ps from zero), which rules out a short or coarse sweep. A first grid with 28 ps steps beyond 200 ps lost code 1 in 3 of 14 mismatch samples at the typical corner.

## 3. Fix

### 3.1 Search

The deck keeps the default tolerances and the grid of skews, 10 ps steps within 260 ps of zero and 20 ps steps out to 440 ps, 71 points in all. The run stops in each reference cycle after Q has settled, reads the code, and rewrites the FB source for the next cycle. Every rewritten source keeps a corner at the time that ngspice already holds as its next breakpoint, or the solver stepped over the new FB edge in one 380 ps step.

Each read lies inside an open bracket around a threshold, the lowest such point above the last read, so that the skew rises from one read to the next as in a sweep. The TDC's flops remember their last decision (note on the TDC flop memory), and with the widest bracket read first instead, five thresholds moved by 10 to 20 ps. When no open bracket lies above the last read, the next read returns to the lowest skew. The search ends when every bracket is one grid step wide, which leaves the same brackets, and so the same thresholds, levels and offset, as a full sweep of the grid.

Once two codes between 0 and 14 are known, the read goes to the grid point below the threshold's place on a line fitted to those codes against skew, 5 ps late, and not to the bracket middle. Offline, on the six transfers measured here, this took 33 to 36 reads against 39 to 47 for the bracket middles. A skewed split, single steps in narrow brackets and interpolation between the bracket ends were tried in the same way and did not beat the bracket middles.

### 3.2 Solver

The deck runs with device bypass and KLU. On a 12-cycle run KLU cut the device load from 43 to 34 s, the factorisation from 11.9 to 4.7 s and the solve from 4.7 to 1.4 s, with the same codes. With KLU and bypass the first plain Newton step of the operating point drove the poly resistors of the retiming delay (`xdut.xdelay.xr2`) out of range in 3 of 20 mismatch samples at the fast corner. The run recovers, but the error line voids it in sign-off. The deck therefore sets `noopiter`, so the operating point starts with gmin stepping, which the sparse solver fell back to at the fast corner anyway. Operating points of the same 20 samples then printed no error.

### 3.3 Mismatch samples

A mismatch sample is judged on `offset_ps` alone, which takes only the thresholds of codes 7 and 8. The deck reads the kit's mismatch switch, which the sign-off header sets to 1 in a sample and to 0 otherwise (`.csparam sample = {MC_MM_SWITCH}`), and then keeps only those two brackets. The seed cannot tell the two apart, because `.option seed` is 1 both in the run without mismatch and in sample 1. The deck writes the number of thresholds searched (14 or 2) as a column of its data, and for 2 the post script prints the offset, bubbles, timing and current, but not the levels and step figures. No row judges those in a sample. The two brackets end on the same grid points as in the whole search, so the offset is the same (table in section 4).

## 4. Results

The results of the deck before (commit 89dcff8) and after these changes (commit d4760cc) are given in the table below (schematic with estimated wire loads, `signoff sim signoff/ustix.toml tdc --corner CORNER --samples 0 -j 1`, user CPU time of the command with seven to twelve other simulations on the eight cores). Reads count the cycles after the settling cycle.

| Corner  | Deck   | Reads | CPU (s) | Levels | Offset (ps) | Step (ps) | Step min (ps) | Step max (ps) | Retime (ns) |
|---------|--------|------:|--------:|-------:|------------:|----------:|--------------:|--------------:|------------:|
| typical | before | 45    | 204     | 15     | -1.0467     | 32.425    | 28.27         | 41.177        | 2.5693      |
| typical | after  | 32    | 101     | 15     | -1.0467     | 32.425    | 28.27         | 41.177        | 2.5262      |
| slow    | before | 47    | 204     | 15     | -10.731     | 42.804    | 27.631        | 62.756        | 3.0718      |
| slow    | after  | 35    | 108     | 15     | -10.731     | 42.804    | 27.631        | 62.756        | 3.0464      |
| fast    | before | 37    | 210     | 15     | 5.9836      | 25.519    | 9.3828        | 39.834        | 2.1854      |
| fast    | after  | 34    | 132     | 15     | 5.9836      | 25.519    | 9.3828        | 39.834        | 2.1817      |

Every one of the 14 thresholds came out the same at each corner. The typical row after the change is the CPU time of its ngspice process, because it ran beside its mismatch samples. The retiming delay is the median of a delay that spreads by a few hundred picoseconds from cycle to cycle, so it moves with the set of cycles read, and so do the latest Q move after FB (`q_settle_ns`, 4.38 against 4.58 ns at the slow corner) and the supply current (within 0.4%).

The mismatch samples at the typical corner are given in the table below (`signoff sim signoff/ustix.toml tdc --corner typical --samples 3`, CPU time of each ngspice process).

| Sample | Reads before | Reads after | CPU before (s) | CPU after (s) | Threshold 7 (ps) | Threshold 8 (ps) | Offset (ps) |
|-------:|-------------:|------------:|---------------:|--------------:|-----------------:|-----------------:|------------:|
| 1      | 46           | 9           | not logged     | 37            | -11.1            | 20.0             | 4.412       |
| 2      | 45           | 9           | 176            | 34            | -9.4             | 11.0             | 0.81101     |
| 3      | 45           | 9           | 184            | 35            | -2.4             | 28.7             | 13.167      |

Thresholds 7 and 8 and the offset of each sample are the same before and after, and so is the row's figure (25.193 ps, 3 sigma of the three samples).

All 20 mismatch samples at the fast corner, the corner where KLU had failed operating points, ran without an error after the change (`signoff sim signoff/ustix.toml tdc --corner fast --samples 20`, commit d4760cc). They took 7 to 12 reads and 23 to 50 s of CPU each, 34 s on average, and gave offsets from -1.18 to 10.28 ps (mean and 3 sigma from -2.46 to 13.83 ps). They were not run with the deck from before. Sign-off runs the deck 3 times without mismatch and 60 times with it, so its CPU time is expected to fall from about 12,600 s to about 2,400 s.

## 5. Tries not kept

The settings below were measured on the first 12 cycles of the typical run and left out.

| Setting                                   | Result                                                        |
|-------------------------------------------|---------------------------------------------------------------|
| `option trtol=30` given at a stop         | same time points and iterations, so options set between stops do not reach the running transient, and the quiet part of a cycle cannot get its own tolerances this way |
| `itl4=40`                                 | same counts                                                   |
| `abstol=1e-10 vntol=1e-5`                 | 1.7% fewer iterations, same codes, within the spread of the CPU time |
| largest step 1 ns in place of 500 ps      | 0.6% fewer accepted points, more rejected ones, same codes    |
