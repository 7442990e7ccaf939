# Model and spur benches: run time and spur channels

The model and spur benches make their own short transistor pass over the blocks at the corner and then run the block models around the RTL in Icarus. Their CPU budgets are 8 minutes a corner for the model bench and 4 minutes a run for the spur bench. Every figure below comes from the model fitted to the schematic, and every run was made on this machine with the runs of other work beside it (load 5 to 7 on 8 cores). Each CPU time is the bench's own `cpu_s`, the CPU of every simulation that it started, and `pass_cpu_s` is the part taken by the transistor pass.

## 1. Changes

The changes are listed in the table below with the commit that made each one.

| Commit | Bench | Change |
|---|---|---|
| 8608fec | model | The divider run's operating point fell to dynamic gmin stepping. The divider alone, with P0 held high, converges at once, and its node voltages now hold it during the whole deck's operating point. |
| 8608fec | model | The jitter runs stop at 250 us in place of 300 us. Their noise is still drawn for 300 us, so the recorded span sees the same noise. |
| 3c02aa2 | model | Jitter without dither is run at the channel that is worst with dither only, in place of all eight channels. |
| 7d2ba03 | spur | Spur offsets come from the 20-bit fraction word that is written, and a record too short for an offset fails. A channel that no measured band reaches is counted as 0 dBc. The spur runs stop at 190 us in place of 240 us. |
| 0c735c8 | spur | Channel 0.6 + 2^-10 added, 0.6 held apart (section 4). |
| 5e74ddb | spur | A mismatch sample whose band set misses 730 MHz is read in its nearest band and reports its channels out of reach (section 5). |

Other settings were tried on scratch copies of the typical corner's decks and were not kept. They are listed in the table below.

| Run | Setting | Result |
|---|---|---|
| DTC bit weights | `reltol` 1e-3, 3e-4 or 2e-4 in place of 1e-4 | bit weights moved by up to 3.5, 0.74 and 0.48 ps, INL 4.58, 1.97 and 1.93 ps against 0.92 ps |
| DTC bit weights | 40 ps largest step in place of 20 ps | no fewer time points, no time saved |
| DTC bit weights | sparse solver in place of KLU | 1.7 times the CPU |
| Divider | `noopiter`, or `gminsteps=1` | still dynamic gmin stepping, about 10% saved |
| Divider | source stepping | failed, then a transient operating point |
| Divider | `uic` from the DCO's start | the ring lost its start and the divider gave one whole cycle |
| Loop band and divider | largest step of 50 points a cycle at 730 MHz in place of 1.2 GHz | loop band frequencies 0.13 to 0.21% lower, realised gain 0.970 against 0.964, clock-to-output 241.3 against 238.2 ps |
| DCO phase noise | KLU in the ISF and sensitivity runs | the same figures within 0.002 dB, about 2 s saved |

## 2. Model bench

The runs of the model bench are given in the table below.

| Run | Command | Commit | Corners |
|---|---|---|---|
| M1 | `signoff sim signoff/ustix.toml model --corner C -j 1`, one corner at a time | fbe5dd2 | typical, slow, fast |
| M2 | `signoff sim signoff/ustix.toml model --corner typical,slow,fast -j 1`, beside M3 | fbe5dd2 | all three |
| M3 | the same command, beside M2 | 46d740b (model bench as at 8608fec) | all three |
| M4 | the same command, beside the spur run S2 | 3c02aa2 (slow and fast from 0c735c8, which changes the spur channels only) | all three |

Every row figure of M1, M2 and M3 is the same to the last printed digit at each corner, and so are the pass's own figures (realised gain, clock-to-output, DTC and TDC steps). They round to the figures of the CI run of 21f6d4c. M4 differs from them in `jitter_nodither_ps` alone, as the table below shows.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| `bandwidth_mhz` | 5.30778 | 4.55145 | 4.43399 |
| `peaking_db` | 1.5671 | 1.70496 | 1.70156 |
| `lock_us` | 15.9452 | 18.1852 | 16.5352 |
| `monitor_error_pct` | 0.000639267 | 0.00264712 | 0.00261081 |
| `jitter_ps` | 8.10289 | | |
| `jitter_nodither_ps`, M1 to M3 | 9.8888 (at 0.45) | | |
| `jitter_nodither_ps`, M4 | 9.78791 (at 1 - 2^-10) | | |
| `drift_unlocks` | 19 | 9 | 18 |
| `assertion_failures` | 2 | 1 | 7 |

