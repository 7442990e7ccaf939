# Model bench with the six-bit band bank

## 1. Runs

The model bench was run on the branch that joins the six-bit DCO (bank of 1 x 1 um MIM units, temperature-flat bias core) and the logic's six-bit band search, neighbour steps and band steps while locked. Every figure below is from `signoff sim signoff/ustix.toml model --corner typical` at commit 1c48c33, the model fitted to the schematic. The slow and fast corners are given in section 4 where they were run.

## 2. Pass over the 64 bands

The pass read FINE 0 in 13 bands from 16 to 63 and FINE 1023 in those that can reach 600 to 800 MHz and the one below them, and took the other bands from the bank law fitted with one weight a bit. Its reads and the law's miss are given in the table below.

| Band | FINE 0 read | Law's miss |
|---|---|---|
| 16 | 384.35 MHz | +0.02% |
| 20 | 405.42 MHz | -0.01% |
| 25 | 434.98 MHz | +0.00% |
| 27 | 448.21 MHz | -0.01% |
| 32 | 485.29 MHz | +0.09% |
| 37 | 528.49 MHz | +0.01% |
| 39 | 548.23 MHz | -0.03% |
| 44 | 604.96 MHz | -0.09% |
| 49 | 673.27 MHz | -0.04% |
| 51 | 705.56 MHz | -0.07% |
| 56 | 801.46 MHz | -0.04% |
| 61 | 924.37 MHz | +0.03% |
| 63 | 984.63 MHz | +0.17% |

The law puts band 0 at 318.3 MHz at FINE 0, a span of 3.10 to 1 to band 63, and its largest band step is 3.36%. In the loop's band (50), which the law was not fitted to, the long holds read 690.82, 736.86 and 771.76 MHz at FINE 0, 512 and 1023, and the law missed them by 0.22% (`bank_law_miss_pct`). Eighteen bands reach 600 to 800 MHz.

## 3. Figures at the typical corner

The bench's figures are given in the table below. It took 392 CPU seconds, 291 of them in the transistor pass, against a budget of 8 CPU minutes.

| Figure | Value | Row |
|---|---|---|
| `bandwidth_mhz` | 4.81 | met (3.5 to 6.5) |
| `peaking_db` | 1.74 | met (at most 3) |
| `jitter_ps` | 6.58 (channel 0.7) | met (at most 14, stretch 11) |
| `jitter_nodither_ps` | 9.16 | |
| `lock_us` | 21.58 | met (at most 25) |
| `monitor_error_pct` | 0.0027 | met (at most 0.1) |
| `drift_unlocks` | 0 | met (0) |
| `drift_fine_min`, `drift_fine_max`, `drift_bands` | 338, 504, 1 | |
| `assertion_failures` | 0 | met (0) |
| `k_measured_khz`, `k_fit_khz` | 78.77, 89.93 | |
| `loop_gain_fit` | 0.878 | |
| `realised_gain`, `same_cycle_khz`, `next_cycle_khz` | 0.827, 74.39, 4.39 | |
| `clock_to_output_ps`, `divider_count_errors` | 233.5, 0 | |
| `dco_spacing_ps` | 0.99 | |
| `dtc_step_ps`, `dtc_inl_ps`, `dtc_msb_weight_ps` | 1.220, 0.925, 156.89 | |
| `tdc_step_ps` | 33.09 | |
| `dco_l1mhz_dbc` | -91.40 at 729.9 MHz (ring -100.25, bias and mirrors -92.01) | |

The DCO at band 50 and FINE 512 ran at 0.987 and 0.984 of its 27 C frequency at -40 and 125 C, so the temperature-drift run held lock in one band, with FINE between 338 and 504, and no band step while locked was needed at this corner.

## 4. Slow and fast corners

The bench was run at the slow and fast corners with `signoff sim signoff/ustix.toml model --corner slow,fast -j 2` at commit 61b7793, whose band sweeps hold three periods at a 200 MHz floor. The jitter rows are judged at the typical corner only, so they print no value here. The figures are given in the table below.

