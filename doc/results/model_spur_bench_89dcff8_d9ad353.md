# Model and spur benches before and after their own pass

All transistor runs are of the schematics with estimated wire loads. The design note on the model and spur bench run time gives the cause and the changes.

## 1. Old pass at commit 89dcff8

Each transistor run of the old pass (the loop bench's trimmed pass) was timed alone at the typical corner on commit 89dcff8 (`set num_threads=1`, eight to sixteen other simulations on the eight cores). The CPU seconds are given in the table below.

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

## 2. New pass, single runs

Over the old TDC span, the 250 ps largest step took the sweep from 289 to 206 CPU seconds. Eleven of the fourteen thresholds stayed within 0.7 ps, and three moved by about one 15 ps grid step (-118.3 to -104.9, -29.6 to -14.2 and 136.3 to 121.9 ps). The fitted step went from 33.32 to 32.87 ps.

The DTC bit-weight runs are given in the table below (typical corner, 730 MHz).

| Deck | Time points | CPU (s) | Three lowest bits (ps) | INL of the fine table (ps) | Superposition error (ps) |
|---|---:|---:|---|---:|---:|
| Old, PULSE phase sources | 28,470 | 609 | 1.28, 2.39, 4.63 | 0.58 | |
| New, phases on a 10 fs grid, 20 ps largest step | 10,822 | 300 | 0.99, 2.15, 4.78 | 0.92 | |
| New with a 5 ps largest step (scratch) | 19,526 | 334 | 1.16, 2.31, 4.77 | 0.81 | 3.59 |

Every bit weight of the old and new decks lies within 0.3 ps of the 5 ps run.

## 3. Benches at commit d9ad353

The runs below were made on commit d9ad353 (one bench at a time with `-j 1` and `--samples 0`, the machine carrying eleven to sixteen simulations on its eight cores). The typical model run and the slow spur run were made through a working copy of the sign-off configuration that held the two benches, and the others through `benches/model.toml`, with the same command. The spur sample was run by calling the bench's command in a folder of its own, with the header that sign-off writes for mismatch sample 1 of the typical corner. The figures are model figures from the model fitted to these transistor runs.

| Run | Figures | Pass CPU | Total CPU |
|---|---|---:|---:|
| `signoff sim signoff/ustix.toml model --corner typical -j 1` | bandwidth 4.98 MHz, peaking 1.64 dB, lock 15.9 us, monitor 0.0039%, jitter 29.1 ps (30.6 ps without dither), drift 19 lock losses, 125 assertion failures | 1,218 s | 1,682 s |
| `signoff sim benches/model.toml model --corner slow -j 1` | bandwidth 4.10 MHz, peaking 1.81 dB, lock 18.2 us, monitor 0.00073%, drift 9 lock losses, no assertion failure | 644 s | 690 s |
| `signoff sim benches/model.toml model --corner fast -j 1` | bandwidth 4.32 MHz, peaking 1.76 dB, lock 16.8 us, monitor 0.0041%, drift 6 lock losses, 1 assertion failure (LOCK's own check in the start at FCW 6.01) | 727 s | 773 s |
| `signoff sim signoff/ustix.toml spur --corner typical --samples 0 -j 1` | -52.82 dBc at fraction 2^-10 | 506 s | 628 s |
| `signoff sim signoff/ustix.toml spur --corner slow --samples 0 -j 1` | -47.93 dBc at fraction 1 - 2^-10 | 418 s | 532 s |
| `signoff sim benches/model.toml spur --corner fast --samples 0 -j 1` | -54.81 dBc at fraction 0.5 + 2^-10 | 579 s | 696 s |
| Spur, typical, mismatch sample 1 | failed: 799.902 MHz lies outside band 15's FINE range | not printed | not printed |

Under mismatch sample 1 the band set of the typical corner tops out at 764.77 MHz (band 15 at FINE 1023, against 619.20 MHz for band 11).

In the typical model run the pass took 1,218 CPU seconds, of which the noise pass took about 240, and the Icarus runs 463. By wall time the band sweeps took 3.9 minutes, the loop's band 3.7, the divider run 2.9, the DTC run 5.9, the TDC sweep 2.5, the three temperatures 1.1 and the noise pass 4.9.
