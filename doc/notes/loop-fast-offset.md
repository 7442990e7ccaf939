# Loop bench: settled offset at the fast corner

## 1. Seen

In the loop bench's first whole run at the fast corner (`signoff sim signoff/ustix.toml loop --corner typical,slow,fast -j 3`, commit cde9ca9, schematic), the transistor run recovered from its six-step reference step in six cycles and then held its phase error at the TDC pins between -55 and -13 ps, about -40 ps on average, for the last 20 edges. Its rms error was 38.0 ps, 1.46 TDC steps against the verdict's 0.7, so `locked` was 0. The model's settle locked, the divider counted right and the first correction had the right sign. The typical and slow runs settled at about -12 and -20 ps and locked.

## 2. Cause

The offset is not made by the TDC or by the FB edge that it sees. In the fast run the loop held the TDC at codes 5 and 6, so the loop itself saw an error of about -1.5 TDC steps, and it saw it because the run started at a frequency that the integral path had not yet worked off when the judged window began.

### 2.1 TDC zero with the loop's own FB driver

The TDC was swept twice at the fast and typical corners, on the header and cell netlist of the loop bench's run folders of section 1 (schematic with estimated wire loads). Both decks are scratch copies of the pass's TDC sweep deck (`tdc.sp`) with a rising skew of 4 ps a reference cycle from -80 to +80 ps after one cycle at -300 ps, so that every middle threshold is bracketed to 4 ps. In the first, FB comes from a PWL source through a kit buf_2 as in the pass. In the second, FB comes from a DTC placed as in the pass's DTC run (ideal phases at 700 MHz through kit buffers, DIV a quarter DCO period after P0, CSEL and FSEL 0, seven DCO periods a reference period) and is loaded as in the top level by the TDC, the CKFB kit buffer and 6 fF of wire. There the skew is set by the REF edge, a 150 ps PWL ramp through 50 ohm. The thresholds are read from the crossings of REF and FB at VDD/2 at the TDC pins, as the pass reads them, and are given in the table below.

| Corner  | FB driver | Threshold 6 (ps) | Threshold 7 (ps) | Threshold 8 (ps) | Threshold 9 (ps) | Centre of code 7 (ps) |
|---------|-----------|-----------------:|-----------------:|-----------------:|-----------------:|----------------------:|
| fast    | buf_2     | -36.1            | -7.0             | 18.0             | 44.4             | 5.5                   |
| fast    | DTC       | -36.0            | -3.2             | 20.2             | 48.7             | 8.5                   |
| typical | buf_2     | -51.1            | -17.4            | 19.4             | 56.2             | 1.0                   |
| typical | DTC       | -46.2            | -14.4            | 22.7             | 56.0             | 4.1                   |

Edge rates and receiver delays come from three or four cycles of the same decks at a 2 ps largest step and are given in the table below (10 to 90% times, delays between VDD/2 crossings).

| Corner  | FB driver | REF rise (ps) | FB rise (ps) | FB fall (ps) | RR rise (ps) | FR rise (ps) | REF to RR (ps) | FB to FR (ps) | FB to CK (ps) |
|---------|-----------|--------------:|-------------:|-------------:|-------------:|-------------:|---------------:|--------------:|--------------:|
| fast    | buf_2     | 119.9         | 72.8         | 35.2         | 39.4         | 39.2         | 55.2           | 48.7          | 315.3         |
| fast    | DTC       | 119.9         | 53.8         | 30.7         | 39.4         | 38.9         | 55.2           | 46.3          | 312.8         |
| typical | buf_2     | 120.0         | 81.6         | 45.6         | 46.0         | 46.7         | 69.4           | 61.7          | 399.6         |
| typical | DTC       | 120.0         | 62.8         | 39.2         | 46.0         | 46.5         | 69.4           | 59.1          | 397.0         |

The DTC's output stage drives FB faster than the kit buffer does, so FB reaches the receiver's output about 2.5 ps sooner after its pin crossing, and the thresholds at the pins move up by about as much. Both receivers give their outputs the same edge whatever the pin edge was (RR and FR within 0.5 ps), so nothing past the receivers tells the two drivers apart. The REF receiver is 6.5 to 10.3 ps slower than the FB receiver because of REF's 120 ps edge from the 50 ohm source. That difference is part of the TDC's own offset, which the TDC bench measures with the same source.

### 2.2 TDC codes in the loop

The closed-loop runs of section 1 save the code buffers' outputs (`step.dat` in each corner's run folder). The codes read 5 ns after each FB edge, against the skew at the TDC pins, agree with the sweep. At the fast corner code 5 was read up to -30.6 ps and code 6 from -39.8 ps, and code 6 up to -12.9 ps and code 7 at -6.2 ps. The overlap of up to 9 ps is the flop memory, which acts as hysteresis when the code moves both ways (note on the TDC flop memory). Over the last 16 edges the codes and skews of the three runs of section 1 are given in the table below.

| Corner  | Codes read | Mean code | Mean skew (ps) | Rms skew (ps) |
|---------|------------|----------:|---------------:|--------------:|
| fast    | 5, 6       | 5.50      | -34.6          | 36.0          |
| typical | 6, 7       | 6.81      | -13.9          | 14.7          |
| slow    | 7, 8       | 7.44      | -2.1           | 17.5          |

