# Spur under mismatch

## 1. Seen

The spur bench's five typical mismatch samples (`signoff sim signoff/ustix.toml spur --corner typical --samples 5 -j 2`, commit 5e74ddb, model fitted to the schematic) missed the specification's -32 dBc in three samples. The figures are given in the table below, with the nominal run of the same command for comparison.

| Run | Band set top | Largest phase spacing error | DTC INL | Channels reached | Worst reached channel | `worst_dbc` |
|---|---:|---:|---:|---:|---:|---:|
| Nominal | 861.3 MHz | 0.74 ps | 0.92 ps | 7 of 7 | -52.47 dBc at 2^-10 | -52.47 |
| Sample 1 | 690.2 MHz | 7.85 ps | 0.65 ps | 0 of 7 | | 0 |
| Sample 2 | 718.5 MHz | 7.93 ps | 1.07 ps | 2 of 7 | -43.18 dBc at 2^-10 | 0 |
| Sample 3 | 829.3 MHz | 7.66 ps | 2.04 ps | 7 of 7 | -38.85 dBc at 0.5 + 2^-10 | -38.85 |
| Sample 4 | 898.5 MHz | 7.56 ps | 1.59 ps | 7 of 7 | -44.19 dBc at 1 - 2^-10 | -44.19 |
| Sample 5 | 871.2 MHz | 20.44 ps | 1.15 ps | 7 of 7 | -29.34 dBc at 1 - 2^-10 | -29.34 |

A channel that no measured band reaches counts as 0 dBc, so samples 1 and 2 fail for the DCO's reach alone.

## 2. Cause

In samples 1 and 2 the band set tops out well below 800 MHz (note on the DCO top end under mismatch). Without mismatch the same corner reaches 861.3 MHz.

In sample 5 every channel is reached, and its DTC nonlinearity is like the nominal run's, but the DCO's phases are unevenly spaced: P1, P3, P5 and P7 lie 18.4 to 20.4 ps late of their ideal places, while P2, P4 and P6 lie within 2.2 ps. The spur follows the spacing error across the samples (0.74, 7.6 to 7.9 and 20.4 ps against -52.5, -38.8 to -44.2 and -29.3 dBc). The coarse stage retimes the divider edge on these phases and the LMS loop trims the fine gain only, so a spacing error repeats with the residue and is not cancelled. The stage that splits the odd phases from the even ones has not been isolated.

## 3. Fix

None in the model or the benches. The row `spur_mismatch` stays on the pending list until the DCO's reach and its phase spacing under mismatch are fixed. The DCO bench prints the spacing error at the corner only, and a run of it under these five samples with each phase's error printed would show which stage sets the split.
