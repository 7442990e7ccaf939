# DTC bench with smooth source edges and a 10 ps step limit

## 1. Changes

The DTC bench keeps its cases, its corners and every figure, and still drives the DTC schematic (estimated wire loads) through kit buffers. Its run is cut by the changes in the table below, which are in commit 11b40eb.

| Change | Reason |
|---|---|
| The eight phases come from B sources, as a tanh of a sine of the DCO cycle count | Each PWL corner restarted the integration at first order with a tenth of the last step, and the phases' corners carried about a fifth of the time points |
| DIV comes from a B source, as a tanh of its signed time to the nearest edge | DIV keeps the same edge as the phases, so that both pass the kit buffers with the same delay |
| The largest step is 10 ps in place of 20 ps | Between edges the step grew until the next edge rejected it, and the limit halves the rejected steps |
| The cycle at CSEL 15 and FSEL 255 is dropped | No figure reads it |
| The settling pairs at 800 and 880 MHz are dropped | The first delay read at the new rate (CSEL 0) moved by 0.05 and 0.07 ps without them at the typical corner |

Every edge of the B sources has the greatest slope of the 40 ps ramp that it replaces (2/TEDGE) and crosses mid-level at the same time. The tanh gain steps with the rate at the P0 edge that starts each segment, where every phase but P0 and P4 is settled. The simulated time falls from 377.3 to 358.3 ns. Note that the supply current is still averaged over the read cycles of the 700 MHz segment, which no longer include the cycle at CSEL 15 and FSEL 255. In the run before, that cycle alone raised the average power by 4.3 µW at the typical corner.

## 2. Figures

The runs before used the deck of commit 8d34026, which is that of commit c3becd5. At the typical corner this was `signoff sim signoff/ustix.toml dtc --corner typical`, whose output matched the run recorded at commit c3becd5 in every printed digit. At the slow and fast corners it was ngspice alone on the deck that `signoff sim` writes, with the same header, netlists and cell file as the runs after and `rusage all` added, and the post script's functions were applied to its output. Those runs did not reproduce the slow and fast figures recorded at commit c3becd5 (coarse step error 2.419 against 1.902 ps at slow and 0.473 against 0.597 ps at fast), although the deck and the netlists of the DTC are the same. The cause was not looked for, so the table compares runs of the present header and netlists. The runs after (commit 11b40eb) were `signoff sim signoff/ustix.toml dtc --corner CORNER --out DIR`, one corner at a time, with the typical and fast runs side by side.

All runs are of the schematic with estimated wire loads. The figures are given in the table below to four decimals, as the post script computes them.

| Figure | Typical before | Typical after | Slow before | Slow after | Fast before | Fast after |
|---|---:|---:|---:|---:|---:|---:|
| `fine_range_ps` | 315.5357 | 315.0891 | 344.3245 | 344.9276 | 272.0705 | 272.0557 |
| `coarse_step_error_ps` | 0.7299 | 0.6782 | 2.4193 | 2.1892 | 0.4728 | 0.6571 |
| `fine_inl_lsb` | 1.4818 | 1.1350 | 1.4977 | 1.0675 | 0.8391 | 1.0400 |
| `fine_step_ps` | 1.2374 | 1.2356 | 1.3503 | 1.3527 | 1.0669 | 1.0669 |
| `d0_ps` | 1264.5980 | 1264.8877 | 1532.4414 | 1533.5603 | 1058.7791 | 1058.7274 |
| `d0_phase_ps` | 922.4219 | 922.0791 | 1189.6938 | 1190.6701 | 716.0574 | 715.6531 |
| `repeat_error_ps` | 0.0521 | 0.2303 | 0.2098 | 0.0277 | 0.1032 | 0.0424 |
| `fb_rise_ps` | 37.8422 | 37.9354 | 43.8332 | 44.2822 | 32.0883 | 32.1685 |
| `power_uw` | 1193.8579 | 1188.1875 | 1113.8223 | 1109.0115 | 1289.3814 | 1282.8435 |
| `coarse_error_high_late_ps` | 0.3514 | 0.9863 | 6.9348 | 6.3409 | 0.4399 | 0.4235 |
| `coarse_error_high_early_ps` | 0.4959 | 0.5188 | 2.3682 | 1.9339 | 0.0139 | 0.0986 |
| `coarse_error_top_late_ps` | 0.7746 | 1.2252 | 11.7397 | 11.3751 | 0.2012 | 0.3207 |
| `coarse_error_top_early_ps` | 0.3457 | 0.3964 | 3.7347 | 4.2850 | 0.1540 | 0.8113 |
| `div_delay_high_late_ps` | 325.0659 | 324.9414 | 325.0084 | 325.0288 | 324.9920 | 325.0303 |
| `div_delay_high_early_ps` | 224.9833 | 224.9738 | 224.6571 | 224.9683 | 224.9309 | 224.9658 |
| `div_delay_top_late_ps` | 295.4041 | 295.5397 | 295.0210 | 295.4714 | 295.3428 | 295.3975 |
| `div_delay_top_early_ps` | 204.5315 | 204.6602 | 203.6696 | 204.5056 | 204.4848 | 204.5556 |

