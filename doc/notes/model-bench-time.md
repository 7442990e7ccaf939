# Model and spur bench run time

## 1. Seen

The model and spur benches measure their own blocks on transistors at the corner before they run the block models around the RTL in Icarus. With the loop bench's trimmed pass, a model run took over 60 CPU minutes and a spur run about 17, against CI budgets of 15 and 5 CPU minutes a run, so both were moved to their own configuration (`make model`). The timing of each run of the old pass (typical corner, commit 89dcff8) is given in the results of the model and spur benches before and after their own pass. The DTC bit-weight run took 609 s, the TDC sweep 289 s and the DCO's band runs 214 s.

## 2. Cause

The top-level run simulates the DTC, TDC and output buffer only so that the DCO and divider see their loads, and the DTC alone costs more than the DCO. The DTC run spent most of its time on a source artefact. Each phase was a PULSE source, and the falling edge of every phase and the rising edge of the phase four after it fell at the same instant computed two ways, a few ulp apart. ngspice restarted its step from about 1e-17 s at each such pair of breakpoints, so the run took 340 time points a nanosecond, a quarter of them shorter than 0.3 fs. The band sweep read all sixteen bands at both FINE ends, though only about half of them can reach 600 to 800 MHz, and the TDC sweep spanned the slow corner's thresholds at every corner.

## 3. Fix

The benches no longer call the loop bench's pass. Their own pass (`model/corner_pass.py`) makes the runs in the table below, all on the same cells through the corner's header and netlist.

| Run | Model bench | Spur bench |
|---|---|---|
| FINE 0 in 13 of the 64 bands (16 to 63, segments of 5 to 12.4 ns), the others from the bank law | yes | yes |
| FINE 1023 in those of the 13 whose FINE 0 lies within 600/1.3 MHz to 800 MHz and the one below them | yes | yes |
| The loop's band held at FINE 0, 1023 and 512 (12 ns each), phase spacing at 512 | yes | yes |
| Then FINE stepped once a reference period about the target code (16 periods), bias and DCO alone | yes | no |
| Divider on the DCO's own P0 at the target code, 45 ns | yes | no |
| DTC bit weights at 730 MHz, phase sources on one 10 fs grid | yes | yes |
| TDC sweep over the corner's expected thresholds and 75 ps, 250 ps largest step | yes | no |
| DCO at -40, 27 and 125 C | yes | no |
| DCO phase noise, TDC and receiver noise | typical corner only | no |

The second band sweep fails unless the lowest band that it reads falls short of 600 MHz at FINE 1023, so a band that could reach the range is never skipped. The six-bit bank's capacitance is linear in its switched units, so the period at a fixed FINE is a constant plus a weight for each unit that is switched off, which is f = A/(C0 + (63 - b) Cu) for an exact binary bank. The 13 bands read at FINE 0 (16, 20, 25, 27, 32, 37, 39, 44, 49, 51, 56, 61 and 63) set every bit apart, so each bit gets its own weight and a mismatch sample's bank is followed too. Bands 0 to 15 lie far below 600 MHz and would need the longest segments, so they come from the law alone. The ratio of FINE 1023 to FINE 0 is taken as a line in the band code through the bands read at FINE 1023. The pass fails where the law misses a band read by more than 1%, a quarter of the largest band step, and it checks the law again against the long holds in the loop's band, which is usually not one of the 13. The first whole cycle after a band step runs up to 0.8% slow while the bank's switches settle, and a read window that ends between two edges takes its phase from the next code's disturbed cycle (a band read 4% high at FINE 1023 in the first run at typical). Each sweep segment therefore reads the whole periods from the second edge after the step to its last edge, and holds three periods at the slowest frequency that its band can have, a bank law through 180 MHz at band 0 spanning 3 to 1 (band 16 ran at 250 MHz at the slow corner, and band 0 at 189 MHz at slow, 1.71 V, -40 C in a scratch run of the DCO). The loop bench's own pass reads 7 bands from 16 to 63 at FINE 512 to place the law and then only the five bands about the channel at both FINE ends. The realised gain is measured on the bias and DCO with their phase loads, because the loop's realised gain is the DCO's own (note on the loop's realised gain). The divider gets a run of its own, which needs dynamic gmin stepping in its operating point (about 55 CPU seconds). The TDC sweep is placed on the model's typical thresholds for the corner, and a level that it does not cross fails the run. The 250 ps step moved three of fourteen thresholds by about one 15 ps grid step, the size of the flops' memory (note on the TDC flop memory).

The 10 fs grid halved the DTC run (609 to 300 CPU seconds) and moved the small bit weights by up to 0.3 ps. A scratch run with a 5 ps largest step put every weight of both decks within 0.3 ps of its own, so that is the numerical error of the bit-weight run. A 5 ps step would cost about a tenth more CPU time for a smaller error, and the spur verdict does not depend on it, with 15 dB or more of margin at each corner run.

Jitter is judged at the typical corner only, so only there does the model bench run the noise pass and the jitter runs. The slow and fast corners run their starts, response runs and drift run with the noise bench's typical figures, in place of the plan's budget of -95 dBc/Hz and 300 kHz. Those figures are written into `model/noise_defaults.py` by `model/budget.py --defaults` from the noise bench's record, and the file names its run.

## 4. Result

The benches were run on commit d9ad353, and their figures and CPU times are in the results file named above. The model bench now takes 11.5 and 12.9 CPU minutes at the slow and fast corners, within its budget of 15, but about 28 at the typical corner, where the noise pass and the jitter runs are made. The spur bench takes 9 to 12 CPU minutes a run against 5, and sign-off would run it eight times. The DTC run is the largest single cost in both benches, followed by the band sweeps in the spur bench and by the noise pass and the jitter runs in the typical model run. Both benches therefore stay in their own configuration, run by `make model`, which writes their figures to the results file of the model and spur benches.

Under typical mismatch sample 1 the band set tops out at 764.77 MHz, so the spur channel at 7 + (1 - 2^-10) cannot be reached and the bench stops before its Icarus runs. That is a finding on the DCO under mismatch, and the row `spur_mismatch` stays unmeasured until the DCO reaches 800 MHz in every sample.

The next cuts are the DTC run's tolerances and time step, which the DTC bench's own study of its run time is settling, and a band sweep that reads only the bands near the one picked, once the band ratio of every corner is known well enough to place it.

With the six-bit bank and its bank law the model bench took 473, 319 and 401 CPU seconds at the typical, slow and fast corners (commit 0d9d854, schematic), against its budget of 8 minutes, with the noise pass at typical. The band sweeps took 52 to 65 CPU seconds a corner (results of the model bench with the six-bit band bank).