Without dither the eight channels of M1 lay within 9.70 to 9.89 ps. M4 reads the channel that is worst with dither (1 - 2^-10), which gave 9.79 ps in M1 as well, so the figure moved by the spread between channels and not by any change in the runs.

The CPU times in seconds are given in the table below, with the pass's share in parentheses.

| Run | Typical | Slow | Fast |
|---|---:|---:|---:|
| M1 | 459.3 (289.8) | 308.7 (275.2) | 343.4 (311.9) |
| M2 | 554.6 (370.7) | 313.3 (283.6) | 345.5 (311.7) |
| M3 | 485.1 (333.1) | 276.8 (247.5) | 326.2 (296.7) |
| M4 | 484.2 (375.8) | 306.7 (273.0) | 314.2 (283.1) |

The Icarus runs at the typical corner took 169.5 and 183.9 s in M1 and M2 and 108.4 s in M4. The pass's CPU moves by up to 30% with the machine's load, which is more than the cuts save: in M4 the typical pass took 375.8 s against 289.8 s in M1 for the same runs. Set against the run made beside it, the typical corner fell from 554.6 to 485.1 s (M2 and M3), and the slow and fast corners from 313.3 and 345.5 s to 276.8 and 326.2 s. The typical corner, which alone makes the noise pass and the jitter runs, still lies at its budget of 480 s on a machine loaded like this one (485.1 and 484.2 s in M3 and M4), and its DTC run (70 to 107 s) and the noise pass (about 60 s) are now its largest parts after the jitter runs.

## 3. Spur bench

The runs of the spur bench at the three corners are given in the table below.

| Run | Command | Commit |
|---|---|---|
| S1 | `signoff sim benches/model.toml spur --corner C --samples 0 -j 1`, one corner at a time | fbe5dd2 |
| S2 | `signoff sim signoff/ustix.toml spur --corner typical,slow,fast --samples 0 -j 1`, beside M4 | 0c735c8 |
| S3 | `signoff sim benches/model.toml spur --corner fast --samples 0 -j 1`, beside S4 | fbe5dd2 |
| S4 | `signoff sim signoff/ustix.toml spur --corner fast --samples 0 -j 1`, beside S3 | cd46086 |

The level of each channel is given in the table below. S1 printed the worst channel only, so its other levels were read again from S1's own records with the offsets of the written word, which reproduces S1's worst figure at each corner.

| Channel | S1 typical | S2 typical | S1 slow | S2 slow | S1 fast | S2 fast |
|---|---:|---:|---:|---:|---:|---:|
| 2^-10 | -52.465 | -52.465 | -47.571 | -47.571 | -52.630 | -52.630 |
| 1 - 2^-10 | -55.178 | -55.178 | -46.725 | -46.725 | -53.476 | -53.476 |
| 0.5 + 2^-10 | -54.590 | -54.590 | -50.454 | -50.454 | -56.954 | -56.954 |
| 0.3 | -66.314 | -66.314 | -62.364 | -62.364 | -68.432 | -68.432 |
| 0.15 | -60.328 | -60.328 | -54.610 | -54.610 | -60.742 | -60.742 |
| 0.6 (S1, two offsets read) | -73.928 | | -75.601 | | -71.055 | |
| 0.6 + 2^-10 (S2) | | -58.517 | | -58.828 | | -61.221 |
| 0.85 | -60.153 | -60.153 | -56.486 | -56.486 | -61.223 | -61.223 |
| `worst_dbc` | -52.465 | -52.465 | -46.725 | -46.725 | -52.630 | -52.630 |

The worst figure is the same at each corner, against the specification's -32 dBc. The CPU times in seconds are given in the table below, with the pass's share in parentheses. In S2 the Icarus runs took 37 to 41 s against 45 to 57 s in S1, and the pass took 18 to 46% more CPU than in S1 for the same runs, because of the load beside it.

| Run | Typical | Slow | Fast |
|---|---:|---:|---:|
| S1 | 158.3 (113.5) | 156.2 (110.9) | 218.6 (162.0) |
| S2 | 204.8 (165.8) | 201.1 (159.8) | 227.8 (190.6) |
| S3, as S1, beside S4 | | | 246.0 (196.9) |
| S4, as S2 at cd46086, beside S3 | | | 234.9 (189.8) |

