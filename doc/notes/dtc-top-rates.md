# DTC coarse steps above 700 MHz at the slow corner

## 1. What was seen

The DTC bench's cases at 800 MHz and at 880 MHz (schematic with estimated wire loads, commit c3becd5, `signoff sim signoff/ustix.toml dtc --corner typical,slow,fast -j 2`) gave the coarse delays below, each less the delay at CSEL 0 and CSEL/8 of a period, in picoseconds.

| Corner | Case | CSEL 1 | CSEL 2 | CSEL 6 | CSEL 10 | CSEL 14 | CSEL 15 |
|---|---|---:|---:|---:|---:|---:|---:|
| Typical | 800 MHz, DIV at 0.26 T | -0.20 | 0.35 | 0.18 | 0.27 | -0.05 | |
| Typical | 880 MHz, DIV at 0.26 T | -0.16 | 0.77 | 0.64 | 0.57 | 0.17 | |
| Slow | 700 MHz, DIV at 0.26 T | 0.12 | 2.02 | 1.89 | 2.05 | 0.77 | 0.03 |
| Slow | 800 MHz, DIV at 0.26 T | 0.02 | 6.90 | 5.49 | 5.70 | 2.07 | |
| Slow | 800 MHz, DIV at 0.18 T | | | | | 1.94 | -0.99 |
| Slow | 880 MHz, DIV at 0.26 T | -0.19 | 11.71 | 9.24 | 9.32 | 3.96 | |
| Slow | 880 MHz, DIV at 0.18 T | | | | | 3.52 | -0.56 |
| Fast | 880 MHz, DIV at 0.26 T | -0.17 | 0.16 | 0.08 | -0.08 | 0.03 | |

At the typical and fast corners every case stays within 0.8 ps. At the slow corner paths 2, 6 and 10 fire late by an amount that grows with the rate, from about 2 ps at 700 MHz to 5.5 to 6.9 ps at 800 MHz and 9.2 to 11.7 ps at 880 MHz. The slow corner's own top is 832.5 MHz, so 800 MHz is the case that the loop meets there.

## 2. Cause

Paths 2, 6, 10 and 14 take the window that rises closest to their phase edge, a quarter period before it less the window flop's clock-to-output, which is about 0.2 ns at the slow corner (design note on the DTC coarse steps after a late window). The quarter period falls from 357 ps at 700 MHz to 313 ps at 800 MHz and 284 ps at 880 MHz, while the clock-to-output stays, so the NAND4 stack of those paths has less time to discharge before the phase edge arrives. Path 14 is also 1.9 to 3.5 ps late with DIV early, which was not isolated.

## 3. Fix

Not applied. The remedies of the late-window note apply: a faster window flop, or a qualifying phase three eighths ahead on paths 2, 6, 10 and 14. The error is fixed for each code and lies in four of the sixteen coarse codes, so the fine gain's LMS loop cannot remove it. At 800 MHz it is about a sixth of the slow corner's TDC step of 42.8 ps. Its effect on the spur was not run.
