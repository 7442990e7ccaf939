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

The first cycle settles the bench at the lowest skew and leaves every flop at 0, so the search starts at zero skew in the second cycle. Once two codes between 0 and 14 are known, the read goes to the grid point below the threshold's place on a line fitted to those codes against skew, 5 ps late, and not to the bracket middle. Offline, on the six transfers measured here, this took 32 to 35 reads against 39 to 47 for the bracket middles. A line is used only for steps of 5 to 200 ps a code. Two reads of the same code give a slope of zero plus rounding error, and in 3 of 20 mismatch samples at the fast corner such a line sent the reads up from the lowest skew one grid step at a time, 25 to 27 reads in place of 8 to 10, with the same thresholds. A skewed split, single steps in narrow brackets and interpolation between the bracket ends were tried in the same way and did not beat the bracket middles.

### 3.2 Solver

The deck runs with device bypass and KLU. On a 12-cycle run KLU cut the device load from 43 to 34 s, the factorisation from 11.9 to 4.7 s and the solve from 4.7 to 1.4 s, with the same codes. With KLU and bypass the first plain Newton step of the operating point drove the poly resistors of the retiming delay (`xdut.xdelay.xr2`) out of range in 3 of 20 mismatch samples at the fast corner. The run recovers, but the error line voids it in sign-off. The deck therefore sets `noopiter`, so the operating point starts with gmin stepping, which the sparse solver fell back to at the fast corner anyway. Operating points of the same 20 samples then printed no error.

### 3.3 Mismatch samples

A mismatch sample is judged on `offset_ps` alone, which takes only the thresholds of codes 7 and 8. The deck reads the kit's mismatch switch, which the sign-off header sets to 1 in a sample and to 0 otherwise (`.csparam sample = {MC_MM_SWITCH}`), and then keeps only those two brackets. The seed cannot tell the two apart, because `.option seed` is 1 both in the run without mismatch and in sample 1. The deck writes the number of thresholds searched (14 or 2) as a column of its data, and for 2 the post script prints the offset, bubbles, timing and current, but not the levels and step figures. No row judges those in a sample. The two brackets end on the same grid points as in the whole search as long as a flop's decision depends on its last one alone. The three samples at the typical corner kept their offsets, and one of two samples checked at the slow corner moved by half a grid step (section 4). A sample's line starts from its first code at 33 ps a code, the typical step, which took 7 reads in place of 8 for each of the three samples in section 4.

## 4. Results

The results of the deck before (commit 89dcff8) and after these changes (commit c298459 at the slow and fast corners, commit c67012a at the typical corner, the two giving the same reads and figures at all three corners) are given in the table below (schematic with estimated wire loads, `signoff sim signoff/ustix.toml tdc --corner CORNER --samples 0 -j 1`, user CPU time of the command with seven to twelve other simulations on the eight cores). Reads count the cycles after the settling cycle.

| Corner  | Deck   | Reads | CPU (s) | Levels | Offset (ps) | Step (ps) | Step min (ps) | Step max (ps) | Retime (ns) |
|---------|--------|------:|--------:|-------:|------------:|----------:|--------------:|--------------:|------------:|
| typical | before | 45    | 204     | 15     | -1.0467     | 32.425    | 28.27         | 41.177        | 2.5693      |
| typical | after  | 31    | 98      | 15     | -1.0467     | 32.425    | 28.27         | 41.177        | 2.5211      |
| slow    | before | 47    | 204     | 15     | -10.731     | 42.804    | 27.631        | 62.756        | 3.0718      |
| slow    | after  | 34    | 101     | 15     | -10.731     | 42.804    | 27.631        | 62.756        | 3.0333      |
| fast    | before | 37    | 210     | 15     | 5.9836      | 25.519    | 9.3828        | 39.834        | 2.1854      |
| fast    | after  | 33    | 127     | 15     | 5.9836      | 25.519    | 9.3828        | 39.834        | 2.1798      |