| Figure | Slow | Fast |
|---|---|---|
| `loop_band`, `reach_bands` | 61, 10 | 30, 30 |
| `bank_law_miss_pct` | 0.32 | 0.06 |
| DCO ratio at -40 and 125 C (band and FINE 512) | 0.971, 1.005 | 0.999, 0.969 |
| `bandwidth_mhz`, `peaking_db` | 4.13, 1.88 | 3.95, 1.93 |
| `lock_us` | 26.76 (row missed) | 21.53 |
| `monitor_error_pct` | 0.0007 | 0.0040 |
| `drift_unlocks` | 2 (row missed) | 0 |
| `drift_fine_min`, `drift_fine_max`, `drift_bands` | 80, 973, 7 | 540, 846, 1 |
| `assertion_failures` | 0 | 1 (row missed) |
| `tdc_step_ps`, `dtc_step_ps` | 42.37, 1.326 | 27.00, 1.060 |
| `cpu_s` | 263 | 324 |

At the slow corner the law puts band 0 at 203.8 MHz and band 63 at 748.1 and 835.5 MHz at FINE 0 and 1023, so 730 MHz falls in band 61. In the drift run the loop locked at -40 C in band 61 with FINE 363 after measuring its neighbours at FINE 41 (band 62) and 806 (band 60). Near 21 C FINE fell below 15% (152), the logic stepped to band 60 and moved FINE to 354, LOCK dropped 0.14 us later, and the band search ran again. The DCO's FINE curve bows (46.9 MHz from FINE 0 to 512 and 36.9 MHz from 512 to 1023 in band 61), so the step to the band below is about a third larger in codes than the step to the band above. The fast corner's one failed assertion is the LMS check in the drift run (G moved from 618 to 604, away from 673.7).

## 5. Loop bench at the typical corner

The loop bench was run with `signoff sim signoff/ustix.toml loop --corner typical` at commit c35a45e. It locked on transistors, and its figures are given in the table below.

| Figure | Value | Row |
|---|---|---|
| `locked` | 1 | `lock_typical` and `lock_corners` met |
| `step_error_pct` | 1.51 | `model_agreement` met (at most 20) |
| `loop_gain_transistor`, `loop_gain_model` | 0.875, 0.886 | |
| `bandwidth_transistor_mhz`, `bandwidth_model_mhz` | 3.93, 3.99 | |
| `same_cycle_share_transistor`, `same_cycle_share_model` | 1.18, 0.74 | |
| `residue_rms_steps`, `residue_peak_steps` | 0.199, 0.459 | |
| `fine_gain_error_pct` | -2.73 | |
| `divider_errors`, `first_correction_right`, `codes_move` | 0, 1, 1 | |
| `frequency_error_ppm` | 511 | |
| `tdc_step_ps`, `tdc_step_fitted_ps` | 32.90, 30.89 | |
| `preset_band`, `preset_fine` | 50, 424 | |
| `k_static_khz`, `k_local_khz`, `k_table_khz` | 79.2, 82.1, 89.5 | |
| `power_730_mw` | 7.29 | `power_analog` stays pending (needs 800 MHz and the extracted DTC) |
| `cpu_s` (pass, transistor run in lock) | 1287 (703, 584) | budget 25 minutes |

The pass's DCO runs took 48 CPU seconds together (coarse sweep 14.4, bands about the channel 9.7 and 9.2, the loop's band 14.7).

## 6. Three corners on the later DCO and logic

The bench was run again at the three corners with `signoff sim signoff/ustix.toml model --corner typical,slow,fast -j 3` at commit 0d9d854, which joins the DCO at commit dba6a51 (DAC full scale 197 uA, low-Vt DAC cascodes) and the logic at commit a0a4aa0 (band steps with a bounded slope, exits from a railed FINE during pull-in). The model's two-point bands take the FINE bow of the loop's band, and the FINE 1023 sweep is sized from the FINE 0 reads. The figures are given in the table below.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Band 0 and 63 at FINE 0 (law) | 319.1, 988.6 MHz | 204.8, 750.9 MHz | 481.3, 1253.0 MHz |
| Band 63 at FINE 1023 | 1134.3 MHz | 863.7 MHz | 1431.6 MHz |
| `loop_band`, `reach_bands` | 49, 19 | 60, 11 | 30, 32 |
| `bank_law_miss_pct` | 0.22 | 0.39 | 0.08 |
| DCO ratio at -40 and 125 C | 0.970, 0.985 | 0.932, 1.018 | 0.998, 0.964 |
| `bandwidth_mhz`, `peaking_db` | 5.07, 1.72 | 4.01, 1.91 | 4.06, 1.94 |
| `jitter_ps` (channel), `jitter_nodither_ps` | 5.00 (0.9), 8.40 | typical only | typical only |
| `dco_l1mhz_dbc` at 730.1 MHz | -96.79 (ring -100.26, bias and mirrors -99.39) | | |
| `lock_us` | 20.27 | 22.56 | 20.96 |
| `monitor_error_pct` | 0.0040 | 0.0007 | 0.0027 |
| `drift_unlocks` | 0 | 0 | 0 |
| `drift_fine_min`, `drift_fine_max`, `drift_bands` | 349, 555, 1 | 146, 877, 2 | 400, 705, 1 |
| `assertion_failures` | 1 | 9 | 2 |
| `k_measured_khz`, `k_fit_khz`, `loop_gain_fit` | 131.7, 115.3, 1.20 | 104.8, 100.0, 0.88 | 128.5, 93.8, 1.18 |
| `cpu_s` (pass) | 473 (366) | 319 (284) | 401 (367) |

