# DTC bench with the cases at 800 MHz and the DCO's top

## 1. Cases

The DTC bench drives the DTC schematic with eight phases and DIV through kit buffers, one code pair a DIV cycle at modulus 5, and reads the delay from the launching P0 edge to FB. Its 700 MHz segment is unchanged. Four cases follow it, which try both retiming margins of the coarse stage at 800 MHz and at 880 MHz with DIV at the least and the most clock-to-output of the divider over the corners (0.18 T and 0.26 T). The cases are given in the table below.

| Case | Rate | DIV after P0 | CSEL read at FSEL 0 | Settling pair |
|---|---|---|---|---|
| `main` | 700 MHz | 0.26 T | 0 to 15, and the fine codes at CSEL 0 | yes |
| `high_late` | 800 MHz | 0.26 T | 0, 1, 2, 6, 10, 14 | yes |
| `high_early` | 800 MHz | 0.18 T | 0, 14, 15 | no |
| `top_late` | 880 MHz | 0.26 T | 0, 1, 2, 6, 10, 14 | yes |
| `top_early` | 880 MHz | 0.18 T | 0, 14, 15 | no |

With DIV late, CSEL 0 and 1 take the earliest phases after DIV, and paths 2, 6, 10 and 14 take the window that rises closest to their phase edge. With DIV early, CSEL 14 and 15 take the latest phases before DIV falls. A case at the rate of the case before it needs no settling pair, and each case is judged against its own CSEL 0. The DCO bench's band-set tops are 861.5, 832.5 and 879.3 MHz at typical, slow and fast (commit 844b603). One deck serves every corner, so the top case runs at 880 MHz at all three, which is 6% above the slow corner's own top.

## 2. Figures

The runs before (commit fbe5dd2, whose deck is that of commit fe1a39b) were `signoff sim signoff/ustix.toml dtc --corner CORNER`, one corner at a time. The runs after (commit c3becd5) were `signoff sim signoff/ustix.toml dtc --corner typical,slow,fast -j 2`. All are schematic with estimated wire loads. The figures are given in the table below, as the post script printed them.

| Figure | Typical before | Typical after | Slow before | Slow after | Fast before | Fast after |
|---|---:|---:|---:|---:|---:|---:|
| `fine_range_ps` | 315.5 | 315.5 | 344.2 | 344.2 | 272.4 | 272.4 |
| `coarse_step_error_ps` | 0.7299 | 0.7299 | 1.902 | 1.902 | 0.5969 | 0.5969 |
| `fine_inl_lsb` | 1.482 | 1.482 | 1.359 | 1.359 | 0.829 | 0.829 |
| `d0_ps` | 1265 | 1265 | 1532 | 1532 | 1058 | 1058 |
| `repeat_error_ps` | 0.05208 | 0.05208 | 0.1231 | 0.1231 | 0.05017 | 0.05017 |
| `power_uw` | 1194 | 1194 | 1114 | 1114 | 1290 | 1290 |
| `coarse_error_high_late_ps` | | 0.3514 | | 6.899 | | 0.5068 |
| `coarse_error_high_early_ps` | | 0.4959 | | 1.937 | | 0.4753 |
| `coarse_error_top_late_ps` | | 0.7746 | | 11.71 | | 0.1662 |
| `coarse_error_top_early_ps` | | 0.3457 | | 3.515 | | 0.09881 |
| `div_delay_high_late_ps` | | 325.1 | | 325.0 | | 324.9 |
| `div_delay_high_early_ps` | | 225.0 | | 224.6 | | 224.9 |
| `div_delay_top_late_ps` | | 295.4 | | 295.0 | | 295.4 |
| `div_delay_top_early_ps` | | 204.5 | | 203.7 | | 204.6 |

The 700 MHz segment is simulated first and unchanged, so every figure of it is the same as before at each corner. The row `dtc_fine_range` holds at 272.4 ps at the fast corner. At the slow corner paths 2, 6 and 10 fire 5.5 to 6.9 ps late at 800 MHz and 9.2 to 11.7 ps late at 880 MHz with DIV late, and path 14 fires 1.9 and 3.5 ps late with DIV early (design note on DTC coarse steps above 700 MHz at the slow corner).

## 3. Run time

The run time of each corner is given in the table below. The machine carried five to seven other simulations on its eight cores in both sets of runs, so the times carry a scatter of about 25%.

| Corner | Simulated time before | Simulated time after | CPU before (s) | Run span after (s) |
|---|---:|---:|---:|---:|
| Typical | 257.7 ns | 377.3 ns | 219.7 | 409.7 |
| Slow | 257.7 ns | 377.3 ns | 169.7 | 382.6 |
| Fast | 257.7 ns | 377.3 ns | 316.0 | 507.0 |

The CPU time before is the user time of each command. The run span after is the time from the first to the last file of the run folder, as CI counts it, with two runs side by side, and the three runs took 1,291.9 s of user time in all. The cases add 46% to the simulated time and 56% to the DCO periods, whose phase edges set the work. The bench is therefore further above its budget of 5 CPU minutes a corner than before.

## 4. Tries not kept

Two solver settings were tried on scratch copies of the typical deck of commit fbe5dd2 with the header that `signoff sim` wrote. The results are given in the table below.

| Setting | Run | Iterations | CPU (s) | Result |
|---|---|---:|---:|---|
| As committed (`reltol` 1e-4, `trtol` 7) | first 40 ns | 24,311 | 41.1 | reference |
| `reltol` 1e-3, `trtol` 0.7, `vntol` 1e-5 | first 40 ns, beside the reference | 22,795 | 46.3 | FB delays within 0.26 ps |
| `reltol` 1e-3, `trtol` 0.7, `vntol` 1e-5 | whole deck | not logged | 258.6 | fine range 315.37 ps, coarse step error 0.98 ps, INL 1.375 LSB |

The looser Newton tolerance with a tighter truncation tolerance keeps the product that sets the time step, and so the delays, but it saved only 6% of the iterations and was not faster in a run beside the reference. It was not kept.