S3 and S4 were started together at the fast corner, the corner that costs most, and gave -52.63 dBc each. In S4 the DTC run alone took about 119 s of wall time, half of the bench, so the spur bench stays near its budget of 240 s on a loaded machine until the DTC run itself is shortened.

## 4. Channel 0.6

The fraction 0.6 is written as 629146·2^-20, so its fifth harmonic lies 2·2^-20 of the reference from the carrier, at 190.7 Hz. S1 took its offsets from the nominal fraction, dropped that harmonic as one at the carrier, and read only 20 and 40 MHz. With the offsets of the written word the bench failed on it at commit 3c02aa2 (`offset 190.735 Hz lies outside the record's reach`), as it must: a flat-top read needs the offset at least 8 bins from the carrier, which takes a record of 42 ms. Channel 0.6 + 2^-10 puts the same harmonic at 488 kHz, where the designed closed loop passes the DTC's error 0.75 dB higher than at 190.7 Hz, and moves each other harmonic k by k times 97.7 kHz. A unit test holds every channel's offsets within reach of the 110 us record. From commit 319baa3 the bench runs 0.6 + 2^-10 as a channel of the row and keeps 0.6 itself as a listed miss: it is run and its level at the offsets that its record reaches is printed (-73.928 dBc at typical, `signoff sim signoff/ustix.toml spur --corner typical`, model), but it gives no worst level to the row, and it stands on the pending list until a record or a method reaches 190.7 Hz.

## 5. Mismatch samples

The samples are run by `signoff sim signoff/ustix.toml spur --corner typical --samples 5 -j 2`, which runs the nominal typical corner as well. At commit 0c735c8 samples 1 and 2 stopped in the pass with `no band covers 730.0 MHz`: their band sets top out at 684.8 and 718.7 MHz in the band sweep (band 15 at FINE 1023), against 861.3 MHz without mismatch. From commit 5e74ddb such a sample is read in its nearest band, so every sample prints its figures. The run of 5e74ddb gave the figures in the table below.

| Run | `target_covered` | `unreached_channels` | `reached_worst_dbc` | `worst_dbc` | CPU s (pass) |
|---|---:|---:|---:|---:|---:|
| Nominal | 1 | 0 | -52.465 | -52.465 | 183.7 (143.5) |
| Sample 1 | 0 | 7 | | 0 | 135.6 (135.6) |
| Sample 2 | 0 | 5 | -43.180 | 0 | 158.1 (146.8) |
| Sample 3 | 1 | 0 | -38.846 | -38.846 | 198.1 (152.4) |
| Sample 4 | 1 | 0 | -44.186 | -44.186 | 185.6 (148.3) |
| Sample 5 | 1 | 0 | -29.343 | -29.343 | 169.4 (133.0) |

Samples 1, 2 and 5 miss the specification's -32 dBc, so `spur_mismatch` is missed. Sample 5 reaches every channel, and its spur follows the DCO's phase spacing, whose error is 20.4 ps there against 0.74 ps without mismatch (note on the spur under mismatch).

## 6. Planted fault

The planted fault (the fine stage's MSB load at half size) was applied with `patch -p1` to a scratch copy of commit 5e74ddb, and the spur bench was run there by `signoff sim signoff/ustix.toml spur --corner typical,slow,fast --samples 0 -j 2`, as the sign-off's fault run reruns the row at every corner. The patch applies to the current DTC netlist without fuzz. From commit ff341d4 its hunk carries no context lines, because its context had been three comment lines, and it gives the same netlist as the patch of this run. The figures are given in the table below.

| Figure | Typical | Slow | Fast |
|---|---:|---:|---:|
| `dtc_msb_weight_ps` | 77.18 | 84.62 | 67.50 |
| `dtc_inl_ps` | 38.52 | 43.31 | 34.12 |
| `worst_dbc` | -22.79 (0.5 + 2^-10) | -22.21 (0.5 + 2^-10) | -23.77 (0.5 + 2^-10) |
| `assertion_failures` | 8 | 16 | 46 |
| CPU s (pass) | 171.0 (135.1) | 150.2 (114.1) | 195.1 (157.1) |

The fault fails the spur row at each corner, where the clean design meets it by 14.7 to 20.6 dB (S2). The model's assertions fail as well, because the LMS loop moves G away from the ideal that the fine table's mean step gives.