Every delay figure moves by at most 0.84 ps except the offset at the slow corner, which moves by 1.1 ps (`d0_ps`) and 1.0 ps (`d0_phase_ps`). That is the size of the numerical error of a delay at the committed tolerances, about 1 ps (design note on the DTC run time). The fine nonlinearity moves by 0.2 to 0.43 LSB, which is 0.2 to 0.6 ps. The power falls by 0.4 to 0.5% at every corner, of which about 0.36% comes from the cycle that is no longer averaged. The row `dtc_fine_range` holds at 272.1 ps at the fast corner. The late coarse paths at the slow corner are unchanged in kind (design note on DTC coarse steps above 700 MHz at the slow corner).

## 3. Run time

The CPU times below are the user times of single runs on a machine that carried six to nine other simulations on its eight cores, where the time of one Newton iteration scattered from 1.3 to 2.0 ms between runs. The iterations and time points are the better measure of the work. They come from the scratch runs with `rusage all`, on the same decks and headers as the runs in section 2.

| Corner | Simulated time before, after | CPU before (s) | CPU after (s) | Iterations before | Iterations after | Time points before, after (accepted and rejected) |
|---|---|---:|---:|---:|---:|---|
| Typical | 377.3, 358.3 ns | 434.5 | 305.0 | 241,131 | 172,295 | 48,401 and 11,647, 38,177 and 4,002 |
| Slow | 377.3, 358.3 ns | 281.8 | 226.4 | 194,955 | 147,577 | 40,613 and 8,765, 36,329 and 445 |
| Fast | 377.3, 358.3 ns | 390.6 | 360.5 | 295,154 | 208,276 | 56,510 and 15,516, 41,742 and 8,621 |

The CPU time before at the typical corner is that of the `signoff sim` command, and at the slow and fast corners that of ngspice alone, which leaves out about 2 s of the command and the post script. The setup of each run (netlist, subcircuit and parameter expansion) took 11 to 19 s of it. The scratch runs with `rusage all` took 376.6 s before and 304.5 s after at the typical corner (side by side), 241.3 s after at the slow corner and 337.4 s after at the fast corner.

The changes remove 24 to 29% of the Newton iterations. The CPU time falls by 8 to 30%, and in the runs side by side by 19% at the typical corner, so each removed iteration cost less than the average. A likely reason is that most devices are bypassed in the small steps after a phase corner, but that was not measured. A B source costs nothing that matters: the nine sources alone, over the whole run at a 10 ps step, took 0.23 s of load time. Under this load the bench meets its budget of 300 CPU seconds a corner at the slow corner, is at it at the typical corner and is over it at the fast corner (337 to 361 s).

The command that recorded the bench at commit c3becd5 was repeated at commit 05bdcff, whose deck is that of commit 11b40eb: `signoff sim signoff/ustix.toml dtc --corner typical,slow,fast -j 2`. Its output files were the same to the byte as those of the single-corner runs in section 2. Its run spans, from the first to the last file of each run folder, are given in the table below against those recorded at commit c3becd5.

| Corner | Run span at c3becd5 (s) | Run span at 05bdcff (s) |
|---|---:|---:|
| Typical | 409.7 | 303 |
| Slow | 382.6 | 256 |
| Fast | 507.0 | 345 |

The three runs took 905.2 s of user time in all, against 1,291.9 s at commit c3becd5, which is 30% less.

## 4. Tries not kept

The settings were tried on the first 60 ns of the fast deck (eight DIV cycles at 700 MHz), with `rusage all`. The FB delay change is that of the delay from the launching P0 edge to FB in each cycle, against the deck of commit 8d34026.

| Setting | Iterations | Points accepted, rejected | FB delay change (ps) |
|---|---:|---|---|
| Deck of commit 8d34026 (PWL sources, largest step 20 ps) | 46,108 | 8,689, 2,535 | reference |
| The same, stopped and resumed at 16 times with `reltol` set between them | 46,136 | 8,734, 2,517 | 0 to +0.05 |
| Largest step 7 ps | 44,757 | 11,033, 422 | -0.17 to +0.39 |
| Largest step 10 ps | 41,547 | 9,073, 1,381 | +0.09 to +0.64 |
| Largest step 13 ps | 45,704 | 9,036, 2,246 | -0.27 to +0.66 |
| Smooth phases, largest step 20 ps | 41,071 | 6,693, 2,943 | +0.09 to +0.84 |
| Smooth phases, largest step 8 ps | 36,006 | 8,086, 689 | -0.16 to +0.65 |
| Smooth phases, largest step 10 ps | 34,713 | 7,086, 1,397 | -0.21 to +0.60 |
| Smooth phases of the ramp's 10 to 90% time, largest step 10 ps | 35,204 | 7,085, 1,396 | -0.21 to +0.55 |
| Smooth phases and DIV, largest step 10 ps, `abstol` 1e-10 | 34,297 | 6,985, 1,399 | not compared |

A `reltol` set with `option` while the analysis is stopped does not reach it, because ngspice resumes with the options that the analysis started with. The attempt to run loosely between the FB edge and the next launch was therefore dropped. PWL lists cut to the simulated span gave the same time points and the same analysis time, so the sources' own evaluation costs nothing that matters. A full typical run with smooth phases but DIV still from its PWL source moved `d0_ps` by +4.2 ps and the DIV delays by -3.6 to -3.7 ps, because a kit buffer delays the tanh edge by about 3.6 ps more than the ramp. DIV was therefore given the same edge as the phases, after which the DIV delays moved by at most 0.14 ps at the typical corner and 0.84 ps at the slow corner.
