# DTC run time

## 1. What was seen

The DTC bench took 797 to 1140 s of CPU a corner on this machine with about eleven simulations sharing the eight cores, against a budget of 8 CPU minutes (`signoff sim signoff/ustix.toml dtc --corner CORNER` at commit 89dcff8, schematic with estimated wire loads). The DTC run of the loop bench's pass (18 DIV cycles at 730 MHz, 126 ns) took 787 s of CPU in a scratch copy, 1.7 times the CPU a nanosecond of the bench's own deck at a looser tolerance, and the model pass's run of 11 DIV cycles (83 ns) took 651 s. The cases at 800 MHz and at the DCO's top, with DIV at both clock-to-output extremes, were left out of the bench for want of time.

## 2. Where the time goes

The figures below come from scratch runs of the first 60 ns (eight DIV cycles, CSEL 0 to 6) of the typical deck that `signoff sim` wrote at commit 89dcff8, with `rusage all` after the transient and one setting changed at a time.

| Part of the run | Typical deck, first 60 ns |
|---|---|
| Netlist, subcircuit and parameter expansion | 31 s of CPU, the same in every run |
| Accepted and rejected time points | 7,394 and 1,807 |
| Newton iterations | 36,972, about four a point |
| Transient analysis | 214.7 s |
| Device evaluation (matrix load) | 151.9 s, 71% of the analysis |
| KLU factor and solve | 26.1 s and 8.0 s |
| Truncation error checks | 7.5 s |

Device evaluation of about 940 transistors (the DTC, 21 kit buffers and two FB loads) sets the cost of each iteration, and the number of points sets the number of iterations. The points come at about 110 a nanosecond even in the part of a DIV cycle where the DTC only watches its phases, rising to 125 to 157 a nanosecond around the launch, the FB edge and the reset. Every DCO period carries eight phase edge instants, each through a kit buffer, a phase receiver, its two inverters and the NAND4 inputs, and the local truncation error of those edges sets the step, so no part of the run is idle. About a quarter of the points cluster after the corners of the PWL phase sources, where ngspice restarts at first order with a tenth of the last step. The largest step (20 ps) does not bind.

The runs of the loop bench's pass and of the model pass drive their phases and DIV from PULSE sources whose times are printed to seven digits. The fall of P[k] and the rise of P[k+4], and DIV or a code change placed on a phase edge, then differ by less than a femtosecond. ngspice keeps them as separate breakpoints and restarts from a step of 0.1 fs after each, so every phase corner costs about 25 extra steps. The loop pass's run took 37,768 points in 126 ns, and 9,107 with the corners joined (section 5). The bench's own deck prints its corners on a 0.1 ps grid, on which coincident corners are equal, and does not show this.

## 3. Tries

Each setting was tried on the same 60 ns of the typical deck. The FB delay change is the change of the delay from the launching P0 edge to FB in each of the eight cycles, against the committed setting. The analysis times are of single runs on a shared machine, where the device evaluation time of the same work scattered by up to 25%, so the iteration count is the better measure of work.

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

The delay moves with the truncation error tolerance and not with device bypass: `reltol` 1e-3 shifts it by about 11 ps with bypass and without. Halving the tolerance (`trtol` 3.5) moves it by up to 1.2 ps and spreads the cycles by 0.9 ps, so the committed setting carries about 1 ps of numerical error on each delay. The coarse step error (0.6 to 1.9 ps over the corners) is of the same order. Loosening the tolerance saves 14% (`trtol` 14) to 39% (`reltol` 1e-3) of the iterations and moves the delays by 1.5 to 12 ps, more than that error. The source changes save about a tenth of the work within it (11% of the iterations, or 72 of the 940 transistors for the code buffers), but give a stimulus that differs from the kit buffers' own.

## 4. Fix

The DTC bench saves only the vectors that its post script reads. Its output is unchanged to the byte, and its work is unchanged apart from storage. The tolerances stay as they are, because nothing that halves the run keeps the delays within their numerical error.

The table gives the bench's figures and CPU time before (commit 89dcff8) and after (commit fe1a39b), from `signoff sim signoff/ustix.toml dtc --corner CORNER` on the schematic with estimated wire loads. Both sets of runs shared the machine with eight to eleven other simulations.

