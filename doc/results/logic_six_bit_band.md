# Logic with the 6-bit band

## 1. Cells

The logic was read by yosys with `read_slang --keep-hierarchy` and mapped by `synth -top ustix_logic` to its generic cells, without the d_cosim wrapper. The counts by module are given in the table below, for the RTL of commit 17556a7 (4-bit band) and of commit 346cc87 (6-bit band). These are generic cells, not the kit's standard cells that the flow bench counts.

| Module | 17556a7 | 346cc87 | Change |
|---|---|---|---|
| `sequencer` (with its preload multiplier of 237) | 1,161 | 2,322 | +1,161 |
| `loop_filter` | 2,461 | 2,544 | +83 |
| `regs` | 614 | 662 | +48 |
| `ustix_logic` (top level alone) | 868 | 903 | +35 |
| `handshake` (status) | 146 | 166 | +20 |
| `calibration` (with its multiplier and divider of 426) | 1,953 | 1,963 | +10 |
| `monitor` | 1,251 | 1,248 | -3 |
| Every other module | 2,916 | 2,916 | 0 |
| Whole design | 11,370 | 12,724 | +1,354 (+11.9%) |
| Flops in the whole design | 1,823 | 1,961 | +138 |

The sequencer holds the new work: the band check's multi-band move, the pull-ins in both neighbours with the subtraction that measures each step, the step in hand with its slope for the band shift and the band steps while locked, and the hold-off after a band step. The loop filter's integral path is two bits wider so that it can take a band step of up to 511 codes, and the status snapshot carries the two measured steps for the host.

## 2. Flow

The flow bench ran once on the 6-bit logic (`signoff sim signoff/ustix.toml flow --corner typical` at commit 73a5abb, with one thread, 62 minutes). Its RTL differs from that of commit 346cc87 only in the sequencer's pull-in exit on a railed FINE and the band check's moves from the rails. The layout and timing figures are given in the table below beside the run of commit 023e603 in the results on the flow. The power step did not run, because the model that it simulates still writes a DCO table of 16 bands, which the 64-band DCO model refuses, so `power_logic` has no figure from this run.

| Figure | 023e603 (4-bit band) | 73a5abb (6-bit band) | Row (limit) |
|---|---|---|---|
| Worst setup slack, slow | -9.383 ns (Q[9] to FINE) | -9.935 ns (`u_filter.slipped` to FINE[3]) | `setup_slack` (at least 0) |
| Worst setup slack from Q, slow | -9.383 ns | -8.596 ns | |
| Worst setup slack, fast | -0.133 ns | +0.167 ns (Q[3] to FINE[5]) | `setup_slack` |
| Worst hold slack, slow | 0.591 ns | -0.177 ns (Q[2] to `u_filter.saturated`) | `hold_slack` (at least 0) |
| Worst hold slack, fast | 0.176 ns | 0.114 ns | `hold_slack` |
| Detailed-route DRC and antenna violations | 0 and 0 | 0 and 0 | `route_violations` (none) |
| Standard cells (fill, tap and decap left out) | 13,138 | 13,810 | |
| Flops | 1,765 | 2,022 | |
| Cell area | 132,920 µm² | 141,777 µm² | |

The layout routes without violation. The worst setup path at slow is now the integral's path from the registered slip flag to FINE, 0.55 ns worse than the old worst path from Q, because the integral's sum is two bits wider to carry a band step. The hold slack at slow fails on the path from Q into the saturation flag (design note on the hold slack of the 6-bit logic).

## 3. Start-up

The start-up of two cold starts is given in the table below (logic bench, cases `cold_7p4` at the typical corner and `band_fast_0` at the fast corner at 6.1183, model with the stand-in DCO table, RTL of commit 346cc87). Times run from the release of RESETB to the entry of the next state. `band_fast_0` is the slowest cold start of the bench.