Every row of the model bench was met at the three corners except `model_assertions`. The temperature-drift run held lock at each corner, and at the slow corner it stepped one band while locked. Every failed assertion came from the drift run and is the LMS check: G moved further from its ideal while more than 8% away from it (typical 525 to 513 against 585.2, slow 601 to 635 against 538.5, fast 616 to 599 and 736 to 752 against 673.7). The drift channel is 7 + 2^-10, whose residue moves slowly, and the cause was not traced further.

The sweeps' CPU times at the three corners were 40, 40 and 50 s for FINE 0 and 14, 12 and 15 s for FINE 1023.

## 7. Loop bench on the later DCO and logic

The loop bench was run again at the typical corner with `signoff sim signoff/ustix.toml loop --corner typical` at commit 0d9d854. It locked on transistors, and its figures are given in the table below.

| Figure | Value | Row |
|---|---|---|
| `locked`, `model_locked` | 1, 1 | `lock_typical` and `lock_corners` met |
| `step_error_pct` | 11.97 | `model_agreement` met (at most 20) |
| `loop_gain_transistor`, `loop_gain_model` | 0.887, 0.978 | |
| `bandwidth_transistor_mhz`, `bandwidth_model_mhz` | 3.99, 4.47 | |
| `same_cycle_share_transistor`, `same_cycle_share_model` | 0.680, 0.726 | |
| `residue_rms_steps`, `residue_peak_steps` | 0.162, 0.305 | |
| `fine_gain_error_pct` | -2.16 | |
| `divider_errors`, `first_correction_right`, `codes_move` | 0, 1, 1 | |
| `frequency_error_ppm` | 397 | |
| `tdc_step_ps`, `tdc_step_fitted_ps` | 32.90, 32.78 | |
| `preset_band`, `preset_fine` | 49, 456 | |
| `k_static_khz`, `k_local_khz`, `k_table_khz`, `realised_gain` | 96.8, 87.4, 115.3, 0.711 | |
| `power_730_mw` | 7.51 | `power_analog` stays pending |
| `cpu_s` (pass, transistor run in lock) | 1340 (772, 567) | budget 25 minutes |

The pass's DCO runs took 59 CPU seconds together (coarse sweep 25.9, bands about the channel 9.7 and 9.5, the loop's band 14.3). The coarse sweep's segments are sized for the 180 MHz floor, which doubled its time against the run of section 5.

## 8. Spur bench with mismatch

The spur bench was run at the typical corner, nominal and with its five mismatch samples, with `signoff sim signoff/ustix.toml spur --corner typical -j 2` at commit 49a834d. Every channel was reached in every sample, and the figures are given in the table below.

| Figure | Nominal | Mismatch samples (least to most) |
|---|---|---|
| `band_set_low_mhz`, `band_set_high_mhz` | 319.1, 1134.3 | 306.7 to 336.1, 1119.6 to 1177.2 |
| `unreached_channels` | 0 | 0 in every sample |
| `bank_law_miss_pct` | 0.22 | 0.22 to 0.31 |
| `dco_spacing_ps` | 0.95 | 1.57 to 3.81 |
| `dtc_inl_ps` | 0.92 | 0.65 to 2.04 |
| `worst_dbc` | -51.95 (channel 1 - 2^-10) | -52.36 to -42.34 (sample 3) |
| `missed1_reached_dbc` (channel 0.6) | -76.85 | -76.54 to -61.52 |
| `cpu_s` | 200 | 192 to 210 |

