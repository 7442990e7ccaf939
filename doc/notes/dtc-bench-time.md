# DTC run time

## 1. Seen

The DTC bench took 797 to 1140 s of CPU a corner with about eleven simulations sharing the eight cores, against a budget of 8 CPU minutes (`signoff sim signoff/ustix.toml dtc --corner CORNER`, commit 89dcff8, schematic with estimated wire loads). The DTC run of the loop bench's pass (18 DIV cycles at 730 MHz, 126 ns) took 787 s of CPU in a scratch copy, 1.7 times the CPU a nanosecond of the bench's own deck at a looser tolerance, and the model pass's run of 11 DIV cycles (83 ns) took 651 s. The cases at 800 MHz and at the DCO's top, with DIV at both clock-to-output extremes, were left out of the bench for want of time.

## 2. Cause

Device evaluation of about 940 transistors (the DTC, 21 kit buffers and two FB loads) takes 71% of the analysis, and the number of time points sets the number of iterations (about four a point). The points come at about 110 a nanosecond even where the DTC only watches its phases, and 125 to 157 a nanosecond around the launch, the FB edge and the reset. Every DCO period carries eight phase edges, each through a kit buffer, a phase receiver, two inverters and the NAND4 inputs, and their truncation error sets the step, so no part of the run is idle. About a quarter of the points cluster after the corners of the PWL phase sources, where ngspice restarts at first order with a tenth of the last step. The largest step (20 ps) does not bind.

The pass runs drive their phases and DIV from PULSE sources whose times are printed to seven digits. Coincident corners (the fall of P[k] and the rise of P[k+4], or DIV or a code change placed on a phase edge) then differ by less than a femtosecond, and ngspice restarts from a 0.1 fs step after each, about 25 extra steps a corner. The loop pass's run took 37,768 points in 126 ns, and 9,107 with the corners joined. The bench's own deck prints its corners on a 0.1 ps grid, on which coincident corners are equal.

The accounting and every setting tried are given in the results of the DTC bench and pass runs at commit 89dcff8 and after.

## 3. Fix

The DTC bench saves only the vectors that its post script reads (commit fe1a39b). Its output is unchanged to the byte at all three corners, so every figure is unchanged, and the scratch runs put the saving at 5% of the analysis. The tolerances stay as they are, because nothing that halves the run keeps the delays within their numerical error.

The delay moves with the truncation error tolerance and not with device bypass. `reltol` 1e-3 shifts it by about 11 ps with bypass and without. Halving the tolerance (`trtol` 3.5) moves it by up to 1.2 ps and spreads the cycles by 0.9 ps, so the committed setting carries about 1 ps of numerical error on each delay, of the same order as the coarse step error (0.6 to 1.9 ps over the corners).

The DTC runs of the loop and model passes need their source times at full precision, and the loop pass needs `reltol` 1e-4 as well. Those changes belong to the benches that own the runs. The loop pass runs at ngspice's default `reltol` of 1e-3, where the delays carry about 10 ps of numerical error, and the extra steps after split breakpoints reduced it, so with the breakpoints joined its fine full scale moved by 7.6 ps. With `reltol` 1e-4 as well the run costs 52% of the committed one (411 s), and its offset and full scale agree with the DTC bench's at the same tolerance (delay from DIV 1264.6 ps at 700 MHz with DIV at 0.26 T, which gives 1264.9 ps at 730 MHz with DIV at 0.25 T, and fine range 315.5 ps). In the model pass every delay stays within 0.28 ps of the committed run with full-precision times (322 s against 651 s), but the weights of the two least bits move by 0.31 and 0.37 ps, because each weight is the difference of two delays that carry that error.

## 4. Attempts

Loosening the tolerance saves 14% (`trtol` 14) to 39% (`reltol` 1e-3) of the iterations but moves the delays by 1.5 to 12 ps, more than their numerical error. Gear integration and a tighter `trtol` cost more, and a 40 ps step limit changed nothing. Phases from B sources or smooth tanh edges, and code inputs driven without kit buffers, save about a tenth of the work (11% of the iterations, or 72 of the 940 transistors for the code buffers) but give a stimulus that differs from the kit buffers' own. The sparse solver in place of KLU spent 48.7 s in factor and solve against 33.7 s.

## 5. Cases at 800 MHz and the DCO's top

The added cases are 800 MHz with DIV at the divider's most clock-to-output (CSEL 0, 1, 2 and 6), the DCO's highest setting over the corners (880 MHz, above the fast corner's 878.8 MHz) with DIV late (CSEL 0, 1, 2, 6, 10 and 14), and both rates with DIV at the least clock-to-output (CSEL 0, 14 and 15), each segment after a settling cycle. That is 20 DIV cycles and 119 ns after the 258 ns at 700 MHz. The deck costs about 178 points a DCO period, so the cases would add about 17,800 points to the 32,138 of the typical run, 55% more. On a lightly loaded machine, where the bench took 429, 424 and 585 s at the typical, slow and fast corners (note on CI run time and device bypass), that gives about 665, 655 and 905 s, over the 480 s budget at every corner. The cases therefore stay out of the bench's schedule. They can run as a separate target with recorded results, or in the bench once its budget allows about 15 CPU minutes at the fast corner.
