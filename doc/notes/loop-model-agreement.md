# Loop bench: model against transistors on the phase step

## 1. Seen

The first whole runs of the two-run loop bench (`signoff sim signoff/ustix.toml loop --corner typical,slow,fast -j 3`, commit cde9ca9, schematic) locked at the typical and slow corners, but `step_error_pct` was 34.6% at typical and 48.5% at slow against the row's 20%. The transistors' fitted loop gain was 1.04 and 1.13 of the design's and their bandwidth 5.06 and 5.63 MHz; the model started from the same logic state gave 0.72 and 0.63, and 3.31 and 2.90 MHz.

## 2. Cause

Three causes were found by rerunning the model twin alone (Icarus, seconds a run) on the saved transistor responses and parameters of those runs, with the bench's own fit.

- The twin is not started from the transistor run's logic state. It closes the loop at the anchor with the TDC codes of the free-running cycles before it still in the logic's pipeline, so its first two FINE codes kick by -57 and +86 (typical) before the step at its fourth edge. The transistor run's first judged edge comes several edges after its release, once that start has died out. A twin that runs 4 or 8 edges before the same step, which are then dropped, gave 13.4% and 13.1% at typical.
- The model's DCO starts its slow anchor, which holds the static part of a FINE change for 20 us, at the reset value of FINE (560) and not at the preset. At presets far from 560 (306 at slow, 410 at fast) the model then runs about 0.35% off and settles away from the transistors' FINE. With the anchor started at the preset FINE in a closure start, and a lead of 4 edges, the twin gave 12.0% at typical, 29.9% at slow and 2.6% at fast; with a lead of 8, 11.3%, 26.8% and 9.8%.
- What remains at slow is the gain itself. The transistors' fit gives 1.28 ps a code, which matches the FINE gain of the top-level run over both cycles (92 kHz a code), while the model carries only the same-cycle part (0.89 of the table slope) and its TDC the swept thresholds (43.8 ps a step, where the closed-loop fit gives 39.8 ps).

These were scratch runs of the model twin, not sign-off runs, and neither fix is in the bench or the model yet.

## 3. Fix

The bench's twin now runs 4 edges before the transistor run's first judged edge, with the step 4 edges later, and drops them. In a closure start the DCO model's anchor starts at the preset FINE. The DCO model carries a next-cycle gain beside the realised gain: a FINE change moves the frequency by the realised gain at once and by the next-cycle gain one reference period later, both taken from the top-level run's lagged fit over the band's table slope (0.075, 0.116 and 0.078 of it at typical, slow and fast in the runs of commit cde9ca9), and the model bench's pass measures both the same way.

Rerun offline on the saved transistor responses and parameters of those runs (the twin alone in Icarus, with the bench's own fit), the twin with all three changes gave the figures below.

| Twin | Typical | Slow | Fast |
|---|---|---|---|
| Lead of 4 edges, anchor at the preset | 12.0% | 29.9% | 2.6% |
| The same with the next-cycle gain | 4.0% | 17.3% | 6.9% |
| Loop gain, transistors / twin | 1.04 / 1.01 | 1.13 / 0.97 | 1.03 / 1.08 |

The loop bench with these changes (`signoff sim signoff/ustix.toml loop --corner typical,slow,fast -j 3`, commit f052428, schematic) gave `step_error_pct` 4.2, 21.2 and 9.1% at typical, slow and fast, with loop gains of 1.05 against 1.02, 1.14 against 0.95 and 1.13 against 1.05 (transistors against the twin) and bandwidths of 5.16 against 4.94, 5.73 against 4.51 and 5.66 against 5.14 MHz.

## 4. What remains

The slow corner misses the row's 20% by 1.2 points. Its twin takes the pass's swept TDC thresholds (43.8 ps a step) where the closed-loop fit gives 40.0 ps, and in the transistors 0.87 of a FINE step's effect reaches the next FB edge, against 0.66 in the twin. The pass's TDC sweep steps the skew by 15 ps and reads crossings on 50 ps time steps, which carries several picoseconds of error a threshold (note on the loop's fast-corner offset, section 3); a finer sweep is the next attempt. `model_agreement` stays on the pending list with 21.2% at slow as its best figure.

## 5. Attempts and what is left at fast

Three changes have now been tried against the row, each run at the three corners (`signoff sim signoff/ustix.toml loop --corner typical,slow,fast`, schematic), with the results below.

| Attempt | Commit | Typical | Slow | Fast |
|---|---|---|---|---|
| Twin started four edges early, anchor at the preset, next-cycle FINE gain (section 3) | f052428 | 4.2% | 21.2% | 9.1% |
| Run in lock started at the FINE that the DCO's rate at the preset asks for | a1be12f | 6.1% | 14.7% | 25.4% |
| TDC middle thresholds on a 4 ps ramp, the probe folded into the pass's top-level run with the logic, residue verdict, run at 0.3 + 3·2^-12 | 7a1867f (and the CI run of ddbc53e) | 12.3% | 11.6% | 24.5% |

The pass's TDC step now matches the one fitted to the transistor run within 0.8 ps at every corner (26.3 against 26.2 ps at fast), so the TDC no longer explains the gap. At fast the fit gives the transistors a loop gain of 1.15 and a share of 1.11 of a FINE step's effect in its own cycle, so the next cycle gives part of it back, while the model carries 0.92 and 0.72 from the pass's top-level run, which steps FINE through seven codes 16 apart. The DCO bench's step response at fast shows a transient kick of 13 times the static step on a one-code FINE change (`fine_kick_pct` 1328.7 at fast, 901.7 at typical and 204.0 at slow, CI run of ddbc53e), which points at the kick of the small code changes of the closed loop as the part that the model's two-part gain does not carry. That reading has not been tested. The next attempt is to measure the same-cycle and next-cycle gains in the pass with steps of a few codes, as the loop makes them, and `model_agreement` stays on the pending list with 24.5% at fast as its best figure.

## 6. After the datapath was registered

Seen: with the integral a cycle behind the proportional path, the CI run of commit a851062 (schematic) gave `step_error_pct` 12.3, 15.1 and 35.9% at typical, slow and fast, against 12.3, 11.6 and 24.5% with the single-cycle filter. Typical is unchanged to the last digit.

Cause: not traced. The model and the transistor run wrap the same RTL, so the pipeline is shared, and the fitted loop response takes the integral a cycle behind. Before this change the difference at fast lay in the DCO's response to FINE at the reference rate (section 5), which a loop with more latency may weigh more.

Fix: none yet. The row stays on the pending list with these figures.
