# Model and spur bench run time

## 1. Seen

The model and spur benches measure their own blocks on transistors at the corner before they run the block models around the RTL in Icarus. With the loop bench's trimmed pass, a model run took over 60 CPU minutes and a spur run about 17, against CI budgets of 15 and 5 CPU minutes a run, so both were moved to their own configuration (`make model`).

Each transistor run of the old pass was timed alone at the typical corner on commit 89dcff8 (schematic, `set num_threads=1`, eight to sixteen other simulations on the eight cores). The CPU seconds are given in the table below.

| Run | Simulated | CPU |
|---|---|---:|
| Bias and DCO operating point | | 3 s |
| DCO, every band at FINE 0 and 1023, then the loop's band at three codes | 170 ns and 48 ns | 214 s |
| DCO at one temperature (operating point and two 5 ns segments) | 10 ns | 19 s |
| Top level with FINE stepped at the reference rate | 170 ns of the whole top level | not timed here, 17 to 27 minutes of wall time in the loop bench |
| DTC bit weights at 730 MHz | 84 ns | 609 s |
| TDC skew sweep over ±420 ps, 50 ps largest step | 58 reference cycles | 289 s |
| DCO phase noise (ISF and `.noise`) | | 208 s |
| TDC and receiver noise | | 31 s |

The Icarus runs of the model bench took 421 CPU seconds at the typical corner, 346 of them in the sixteen jitter runs, and about 75 at a corner without them. The spur bench's seven channels took 123 CPU seconds.

## 2. Cause

The top-level run simulates the DTC, TDC and output buffer only so that the DCO and divider see their loads, and the DTC alone costs more than the DCO. The DTC run spent most of its time on a source artefact. Each phase was a PULSE source, and the falling edge of every phase and the rising edge of the phase four after it fell at the same instant computed two ways, a few ulp apart. ngspice restarted its step from about 1e-17 s at each such pair of breakpoints, so the run took 340 time points a nanosecond, a quarter of them shorter than 0.3 fs. The band sweep reads all sixteen bands at both FINE ends, though only about half of them can reach 600 to 800 MHz, and the TDC sweep spans the slow corner's thresholds at every corner.

## 3. Fix

The benches no longer call the loop bench's pass. Their own pass (model/corner_pass.py) makes the runs in the table below, all on the same cells through the corner's header and netlist.

| Run | Model bench | Spur bench |
|---|---|---|
| FINE 0 in every band (16 segments of 5 ns) | yes | yes |
| FINE 1023 in the bands whose FINE 0 lies within 600/1.3 MHz to 800 MHz | yes | yes |
| The loop's band held at FINE 0, 1023 and 512 (12 ns each), phase spacing at 512 | yes | yes |
| Then FINE stepped once a reference period about the target code (16 periods), bias and DCO alone | yes | no |
| Divider on the DCO's own P0 at the target code, 45 ns | yes | no |
| DTC bit weights at 730 MHz, phase sources on one 10 fs grid | yes | yes |
| TDC sweep over the corner's expected thresholds and 75 ps, 250 ps largest step | yes | no |
| DCO at -40, 27 and 125 C | yes | no |
| DCO phase noise, TDC and receiver noise | typical corner only | no |