The rows `spur` (-51.95 dBc), `spur_mismatch` (-42.34 dBc) and `spur_stretch` were met. Each run took at most 210 CPU seconds against a budget of 4 minutes a run.

## 9. Three corners on the DCO and logic of commit 41b252a

The bench was run once more at the three corners at commit 41b252a, which joins the DCO at commit 9d1a2ee (DAC full scale 171 uA) and the logic at commit 913371f. The figures are given in the table below.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Band 0 at FINE 0, band 63 at FINE 1023 (law) | 321.1, 1118.6 MHz | 208.1, 853.6 MHz | 480.7, 1410.2 MHz |
| `loop_band`, `reach_bands` | 49, 19 | 60, 11 | 31, 31 |
| DCO ratio at -40 and 125 C | 0.992, 0.973 | 0.975, 0.993 | 1.003, 0.959 |
| `bandwidth_mhz`, `peaking_db` | 4.34, 1.85 | 3.98, 1.91 | 4.75, 1.74 |
| `jitter_ps` (channel), `jitter_nodither_ps` | 6.33 (1 - 2^-10), 9.19 | typical only | typical only |
| `dco_l1mhz_dbc` at 729.4 MHz | -92.19 (ring -100.26, bias and mirrors -92.93) | | |
| `lock_us` | 21.12 | 23.80 | 22.87 |
| `drift_unlocks` | 0 | 0 | 2 (row missed) |
| `drift_fine_min`, `drift_fine_max`, `drift_bands` | 378, 610, 1 | 449, 698, 1 | 190, 875, 8 |
| `assertion_failures` | 0 | 0 | 0 |
| `realised_gain`, `loop_gain_fit` | 1.00, 0.96 | 0.95, 0.95 | 0.76, 0.73 |
| `cpu_s` | 446 | 279 | 340 |

Every row was met at the three corners except `temperature_drift` at the fast corner. There the loop locked at -40 C in band 27 at 700.001 MHz after reading its neighbours at FINE 350 (band 28) and 633 (band 26) from FINE 480, so the steps were about 130 codes up and 155 down. Heating lowers the DCO by 4.1% at fixed codes, and at 101 C FINE reached 873, the logic stepped to band 28 and moved FINE by 131 codes, and LOCK dropped 0.2 us later. The FINE curve bows (the upper half of the range moves the frequency by 0.69 to 0.73 of what the lower half does in the loop's band at the three corners), so a band step taken at 85% of FINE needs about a third more codes than the one measured near mid-range, by a quadratic through the three reads.

## 10. Loop bench on the DCO and logic of commit 41b252a

The loop bench was run at the typical corner at commit 41b252a. It locked on transistors but missed the model agreement, and its figures are given in the table below.

| Figure | Value | Row |
|---|---|---|
| `locked`, `model_locked` | 1, 1 | `lock_typical` and `lock_corners` met |
| `step_error_pct` | 28.04 | `model_agreement` missed (at most 20) |
| `loop_gain_transistor`, `loop_gain_model` | 0.986, 1.196 | |
| `bandwidth_transistor_mhz`, `bandwidth_model_mhz` | 4.52, 5.79 | |
| `same_cycle_share_transistor`, `same_cycle_share_model` | 1.42, 0.79 | |
| `residue_rms_steps`, `residue_peak_steps` | 0.184, 0.313 | |
| `fine_gain_error_pct` | -2.44 | |
| `divider_errors`, `first_correction_right`, `codes_move` | 0, 1, 1 | |
| `frequency_error_ppm` | 256 | |
| `tdc_step_ps`, `tdc_step_fitted_ps` | 32.90, 34.82 | |
| `preset_band`, `preset_fine` | 49, 519 | |
| `k_static_khz`, `k_local_khz`, `k_table_khz`, `realised_gain` | 82.4, 65.9, 69.4, 0.942 | |
| `power_730_mw` | 7.47 | `power_analog` stays pending |
| `cpu_s` (pass, transistor run in lock) | 1501 (895, 605) | budget 25 minutes |

The model's loop gain is 21% above the transistors' with this DCO, against 10% at commit 0d9d854 and 1% at commit c35a45e. Its cause was not traced in this work.
