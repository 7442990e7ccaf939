# Loop bench at commit cde9ca9, TDC zero, codes and start frequency

These figures come from the loop bench's first whole run (`signoff sim signoff/ustix.toml loop --corner typical,slow,fast -j 3`, commit cde9ca9, schematic with estimated wire loads) and from scratch decks run on the header and cell netlist of its run folders. The design note on the loop bench's settled offset at the fast corner explains them.

## 1. TDC thresholds with two FB drivers

Both decks are scratch copies of the pass's TDC sweep deck (`tdc.sp`) with a rising skew of 4 ps a reference cycle from -80 to +80 ps after one cycle at -300 ps, so that every middle threshold is bracketed to 4 ps. In the first, FB comes from a PWL source through a kit buf_2 as in the pass. In the second, FB comes from a DTC placed as in the pass's DTC run (ideal phases at 700 MHz through kit buffers, DIV a quarter DCO period after P0, CSEL and FSEL 0, seven DCO periods a reference period) and is loaded as in the top level by the TDC, the CKFB kit buffer and 6 fF of wire. There the skew is set by the REF edge, a 150 ps PWL ramp through 50 ohm. The thresholds are read from the crossings of REF and FB at VDD/2 at the TDC pins, as the pass reads them, and are given in the table below.

| Corner  | FB driver | Threshold 6 (ps) | Threshold 7 (ps) | Threshold 8 (ps) | Threshold 9 (ps) | Centre of code 7 (ps) |
|---------|-----------|-----------------:|-----------------:|-----------------:|-----------------:|----------------------:|
| fast    | buf_2     | -36.1            | -7.0             | 18.0             | 44.4             | 5.5                   |
| fast    | DTC       | -36.0            | -3.2             | 20.2             | 48.7             | 8.5                   |
| typical | buf_2     | -51.1            | -17.4            | 19.4             | 56.2             | 1.0                   |
| typical | DTC       | -46.2            | -14.4            | 22.7             | 56.0             | 4.1                   |

## 2. Edges and receiver delays

Edge rates and receiver delays come from three or four cycles of the same decks at a 2 ps largest step and are given in the table below (10 to 90% times, delays between VDD/2 crossings).

| Corner  | FB driver | REF rise (ps) | FB rise (ps) | FB fall (ps) | RR rise (ps) | FR rise (ps) | REF to RR (ps) | FB to FR (ps) | FB to CK (ps) |
|---------|-----------|--------------:|-------------:|-------------:|-------------:|-------------:|---------------:|--------------:|--------------:|
| fast    | buf_2     | 119.9         | 72.8         | 35.2         | 39.4         | 39.2         | 55.2           | 48.7          | 315.3         |
| fast    | DTC       | 119.9         | 53.8         | 30.7         | 39.4         | 38.9         | 55.2           | 46.3          | 312.8         |
| typical | buf_2     | 120.0         | 81.6         | 45.6         | 46.0         | 46.7         | 69.4           | 61.7          | 399.6         |
| typical | DTC       | 120.0         | 62.8         | 39.2         | 46.0         | 46.5         | 69.4           | 59.1          | 397.0         |

The DTC's output stage drives FB faster than the kit buffer does, so FB reaches the receiver's output about 2.5 ps sooner after its pin crossing. RR and FR rise within 0.5 ps of each other whatever the pin edge was, and the REF receiver is 6.5 to 10.3 ps slower than the FB receiver.

## 3. Codes in the closed loop

The codes read 5 ns after each FB edge from the code buffers' outputs (saved as `step.dat` in each corner's run folder), against the skew at the TDC pins, over the last 16 edges of each corner's transistor run are given in the table below. At the fast corner code 5 was read up to -30.6 ps and code 6 from -39.8 ps, and code 6 up to -12.9 ps and code 7 at -6.2 ps.

| Corner  | Codes read | Mean code | Mean skew (ps) | Rms skew (ps) |
|---------|------------|----------:|---------------:|--------------:|
| fast    | 5, 6       | 5.50      | -34.6          | 36.0          |
| typical | 6, 7       | 6.81      | -13.9          | 14.7          |
| slow    | 7, 8       | 7.44      | -2.1           | 17.5          |

## 4. Frequency at closure

The DCO frequency over the modulus-10 cycles before closure was read from P0 in the probe run, at the pass's FINE, and in the closed-loop run, at the probe's FINE. The two points give the code that holds 730 MHz at that time. The figures are given in the table below.

| Corner  | Pass FINE | Frequency (MHz) | Probe FINE | Frequency (MHz) | FINE for 730 MHz | Start error (MHz) |
|---------|----------:|----------------:|-----------:|----------------:|-----------------:|------------------:|
| fast    | 398       | 729.221         | 410        | 730.934         | 403.5            | +0.93             |
| typical | 559       | 728.747         | 571        | 730.079         | 570.3            | +0.08             |
| slow    | 299       | 728.840         | 306        | 729.459         | 312.1            | -0.54             |

In the fast run the DCO crept upward at a fixed code by about 0.8 MHz/us (least-squares fit of P0 frequency against FINE and time from 150 ns on), so the code that holds 730 MHz had fallen to about 400 by the end of the run. After the reference step the integral (FINE less the proportional term) fell only from about 405 to about 402 in the 23 cycles left, while the error decayed from about -45 to -25 ps.
