# Loop bench: settled offset at the fast corner

## 1. Seen

In the loop bench's first whole run at the fast corner (`signoff sim signoff/ustix.toml loop --corner typical,slow,fast -j 3`, commit cde9ca9, schematic), the transistor run recovered from its six-step reference step in six cycles and then held its phase error at the TDC pins between -55 and -13 ps, about -40 ps on average, for the last 20 edges. Its rms error was 38.0 ps, 1.46 TDC steps against the verdict's 0.7, so `locked` was 0. The model's settle locked, the divider counted right and the first correction had the right sign. The typical and slow runs settled at about -12 and -20 ps and locked.

## 2. Cause

The offset is made neither by the TDC nor by the FB edge that it sees. The loop held the TDC at codes 5 and 6 (mean skew -34.6 ps), so the loop itself saw an error of about -1.5 TDC steps, because the run started at a frequency that the integral path had not yet worked off when the judged window began. The figures are in the results of the loop bench at commit cde9ca9.

The TDC was swept in scratch decks with FB from a kit buf_2, as in the pass, and from a DTC loaded as in the top level. The DTC's output stage drives FB faster, so the middle thresholds at the pins move up by about 3 ps (centre of code 7 at +8.5 ps against +5.5 ps at fast, +4.1 against +1.0 ps at typical). Both receivers give their outputs the same edge whatever the pin edge was (within 0.5 ps), so nothing past them tells the drivers apart. The REF receiver is 6.5 to 10.3 ps slower than the FB receiver because of REF's 120 ps edge from the 50 ohm source, which is part of the TDC's own offset that the TDC bench measures with the same source. The codes that the loop read agree with the sweep, with up to 9 ps of overlap between neighbouring codes from the flop memory (note on the TDC flop memory). The logic takes the count less 7 as its error, so at typical (codes 6 and 7) and slow (codes 7 and 8) the loop sat inside the middle code, and at fast it did not.

The closed-loop run starts at the FINE code that the probe run derives from its first steady cycle. At the fast corner that code (410) lay 6.5 codes above the code that held 730 MHz (403.5), so the run started 0.93 MHz high, which moves FB 12.7 ps earlier every reference cycle. The proportional path (KP 38, 2.4 FINE codes a TDC step) holds that only with an error of about 2.7 TDC steps, and the integral path (KI 28) moves 0.11 FINE code a cycle for each TDC step of error. The DCO also crept upward at a fixed code by about 0.8 MHz/us. The typical run started within 0.1 MHz and the slow run 0.54 MHz low, and the sign and size of each settled offset follow the start error. Why the probe's one-cycle figure lay 6.5 codes high at the fast corner was not isolated.

## 3. Fix

No circuit was changed, and the lock verdict and its limit stay as they are. The settled offset will go when the closed-loop run starts at the code that holds the frequency, or when the judged window starts three or more time constants of the integral path (KP/KI, about 22 reference cycles at every corner) after a start error of this size. Until then `lock_corners` stays on the pending list.

The pass's TDC sweep drives FB through a kit buffer, which puts the middle thresholds about 3 ps lower at the pins than the DTC's output stage does. Its 15 ps grid with crossings interpolated on 50 ps time steps also carries several picoseconds of error. At the typical corner it put threshold 7 at -29.6 ps against -17.4 ps in the 4 ps sweep, and the loop's own codes 6 and 7 at the typical corner overlap between -18.7 and -14.9 ps.

## 4. Attempts

The attempts are given in the table below. All are `signoff sim signoff/ustix.toml loop --corner typical,slow,fast -j 3` or CI runs of the schematic.

| Attempt | Run | Fast corner: rms, mean over the last 16 edges | Output against the word |
|---|---|---|---|
| 1. Run in lock from the probe's one-cycle FINE | loop bench, commit cde9ca9 | 38.0 ps, about -40 ps | |
| 2. The same, after the pass's DTC and TDC changes | CI run of commit a417cfd | 24.7 ps | -150 ppm |
| 3. Run in lock from the FINE that the DCO's rate at the preset asks for | loop bench, commit a1be12f | 24.0 ps, +21.2 ps | -25 ppm |

The third attempt takes the DCO's rate from P0 in the probe, from 10 ns after release until FINE first leaves its preset, and starts the run in lock at 569, 309 and 402 at typical, slow and fast where the one-cycle figure gave 571, 307 and 408. The start error went, and the output came within 39, 6 and -25 ppm of the word, but the window's mean error moved from about -35 to +21 ps at fast. The typical and slow corners locked with 14.9 and 9.7 ps rms (0.45 and 0.22 TDC steps).

The model twin of the same runs, started from the same state, shows why. After the six-step reference step the type-II loop overshoots, and the overshoot decays over KP/KI, about 22 reference cycles at every corner. The judged window, 12 to 27 cycles after the step, lies inside that tail. Over that window the twin gives 20.6, 20.6 and 34.4 ps rms at typical, slow and fast, 0.62, 0.47 and 1.32 of the corner's TDC step, so a correct loop fails the verdict at the fast corner, whose TDC step of 26.0 ps is the smallest. Following the step for the 40 cycles that the run allows would leave the twin at about 26 ps at fast. The verdict must therefore judge what the loop leaves after its own linear response, for example the residue about the twin's response, while a coarse-only residue and a half fine gain still fail it. Until that is built and run, `lock_corners` stays on the pending list with 24.0 ps at fast as its best figure.