The logic takes the count less 7 as its error, so at the typical and slow corners the loop sat where it should, inside the middle code, and the skew within that code carries no information for it. At the fast corner it did not.

### 2.3 Frequency at closure

The closed-loop run starts at the FINE code that the probe run derives from its first steady cycle. The DCO frequency over the modulus-10 cycles before closure was read from P0 in the probe run, at the pass's FINE, and in the closed-loop run, at the probe's FINE, and the two points give the code that holds 730 MHz at that time. The figures are given in the table below.

| Corner  | Pass FINE | Frequency (MHz) | Probe FINE | Frequency (MHz) | FINE for 730 MHz | Start error (MHz) |
|---------|----------:|----------------:|-----------:|----------------:|-----------------:|------------------:|
| fast    | 398       | 729.221         | 410        | 730.934         | 403.5            | +0.93             |
| typical | 559       | 728.747         | 571        | 730.079         | 570.3            | +0.08             |
| slow    | 299       | 728.840         | 306        | 729.459         | 312.1            | -0.54             |

The fast run therefore started 0.93 MHz high, which moves FB 12.7 ps earlier every reference cycle. The proportional path (KP 38, 2.4 FINE codes a TDC step) holds that only with an error of about 2.7 TDC steps, and the integral path (KI 28) moves 0.11 FINE code a cycle for each TDC step of error. The DCO also creeps upward at a fixed code by about 0.8 MHz/us in that run (least-squares fit of P0 frequency against FINE and time from 150 ns on), so the code that holds 730 MHz had fallen to about 400 by the end of the run. After the reference step the integral (FINE less the proportional term) fell only from about 405 to about 402 in the 23 cycles left, while the error decayed from about -45 to -25 ps. The typical run started within 0.1 MHz and settled in codes 6 and 7. The slow run started 0.54 MHz low, overshot into code 8 and came back into code 7 inside the window. The sign and size of each settled offset thus follow the start error, and not the TDC. Why the probe's one-cycle figure lay 6.5 codes high at the fast corner was not isolated.

## 3. Fix

No circuit was changed. The TDC's zero with the loop's own FB driver (centre of code 7 in a rising sweep) lies at +8.5 ps at the fast corner and +4.1 ps at the typical corner, 3 ps above the same sweep with the kit buffer, and the loop reads its pins as the sweep does.

The settled offset at the fast corner will go when the closed-loop run starts at the code that holds the frequency, or when the judged window starts three or more time constants of the integral path (KP/KI, about 22 reference cycles at every corner) after a start error of this size. The lock verdict and its limit stay as they are. Until then `lock_corners` stays on the pending list.

The pass's TDC sweep drives FB through a kit buffer, which puts the middle thresholds about 3 ps lower at the pins than the DTC's output stage does. Its 15 ps grid with crossings interpolated on 50 ps time steps also carries several picoseconds of error. At the typical corner it put threshold 7 at -29.6 ps against -17.4 ps in the 4 ps sweep above, and the loop's own codes 6 and 7 at the typical corner overlap between -18.7 and -14.9 ps.

## 4. Attempts

| Attempt | Run | Fast corner: rms, mean over the last 16 edges | Output against the word |
|---|---|---|---|
| 1. Run in lock from the probe's one-cycle FINE | loop bench, commit cde9ca9 | 38.0 ps, about -40 ps | |
| 2. The same, after the pass's DTC and TDC changes | CI run of commit a417cfd | 24.7 ps | -150 ppm |
| 3. Run in lock from the FINE that the DCO's rate at the preset asks for | loop bench, commit a1be12f | 24.0 ps, +21.2 ps | -25 ppm |

All are `signoff sim signoff/ustix.toml loop --corner typical,slow,fast -j 3` or CI runs of the schematic. The third attempt takes the DCO's rate from P0 in the probe, from 10 ns after release until FINE first leaves its preset, and starts the run in lock at 569, 309 and 402 at typical, slow and fast where the one-cycle figure gave 571, 307 and 408. The start error went, and the output came within 39, 6 and -25 ppm of the word, but the window's mean error moved from about -35 to +21 ps at fast. The typical and slow corners locked with 14.9 and 9.7 ps rms (0.45 and 0.22 TDC steps).

The model twin of the same runs, started from the same state, shows why. After the six-step reference step the type-II loop overshoots, and the overshoot decays with the integral path's time constant, KP/KI of about 22 reference cycles at every corner. The judged window, 12 to 27 cycles after the step, lies inside that tail. Over that window the twin gives 20.6, 20.6 and 34.4 ps rms at typical, slow and fast, that is 0.62, 0.47 and 1.32 of the corner's TDC step, so a correct loop fails the verdict at the fast corner, whose TDC step of 26.0 ps is the smallest. Following the step for the 40 cycles that the run allows would leave the twin at about 26 ps at fast. The verdict must therefore judge what the loop leaves after its own linear response, for example the residue about the twin's response, while a coarse-only residue and a half fine gain still fail it; until that is built and run, `lock_corners` stays on the pending list with 24.0 ps at fast as its best figure.