| Step | Plan | cold_7p4 (typical) | band_fast_0 (fast) |
|---|---|---|---|
| Bias and DCO start (100 CKFB periods at modulus 10) | 1.0 µs | 1.40 µs | 1.68 µs |
| Band search, 6 windows of 64 cycles and the first partial one | 5.4 µs | 4.41 µs | 4.13 µs |
| Pull-in | 2.0 µs | 2.31 µs | 3.44 µs |
| Band check, one band move and a second pull-in | 2.0 µs | none needed | 2.80 µs |
| Band step to each neighbour | 1.5 µs | 1.58 µs | 1.44 µs |
| DCO gain | 4.6 µs | 4.50 µs | 4.98 µs |
| TDC step | 1.5 µs | 2.33 µs | 2.33 µs |
| Rescaling and 128 cycles to LOCK | 2.5 µs | 2.37 µs | 2.37 µs |
| Total | 20.5 µs | 18.90 µs | 23.19 µs |

## 4. Band cases

Every cold start of the logic bench's run at commit 615e9fa is given in the table below (`signoff sim signoff/ustix.toml logic --corner typical`, model with the stand-in DCO table, 56 cases and no failure). The RTL is that of commit 346cc87 with comments changed, and the run at 346cc87 (55 cases) gave the same figures. BAND and FINE are those at LOCK, read over the host port. The words of `band_slow_*` and `band_fast_*` lie at 28% and 72% of FINE in bands spread over 600 to 800 MHz, just outside the band check's window, and at 6.0 and 8.0.

| Case | Corner | Word | LOCK after release | BAND | FINE |
|---|---|---|---|---|---|
| cold_6p0 | typical | 6.0000 | 19.40 µs | 31 | 401 |
| cold_6p01 | typical | 6.0100 | 20.88 µs | 31 | 415 |
| cold_7p4 | typical | 7.4000 | 18.90 µs | 42 | 402 |
| cold_7p9 | typical | 7.9000 | 18.25 µs | 45 | 402 |
| cold_8p0 | typical | 8.0000 | 19.42 µs | 46 | 317 |
| band_0 | typical | 6.1368 | 20.20 µs | 32 | 443 |
| band_1 | typical | 6.8485 | 19.04 µs | 38 | 436 |
| band_2 | typical | 7.7468 | 18.36 µs | 44 | 424 |
| band_slow_0 | slow | 6.1321 | 18.22 µs | 39 | 517 |
| band_slow_1 | slow | 6.3684 | 18.13 µs | 41 | 492 |
| band_slow_2 | slow | 6.6608 | 19.54 µs | 43 | 534 |
| band_slow_3 | slow | 6.9175 | 19.61 µs | 45 | 473 |
| band_slow_4 | slow | 7.4655 | 19.34 µs | 48 | 567 |
| band_slow_5 | slow | 7.7532 | 17.93 µs | 50 | 443 |
| band_slow_6 | slow | 6.0000 | 19.50 µs | 38 | 492 |
| band_slow_7 | slow | 8.0000 | 17.87 µs | 51 | 515 |
| band_fast_0 | fast | 6.1183 | 23.19 µs | 29 | 392 |
| band_fast_1 | fast | 6.5773 | 20.50 µs | 33 | 400 |
| band_fast_2 | fast | 6.5781 | 22.35 µs | 33 | 400 |
| band_fast_3 | fast | 7.0716 | 19.88 µs | 36 | 491 |
| band_fast_4 | fast | 7.2600 | 21.02 µs | 38 | 411 |
| band_fast_5 | fast | 7.8046 | 20.73 µs | 40 | 598 |
| band_fast_6 | fast | 6.0000 | 21.39 µs | 28 | 378 |
| band_fast_7 | fast | 8.0000 | 21.12 µs | 43 | 352 |

In `temp_bands` (slow corner, 7.3) the steps to the neighbours of band 50 were measured as 285 and 290 codes, and the die heated from -40 to 125 °C moved the band from 50 to 48 in two steps while locked, with no LOL and the integral's FINE between 153 and 555. In `temp_cool` (slow corner, 7.25) the steps about band 47 were 265 and 268 codes, and the die cooled from 125 to -40 °C moved the band from 47 to 49 with no LOL and the integral's FINE between 496 and 871. In `word_bands` (slow corner) a word of 7.8 after a cold start at 6.2 moved the band from 40 to 50 without a band search and relocked 6.3 µs after the write with FINE at 512. At the typical corner from loop closure, where the steps are the nominal 200 codes and the DCO gain the reset value of CAL_SPAN, `word_span` relocked 10.9 µs after 6.0 to 8.0 and 7.9 µs after 8.0 to 6.0, against 5.2 and 3.9 µs with the 4-bit band.
