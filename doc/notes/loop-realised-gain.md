# Loop realised gain

## 1. Seen

The first transistor loop realised about 0.7 of the loop gain that the fine run's K of 114.35 kHz a FINE step predicts (1.15 ps of FB movement a FINE step a cycle against 1.57 ps), which put its bandwidth near 3.2 MHz against the 3.5 MHz limit.

## 2. Cause

Most of it is timing, and a small part is the DCO itself.

The loop writes FINE at the CKFB edge that follows FB, but the DCO cycles that FB k+1 carries begin at the P0 edge that launches DIV k, which comes before FB k by the divider's clock-to-output and the DTC's delay. The old code therefore still acts for the first part of each reference period, and only the rest of a FINE step reaches the next FB edge. The remainder reaches the edge after, so the loop behaves as c·(a·z^-2 + b·z^-3) rather than the pure z^-2 loop of the design. The low-frequency gain is unchanged, but the gain of the next cycle alone, which the fit of the first loop measured, is a·K.

The top-level run of the loop bench's pass (`signoff sim signoff/ustix.toml loop --corner typical` on commit 261c05e, schematic, band 13, FINE stepped by ±8 codes about 592 once each reference period in a 15-long maximal-length sequence) gave the figures in the table below. Each gain is the least-squares fit of the P0 frequency over an interval against the code written at its start and the code before, with a straight drift fitted alongside, because the ring still creeps from its start state by about 27 kHz a period.

| Interval read | Same period | Period after |
|---|---|---|
| From the code's arrival at the DCO | 105.3 kHz a step | 7.2 kHz a step |
| From 2.0 ns before the code's arrival | 83.5 kHz a step | 30.2 kHz a step |
| From 2.5 ns before the code's arrival | 77.9 kHz a step | 36.0 kHz a step |
| From 3.0 ns before the code's arrival | 72.2 kHz a step | 41.8 kHz a step |

The same run read the band with a 6 ns hold before each code and gave 660.50, 721.01 and 776.54 MHz at FINE 0, 512 and 1023, so 108.6 kHz a step between 512 and 1023, against 113.4 kHz for the line through all three. FB follows its launching P0 edge by about 2.5 ns (divider clock-to-output 233 ps, then the DTC's delay, the CKFB buffer, the logic and the code buffers), and there the same-period gain is 77.9 kHz, 0.72 of the table's slope and 0.69 of the line's, which is the 0.7 that the first loop showed. The DCO itself gives 0.97 of its table when FINE steps once a period.

## 3. Fix

The loop bench measures the gain in the top level with FINE stepped once a reference period and reads it from the code's arrival at the DCO. It returns the same-period gain against the table's slope at the code as `dco.realised_gain` (0.97 in the run above) and prints it beside the fitted and table K. The model applies FINE at CKFB plus the logic's delay and counts DCO cycles from the launching P0 edge, so it carries the timing split by itself and must not be given 0.7, which would count the timing twice. The bench also fits the share of a FINE step that reaches the next FB edge in both the transistor run and the model's run (`same_cycle_share_transistor`, `same_cycle_share_model`), so the two can be set side by side. The presets normalise the loop on the local gain (same period and the period after), and the loop gain that the transistors realise stays the concern of the closed-loop K calibration and the bandwidth row.
