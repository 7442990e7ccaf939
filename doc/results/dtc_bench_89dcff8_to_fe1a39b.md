# DTC bench and pass runs at commit 89dcff8 and after

All runs are of the DTC on its schematic with estimated wire loads. The design note on the DTC run time gives the cause and the changes.

## 1. Accounting of the typical deck

The figures below come from scratch runs of the first 60 ns (eight DIV cycles, CSEL 0 to 6) of the typical deck that `signoff sim` wrote at commit 89dcff8, with `rusage all` after the transient.

| Part of the run | Typical deck, first 60 ns |
|---|---|
| Netlist, subcircuit and parameter expansion | 31 s of CPU, the same in every run |
| Accepted and rejected time points | 7,394 and 1,807 |
| Newton iterations | 36,972, about four a point |
| Transient analysis | 214.7 s |
| Device evaluation (matrix load) | 151.9 s, 71% of the analysis |
| KLU factor and solve | 26.1 s and 8.0 s |
| Truncation error checks | 7.5 s |

## 2. Settings tried

Each setting was tried on the same 60 ns of the typical deck, one at a time. The FB delay change is the change of the delay from the launching P0 edge to FB in each of the eight cycles, against the committed setting. The analysis times are of single runs on a shared machine, where the device evaluation time of the same work scattered by up to 25%, so the iteration count is the better measure of work.

| Setting | Iterations | Points accepted, rejected | Analysis time | FB delay change |
|---|---|---|---|---|
| Committed (trap, `reltol` 1e-4, KLU, bypass, largest step 20 ps) | 36,972 | 7,394, 1,807 | 214.7 s | reference |
| `.save` of the 16 vectors read | 36,972 | 7,394, 1,807 | 204.1 s | none, output identical to the byte |
| Largest step 40 ps | 36,787 | 7,341, 1,805 | 218.1 s | -0.42 ps in one cycle, none in the others |
| Gear integration | 47,285 | 9,828, 2,681 | 278.6 s | +0.34 to +0.81 ps |
| `reltol` 1e-3 | 22,465 | 5,149, 27 | 166.3 s | +9.0 to +11.9 ps |
| `reltol` 1e-3 without bypass | 22,458 | 5,148, 26 | 171.9 s | +8.9 to +11.9 ps |
| `trtol` 14 in place of 7 | 31,702 | 6,162, 1,498 | 187.0 s | +1.5 to +1.9 ps |
| `trtol` 3.5 (tighter) | 43,534 | 9,113, 2,332 | 275.0 s | -0.35 to -1.22 ps |
| Phases from B sources with the same PWL, no breakpoints | 33,080 | 5,552, 2,380 | 207.3 s | -0.84 to +0.93 ps |
| Phases from smooth tanh edges of the same slope | 32,811 | 5,493, 2,370 | 197.7 s | -0.34 to +0.32 ps |
| Code inputs driven by their sources, no kit buffers | 36,952 | 7,393, 1,801 | 175.8 s | -0.43 to +0.23 ps |
| Sparse solver in place of KLU, with `.save` | 37,719 | 7,489, 1,885 | 176.6 s, of which factor and solve 48.7 s against 33.7 s | -0.04 to +1.07 ps |

## 3. Bench before and after

The bench's figures and CPU time before (commit 89dcff8) and after (commit fe1a39b) are given in the table below, from `signoff sim signoff/ustix.toml dtc --corner CORNER`. Both sets of runs shared the machine with eight to eleven other simulations.

| Figure | Typical, before | Typical, after | Slow, before | Slow, after | Fast, before | Fast, after |
|---|---|---|---|---|---|---|
| Fine range (ps) | 315.5357 | 315.5357 | 344.2081 | 344.2081 | 272.3631 | 272.3631 |
| Coarse step error (ps) | 0.7299 | 0.7299 | 1.9017 | 1.9017 | 0.5969 | 0.5969 |
| Fine INL (LSB) | 1.4818 | 1.4818 | 1.3588 | 1.3588 | 0.8290 | 0.8290 |
| Delay at FSEL 0 from DIV (ps) | 1264.598 | 1264.598 | 1532.468 | 1532.468 | 1057.822 | 1057.822 |
| CPU (s) | 1017 | 950 | 797 | 793 | 1140 | 924 |

The output file is the same to the byte at every corner. The CPU times differ by 0.5 to 19%, which is mostly the scatter of a shared machine.

## 4. Pass runs

Both pass runs were repeated in scratch scripts outside the repository, with the functions as committed and with the changes below, on the typical header and the DTC schematic that `signoff sim` wrote at commit 89dcff8. The loop pass's run is `dtc_run` at 730 MHz with DIV at 0.25 T, and the model pass's run is `run` at 730 MHz. Their runs are given in the table below.

| Run | Setting | CPU | Points | Figures |
|---|---|---|---|---|
| Loop pass, `dtc_run` | as committed (`reltol` 1e-3, times to seven digits) | 787 s | 37,768 | offset 1270.94 ps, FSEL 255 at 317.17 ps, step 1.2438 ps, superposition error 8.04 ps, coarse errors up to 0.88 ps |
| | times at full precision | 219 s | 9,107 | offset 1276.12 ps, FSEL 255 at 324.81 ps, step 1.2738 ps, superposition error 2.19 ps, coarse errors up to 3.62 ps |
| | times at full precision and `reltol` 1e-4 | 411 s | 16,200 | offset 1265.41 ps, FSEL 255 at 315.18 ps, step 1.2360 ps, superposition error -2.94 ps, coarse errors up to 0.68 ps |
| Model pass, `run` | as committed (`reltol` 1e-4, times to seven digits) | 651 s | 28,469 | delay at FSEL 0 1881.10 ps, FSEL 255 at 311.96 ps, bit weights 1.281 to 157.112 ps, superposition error 2.91 ps |
| | times at full precision | 322 s | 10,832 | delay at FSEL 0 1881.30 ps, FSEL 255 at 310.49 ps, bit weights 0.909 to 156.840 ps, superposition error 4.25 ps |
