# Crossings of the specified ranges

## 1. Seen

The sign-off corners pair the slow process with 125 °C and the fast process with -40 °C. The crossings (slow process, 1.71 V, -40 °C and fast process, 1.71 V, 125 °C) were run once by hand with `signoff sim` and the `--at` option, on the schematics with estimated wire loads. Every figure is given in the results of the runs at the crossings of the specified ranges.

The SYNC one-shot, the TDC, the divider and the output buffer meet their rows and the architecture's budgets at both crossings. The SYNC bench's worst pause stays below one reference period (0.953 and 0.916 periods), and the slow process sets it at either temperature. The TDC reads 15 levels at both crossings with a nominal offset of -9.99 and -5.11 ps. The DTC's fine range is 374.3 ps at slow and cold and 302.3 ps at fast and hot, against the row's 250 ps, and its coarse step stays an eighth of the period within 1.2 ps at both (commit f052428).

The divider counts every modulus and transition without error on the DCO's highest setting, which runs at 1322.5 MHz at fast and hot, the fastest clock that it sees. That case is kept as the row `mmd_moduli_fast_hot` in the project's configuration. Its clock-to-output there is 0.277 T, above the 0.18 to 0.26 T of the three corners but below the 0.35 T that the DTC's retiming allows.

The DCO misses 600 to 800 MHz at both crossings. On the first cut (commit 363252d) its highest frequency at slow and cold was 507.7 MHz, and with the bias filters (commit 844b603) the band set spans 199.5 to 510.0 MHz at slow and cold and 717.4 to 1228.7 MHz at fast and hot. Band 8 at FINE 512 moves from 306.1 to 939.3 MHz between the crossings, a ratio of 3.1. The DAC sources have 55 mV across them at slow and cold, which is the design review's case DR-20.

## 2. Cause

The constant-gm bias core's current rises about 2.3 times from -40 to 125 °C, because beta falls faster than any kit resistor rises, and the three sign-off corners pair slow with hot and fast with cold, which cancels the drift against the process. The bias bench delivered 23.0 uA on each output at slow and cold and 86.2 uA at fast and hot (377 uW), against 40.0 uA at the typical corner, so the starve current spans 3.7 to 1 between the two crossings. This is the design review's case DR-18.

## 3. Fix

The DCO's band rows at both crossings are rows of the project's configuration (`dco_*_slow_cold` and `dco_*_fast_hot`), and they stand on the pending list because the design misses them. The divider case at fast and hot is a row. Two temperature-flat bias cores were built and withdrawn (note on the bias current slope over temperature).

## 4. Attempts

The DCO testbench's first run at slow and cold could not measure the lower bands, because its runs were sized for rings above about 300 MHz and the measures of bands 0 to 9 at FINE 0 found too few edges, so its figures were read from the waveforms with the post script's own functions. Its first fast and hot run was stopped after 14 minutes in its DC sweep. With the testbench's first run lengthened to measure band 0 below 300 MHz, both crossings ran at commit 844b603 (1,030 and 1,096 s of ngspice analysis time).

The first run of the divider bench at slow and cold was voided by a failed measure in the deck's probe for its step limit (note on the divider bench's probe length), and the figures come from the run with the probe mended. The DTC bench's cases at 800 MHz and at the DCO's top are not in its schedule (note on the DTC run time).