| Figure | Typical, before | Typical, after | Slow, before | Slow, after | Fast, before | Fast, after |
|---|---|---|---|---|---|---|
| Fine range (ps) | 315.5357 | 315.5357 | 344.2081 | 344.2081 | 272.3631 | 272.3631 |
| Coarse step error (ps) | 0.7299 | 0.7299 | 1.9017 | 1.9017 | 0.5969 | 0.5969 |
| Fine INL (LSB) | 1.4818 | 1.4818 | 1.3588 | 1.3588 | 0.8290 | 0.8290 |
| Delay at FSEL 0 from DIV (ps) | 1264.598 | 1264.598 | 1532.468 | 1532.468 | 1057.822 | 1057.822 |
| CPU (s) | 1017 | 950 | 797 | 793 | 1140 | 924 |

The output file is the same to the byte at every corner, so every figure is unchanged. The CPU times differ by 0.5 to 19%, which is mostly the scatter of a shared machine, and the scratch runs of section 3 put the saving at 5% of the analysis.

The DTC runs of the loop and model passes need their source times at full precision, and the loop pass needs `reltol` 1e-4 as well. Those changes belong to the benches that own the runs, and section 5 gives their scratch runs.

## 5. The pass runs

Both pass runs were repeated in scratch scripts outside the repository, with the functions as committed and with the changes below, on the typical header and the DTC schematic that `signoff sim` wrote at commit 89dcff8. The loop pass's run is `dtc_run` at 730 MHz with DIV at 0.25 T, and the model pass's run is `run` at 730 MHz.

| Run | Setting | CPU | Points | Figures |
|---|---|---|---|---|
| Loop pass, `dtc_run` | as committed (`reltol` 1e-3, times to seven digits) | 787 s | 37,768 | offset 1270.94 ps, FSEL 255 at 317.17 ps, step 1.2438 ps, superposition error 8.04 ps, coarse errors up to 0.88 ps |
| | times at full precision | 219 s | 9,107 | offset 1276.12 ps, FSEL 255 at 324.81 ps, step 1.2738 ps, superposition error 2.19 ps, coarse errors up to 3.62 ps |
| | times at full precision and `reltol` 1e-4 | 411 s | 16,200 | offset 1265.41 ps, FSEL 255 at 315.18 ps, step 1.2360 ps, superposition error -2.94 ps, coarse errors up to 0.68 ps |
| Model pass, `run` | as committed (`reltol` 1e-4, times to seven digits) | 651 s | 28,469 | delay at FSEL 0 1881.10 ps, FSEL 255 at 311.96 ps, bit weights 1.281 to 157.112 ps, superposition error 2.91 ps |
| | times at full precision | 322 s | 10,832 | delay at FSEL 0 1881.30 ps, FSEL 255 at 310.49 ps, bit weights 0.909 to 156.840 ps, superposition error 4.25 ps |

The loop pass runs at ngspice's default `reltol` of 1e-3, at which the delays carry about 10 ps of numerical error (section 3). The extra steps after the split breakpoints reduced it, and with the breakpoints joined its fine full scale moved by 7.6 ps. With `reltol` 1e-4 as well the run costs 52% of the committed one, and its offset and full scale agree with the DTC bench's at the same tolerance (delay from DIV 1264.6 ps at 700 MHz with DIV at 0.26 T, which gives 1264.9 ps at 730 MHz with DIV at 0.25 T, and fine range 315.5 ps). In the model pass every delay stays within 0.28 ps of the committed run, inside the 1 ps of numerical error at this tolerance, but the weights of the two least bits move by 0.31 and 0.37 ps, because each weight is the difference of two delays that carry that error.

## 6. Cases at 800 MHz and the DCO's top

The added cases are 800 MHz with DIV at the divider's most clock-to-output (CSEL 0, 1, 2 and 6), the DCO's highest setting over the corners (880 MHz, above the fast corner's 878.8 MHz) with DIV late (CSEL 0, 1, 2, 6, 10 and 14), and both rates with DIV at the least clock-to-output (CSEL 0, 14 and 15), each segment after a settling cycle. That is 20 DIV cycles and 119 ns after the 258 ns at 700 MHz. The cost of the deck follows the phase edges, about 178 points a DCO period, so the cases would add about 17,800 points to the 32,138 of the typical run, 55% more. On a lightly loaded machine, where the bench took 429, 424 and 585 s of CPU at the typical, slow and fast corners (note on CI run time and device bypass), that gives about 665, 655 and 905 s, over the budget of 480 s at every corner. The cases therefore stay out of the bench's schedule. They can run as a separate target with recorded results, or in the bench once its budget allows about 15 CPU minutes at the fast corner.
