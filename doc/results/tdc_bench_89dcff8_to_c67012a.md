# TDC bench before and after the threshold search

All runs are of the TDC deck on the schematic with estimated wire loads. The deck before the change is commit 89dcff8. The deck after it is commit c298459 at the slow and fast corners and commit c67012a at the typical corner, and the two give the same reads and figures at all three corners. Reads count the cycles after the settling cycle. The design note on the TDC bench run time gives the changes.

## 1. ngspice accounting of one run

ngspice's own accounting of one run at the typical corner before the change (47 cycles, sparse solver, device bypass) is given in the table below.

| Item                     | Value  |
|--------------------------|-------:|
| Newton iterations        | 40,128 |
| Accepted time points     | 6,857  |
| Rejected time points     | 1,649  |
| Analysis time (s)        | 219    |
| Device load (s)          | 148    |
| Matrix factorisation (s) | 38     |
| Matrix solve (s)         | 15     |

On a 12-cycle run at the typical corner KLU cut the device load from 43 to 34 s, the factorisation from 11.9 to 4.7 s and the solve from 4.7 to 1.4 s, with the same codes.

## 2. Runs without mismatch

The runs without mismatch are given in the table below (`signoff sim signoff/ustix.toml tdc --corner CORNER --samples 0 -j 1`, user CPU time of the command with seven to twelve other simulations on the eight cores).

| Corner  | Deck   | Reads | CPU (s) | Levels | Offset (ps) | Step (ps) | Step min (ps) | Step max (ps) | Retime (ns) |
|---------|--------|------:|--------:|-------:|------------:|----------:|--------------:|--------------:|------------:|
| typical | before | 45    | 204     | 15     | -1.0467     | 32.425    | 28.27         | 41.177        | 2.5693      |
| typical | after  | 31    | 98      | 15     | -1.0467     | 32.425    | 28.27         | 41.177        | 2.5211      |
| slow    | before | 47    | 204     | 15     | -10.731     | 42.804    | 27.631        | 62.756        | 3.0718      |
| slow    | after  | 34    | 101     | 15     | -10.731     | 42.804    | 27.631        | 62.756        | 3.0333      |
| fast    | before | 37    | 210     | 15     | 5.9836      | 25.519    | 9.3828        | 39.834        | 2.1854      |
| fast    | after  | 33    | 127     | 15     | 5.9836      | 25.519    | 9.3828        | 39.834        | 2.1798      |

Every one of the 14 thresholds came out the same at each corner. The retiming delay is the median of a delay that spreads by a few hundred picoseconds from cycle to cycle, so it moves with the set of cycles read, and so do the latest Q move after FB (`q_settle_ns`, 4.38 against 4.58 ns at the slow corner) and the supply current (within 0.2%). KLU alone (commit 7d2c763, the same reads as before) took 144, 134 and 143 s at the typical, slow and fast corners. With the planted fault `tdc_taps_swapped` applied to a copy of commit c67012a, the deck read 14 levels at each corner.

## 3. Mismatch samples at the typical corner

The mismatch samples at the typical corner are given in the table below (`signoff sim signoff/ustix.toml tdc --corner typical --samples 3`, commits 89dcff8 and c298459, CPU time of each ngspice process).

| Sample | Reads before | Reads after | CPU before (s) | CPU after (s) | Threshold 7 (ps) | Threshold 8 (ps) | Offset (ps) |
|-------:|-------------:|------------:|---------------:|--------------:|-----------------:|-----------------:|------------:|
| 1      | 46           | 7           | not logged     | 30            | -11.1            | 20.0             | 4.412       |
| 2      | 45           | 7           | 176            | 33            | -9.4             | 11.0             | 0.81101     |
| 3      | 45           | 7           | 184            | 32            | -2.4             | 28.7             | 13.167      |

Thresholds 7 and 8 and the offset of each sample are the same before and after, and so is the row's figure (25.193 ps, 3 sigma of the three samples). A sample run keeps a few seconds of set-up and operating point and about one and a half cycles besides its reads, and its CPU time spread by about 15% from run to run with the load, so one read less did not show in it.

## 4. Mismatch samples at the fast and slow corners

The runs at the fast and slow corners are given in the table below (`signoff sim signoff/ustix.toml tdc --corner CORNER --samples 20`).

| Corner | Commit  | Samples read | Reads a sample | CPU a sample (s)  | Offset range (ps) | Mean and 3 sigma (ps) |
|--------|---------|-------------:|----------------|-------------------|-------------------|-----------------------|
| fast   | c298459 | 20           | three took 25 to 27 | not logged   | -1.18 to 10.28    | -2.46 to 13.83        |
| fast   | c67012a | first 9      | 5 to 10        | 23 to 46, mean 31 | same thresholds 7 and 8 as c298459 | |
| slow   | c67012a | 20           | 6 to 12        | 23 to 42, mean 33 | -39.5 to 5.3      | -43.74 to 25.27       |

All 20 samples at the fast corner, the corner where KLU with bypass had failed operating points, ran without an error at c298459.

The deck from before the change was run on the two slow samples with the lowest offsets, and on no other of these 40. Sample 8 gave the same thresholds (-69.0 and 1.8 ps, offset -33.639 ps). In sample 20 threshold 8 came out one grid step lower after the change (-29.4 against -18.3 ps), which moved the offset from -33.95 to -39.54 ps. Both searches read -23.8 ps after a read of code 7 at a lower skew, and the old one read code 7 there while the new one read code 8.

## 5. Settings left out

The settings below were measured on the first 12 cycles of the typical run and left out.

| Setting                                   | Result                                                        |
|-------------------------------------------|---------------------------------------------------------------|
| `option trtol=30` given at a stop         | same time points and iterations                               |
| `itl4=40`                                 | same counts                                                   |
| `abstol=1e-10 vntol=1e-5`                 | 1.7% fewer iterations, same codes, within the spread of the CPU time |
| largest step 1 ns in place of 500 ps      | 0.6% fewer accepted points, more rejected ones, same codes    |