The second band sweep checks that the lowest band that it reads falls short of 600 MHz at FINE 1023, and fails otherwise, so a band that could reach the range is never skipped. The realised gain is measured on the bias and DCO with their phase loads, because the loop's realised gain is the DCO's own (note on the loop's realised gain); the divider gets a run of its own, which needs dynamic gmin stepping in its operating point (about 55 CPU seconds). The TDC sweep is placed on the thresholds of the model's typical figures for the corner, and a level that it does not cross fails the run. Over the old span, the 250 ps largest step took the sweep from 289 to 206 CPU seconds. Eleven of the fourteen thresholds stayed within 0.7 ps, and three moved by about one 15 ps grid step (-118.3 to -104.9, -29.6 to -14.2 and 136.3 to 121.9 ps), which is the size of the flops' memory (note on the TDC flop memory); the fitted step went from 33.32 to 32.87 ps.

On the DTC run the grid took the run from 28,470 to 10,822 time points and from 609 to 300 CPU seconds, but it moved the small bit weights by up to 0.3 ps: 0.99, 2.15 and 4.78 ps for the three lowest bits against 1.28, 2.39 and 4.63 ps, and the INL of the fine table from 0.58 to 0.92 ps. A scratch run of the new deck with a 5 ps largest step in place of 20 ps (334 CPU seconds, 19,526 time points) gave 1.16, 2.31 and 4.77 ps for those bits, an INL of 0.81 ps and a superposition error of 3.59 ps. Every bit weight of both decks lies within 0.3 ps of it, so the difference is the numerical error of the bit-weight run, and the grid removes the wasted steps without moving the figures beyond it. A 5 ps largest step would cost about a tenth more CPU time for a smaller error. The spur bench's verdict does not depend on it, with 15 dB or more of margin at each corner run.

Jitter is judged at the typical corner only, so only there does the model bench run the noise pass and the jitter runs. The slow and fast corners run their starts, response runs and drift run with the noise bench's typical figures (-89.41 dBc/Hz white at 1 MHz, flicker corner 4.78 MHz, TDC 0.199 ps and reference 0.072 ps rms), which replace the plan's budget of -95 dBc/Hz and 300 kHz there.

## 4. Result

The runs below were made on commit d9ad353 (schematic, one bench at a time with `-j 1` and `--samples 0`, the machine carrying eleven to sixteen simulations on its eight cores). The typical model run and the slow spur run were made through a working copy of the sign-off configuration that held the two benches; the others through `benches/model.toml`, with the same command. The spur sample was run by calling the bench's command in a folder of its own, with the header that sign-off writes for mismatch sample 1 of the typical corner.

| Run | Figures | Pass CPU | Total CPU |
|---|---|---:|---:|
| `signoff sim signoff/ustix.toml model --corner typical -j 1` | bandwidth 4.98 MHz, peaking 1.64 dB, lock 15.9 us, monitor 0.0039%, jitter 29.1 ps (30.6 ps without dither), drift 19 lock losses, 125 assertion failures | 1,218 s | 1,682 s |
| `signoff sim benches/model.toml model --corner slow -j 1` | bandwidth 4.10 MHz, peaking 1.81 dB, lock 18.2 us, monitor 0.00073%, drift 9 lock losses, no assertion failure | 644 s | 690 s |
| `signoff sim benches/model.toml model --corner fast -j 1` | bandwidth 4.32 MHz, peaking 1.76 dB, lock 16.8 us, monitor 0.0041%, drift 6 lock losses, 1 assertion failure (LOCK's own check in the start at FCW 6.01) | 727 s | 773 s |
| `signoff sim signoff/ustix.toml spur --corner typical --samples 0 -j 1` | -52.82 dBc at fraction 2^-10 | 506 s | 628 s |
| `signoff sim signoff/ustix.toml spur --corner slow --samples 0 -j 1` | -47.93 dBc at fraction 1 - 2^-10 | 418 s | 532 s |
| `signoff sim benches/model.toml spur --corner fast --samples 0 -j 1` | -54.81 dBc at fraction 0.5 + 2^-10 | 579 s | 696 s |
| Spur, typical, mismatch sample 1 | failed: 799.902 MHz lies outside band 15's FINE range | not printed | not printed |

Under mismatch sample 1 the band set of the typical corner tops out at 764.77 MHz (band 15 at FINE 1023, against 619.20 MHz for band 11), so the spur channel at 7 + (1 - 2^-10) cannot be reached and the bench stops before its Icarus runs. That is a finding on the DCO under mismatch, not on the bench, and the row `spur_mismatch` stays unmeasured until the DCO reaches 800 MHz in every sample.

In the typical model run the pass took 1,218 CPU seconds, of which the noise pass took about 240, and the Icarus runs 463. By wall time the transistor runs split as follows: band sweeps 3.9 minutes, the loop's band 3.7, the divider run 2.9, the DTC run 5.9, the TDC sweep 2.5, the three temperatures 1.1 and the noise pass 4.9.

The model bench now takes 11.5 and 12.9 CPU minutes at the slow and fast corners, within its budget of 15, but about 28 at the typical corner, where the noise pass and the jitter runs are made. The spur bench takes 9 to 12 CPU minutes a run against 5, and sign-off would run it eight times. The DTC run is the largest single cost in both benches, followed by the band sweeps in the spur bench and by the noise pass and the jitter runs at the typical corner in the model bench. Because the spur bench misses its budget at every corner and the model bench at the typical corner, both stay in their own configuration, run by `make model`, which now writes their figures to the results file of the model and spur benches.

The next cuts are the DTC run's tolerances and time step, which the DTC bench's own study of its run time is settling, and a band sweep that reads only the bands near the one picked, once the band ratio of every corner is known well enough to place it.