Every one of the 14 thresholds came out the same at each corner. With the planted fault `tdc_taps_swapped` applied to a copy of commit c67012a, the deck read 14 levels at each corner, so the levels row still catches it. A run without mismatch still takes about 100 to 130 s, up to twice the minute planned for a run. KLU alone (commit 7d2c763, the same reads as before) took 144, 134 and 143 s at the typical, slow and fast corners. The retiming delay is the median of a delay that spreads by a few hundred picoseconds from cycle to cycle, so it moves with the set of cycles read, and so do the latest Q move after FB (`q_settle_ns`, 4.38 against 4.58 ns at the slow corner) and the supply current (within 0.2%).

The mismatch samples at the typical corner are given in the table below (`signoff sim signoff/ustix.toml tdc --corner typical --samples 3`, commits 89dcff8 and c298459, CPU time of each ngspice process).

| Sample | Reads before | Reads after | CPU before (s) | CPU after (s) | Threshold 7 (ps) | Threshold 8 (ps) | Offset (ps) |
|-------:|-------------:|------------:|---------------:|--------------:|-----------------:|-----------------:|------------:|
| 1      | 46           | 7           | not logged     | 30            | -11.1            | 20.0             | 4.412       |
| 2      | 45           | 7           | 176            | 33            | -9.4             | 11.0             | 0.81101     |
| 3      | 45           | 7           | 184            | 32            | -2.4             | 28.7             | 13.167      |

Thresholds 7 and 8 and the offset of each sample are the same before and after, and so is the row's figure (25.193 ps, 3 sigma of the three samples). A sample run keeps a few seconds of set-up and operating point and about one and a half cycles besides its reads, and its CPU time spread by about 15% from run to run with the load, so one read less did not show in it.

All 20 mismatch samples at the fast corner, the corner where KLU had failed operating points, ran without an error (`signoff sim signoff/ustix.toml tdc --corner fast --samples 20`, commit c298459). They gave offsets from -1.18 to 10.28 ps (mean and 3 sigma from -2.46 to 13.83 ps), and three of them took 25 to 27 reads (section 3.1). With the slope limited (commit c67012a) the first nine samples took 5 to 10 reads and 23 to 46 s of CPU each, 31 s on average, with the same thresholds 7 and 8. The 20 samples at the slow corner (commit c67012a) took 6 to 12 reads and 23 to 42 s of CPU each, 33 s on average, and gave offsets from -39.5 to 5.3 ps (mean and 3 sigma from -43.74 to 25.27 ps). The deck from before was run on the two slow samples with the lowest offsets, and on no other of these 40. Sample 8 gave the same thresholds (-69.0 and 1.8 ps, offset -33.639 ps). In sample 20 threshold 8 came out one grid step lower after the change (-29.4 against -18.3 ps), which moved the offset from -33.95 to -39.54 ps. Both searches read -23.8 ps after a read of code 7 at a lower skew, and the old one read code 7 there while the new one read code 8. Either that skew lies within the 5 ps of numerical error that the bench carries (section 2), or the flop depends on more than its last decision, which was not isolated. A sample's offset is thus known to about half a grid step either way. Sign-off runs the deck 3 times without mismatch and 60 times with it, so its CPU time is expected to fall from about 12,600 s to about 2,200 s.

## 5. Tries not kept

The settings below were measured on the first 12 cycles of the typical run and left out.

| Setting                                   | Result                                                        |
|-------------------------------------------|---------------------------------------------------------------|
| `option trtol=30` given at a stop         | same time points and iterations, so options set between stops do not reach the running transient, and the quiet part of a cycle cannot get its own tolerances this way |
| `itl4=40`                                 | same counts                                                   |
| `abstol=1e-10 vntol=1e-5`                 | 1.7% fewer iterations, same codes, within the spread of the CPU time |
| largest step 1 ns in place of 500 ps      | 0.6% fewer accepted points, more rejected ones, same codes    |
