# Crossings of the specified ranges

The sign-off corners pair the slow process with 125 °C and the fast process with -40 °C. The crossings (slow process, 1.71 V, -40 °C and fast process, 1.71 V, 125 °C) are run once by hand with `signoff sim` and the `--at` option (`--corner slow --at temp=-40` and `--corner fast --at vdd=1.71 --at temp=125`), and their figures are kept here. All figures come from the schematics with estimated wire loads.

## 1. SYNC one-shot

The SYNC bench (schematic, `signoff sim signoff/ustix.toml sync`) was run at the two crossings with the divider and the one-shot as in the three corners. The table below gives its figures beside those of the corners, all from the same deck.

| Process | VDD (V) | Temperature (°C) | Worst pause (reference periods) | Seen pause (reference periods) | Reference to DIV (ns) | Restarts |
|---|---|---|---|---|---|---|
| tt | 1.80 | 27 | 0.921 | 0.500 | 2.77 to 3.47 | 1 |
| ss | 1.71 | 125 | 0.954 | 0.500 | 2.80 to 3.50 | 1 |
| ff | 1.89 | -40 | 0.900 | 0.333 | 2.75 to 3.45 | 1 |
| ss | 1.71 | -40 | 0.953 | 0.667 | 2.79 to 3.49 | 1 |
| ff | 1.71 | 125 | 0.916 | 0.834 | 2.78 to 3.48 | 1 |

The worst pause stays below one reference period at both crossings, and the slow process sets it at either temperature. No cycle other than the restart departed from the modulus in any run.

## 2. TDC, DTC, divider and output buffer

### 2.1 Rows

The rows of these benches at both crossings are given in the table below. The TDC ran without mismatch samples, so its offset is the nominal one.

| Row (limit) | Bench figure | Slow, 1.71 V, -40 °C | Fast, 1.71 V, 125 °C |
|---|---|---|---|
| `tdc_levels` (at least 15) | `tdc.levels` | 15 | 15 |
| `static_phase_error` (within 60 ps), nominal only | `tdc.offset_ps` | -9.99 | -5.11 |
| `mmd_moduli` (no wrong cycle) | `mmd.count_errors` | 0 | 0 |
| `dtc_fine_range` (at least 250 ps) | `dtc.fine_range_ps` | 374.3 | 302.3 |

### 2.2 Further figures

Further figures of the same runs are given in the table below.

| Figure | Slow, 1.71 V, -40 °C | Fast, 1.71 V, 125 °C |
|---|---|---|
| TDC step (`tdc.step_ps`) | 40.53 ps | 33.96 ps |
| TDC retiming after FB (`tdc.retime_ns`) | 3.35 ns | 2.28 ns |
| TDC latest Q move after FB (`tdc.q_settle_ns`) | 3.82 ns | 3.32 ns |
| TDC power (`tdc.power_uw`) | 329 µW | 417 µW |
| DCO highest setting in the divider bench (`mmd.f_ck_high_mhz`) | 553.1 MHz | 1322.5 MHz |
| DCO lowest setting in the divider bench (`mmd.f_ck_low_mhz`) | 206.3 MHz | 743.7 MHz |
| Divider clock-to-output (`mmd.clk_to_div_ps`) | 432.6 ps | 249.0 ps |
| Divider clock-to-output over T (`mmd.clk_to_div_frac`) | 0.176 | 0.277 |
| Output buffer rise and fall, 20 to 80% (`outbuf.rise_ps`, `outbuf.fall_ps`) | 106.0 and 68.8 ps | 79.3 and 70.0 ps |
| Output buffer duty cycle (`outbuf.duty_pct`) | 48.98% | 50.45% |
| Output buffer skew (`outbuf.skew_ps`) | 12.7 ps | -5.7 ps |
| Output buffer power (`outbuf.power_mw`) | 0.956 mW | 1.003 mW |
| DTC coarse step, mean and largest error (`dtc.coarse_step_mean_ps`, `dtc.coarse_step_error_ps`) | 178.6 and 1.19 ps | 178.6 and 1.17 ps |
| DTC fine step and INL (`dtc.fine_step_ps`, `dtc.fine_inl_lsb`) | 1.468 ps, 0.75 LSB | 1.185 ps, 1.71 LSB |
| DTC delay at code 0 (`dtc.d0_ps`) | 1538 ps | 1222 ps |
| DTC FB rise (`dtc.fb_rise_ps`) | 46.8 ps | 37.1 ps |
| DTC power (`dtc.power_uw`) | 1040 µW | 1183 µW |

### 2.3 Findings

The TDC, the divider and the output buffer meet their rows and the architecture's budgets at both crossings. The divider counts every modulus and transition without error on the DCO's highest setting, which runs at 1322.5 MHz at the fast and hot crossing, the fastest clock that it sees. That case is kept as the row `mmd_moduli_fast_hot` in the project's configuration. Its clock-to-output there is 0.277 T, above the 0.18 to 0.26 T of the three corners but below the 0.35 T that the DTC's retiming allows.

At the slow and cold crossing the DCO's highest setting gives only 553.1 MHz, below the 600 MHz that the loop needs, which belongs to the DCO. The first run of the divider bench there was voided by a failed measure in the deck's probe for its step limit (note on the divider bench's probe length). The figures above come from the run with the probe mended.

The DTC bench (its 700 MHz deck) was run at both crossings on commit f052428 (`signoff sim signoff/ustix.toml dtc --corner slow --at temp=-40` and `--corner fast --at vdd=1.71 --at temp=125`). Its fine range is 374.3 ps at the slow and cold crossing and 302.3 ps at the fast and hot one, against the row's 250 ps, and its coarse step stays an eighth of the period within 1.2 ps at both. Its cases at 800 MHz and at the DCO's top are not in its schedule (note on the DTC bench run time).

## 3. DCO and bias

The DCO testbench was run on the first cut's DCO and bias with the top level's phase wire load (`phase_load`) on every phase, as committed in 363252d. The slow-cold run was `signoff sim signoff/ustix.toml dco --corner slow --at temp=-40`, and its figures are given in the table below beside the typical and fast corners of the same design. The fast-hot run (`signoff sim signoff/ustix.toml dco --corner fast --at temp=125 --at vdd=1.71`) was stopped after 14 minutes in its DC sweep, before it gave a figure, so the DCO's figures at that crossing are still open.

| Figure | Typical | Fast, 1.89 V, -40 °C | Slow, 1.71 V, -40 °C | Limit |
|---|---|---|---|---|
| Lowest frequency (`dco.f_lowest_mhz`) | 394.8 MHz | 434.7 MHz | below 300 MHz, not measured | at most 600 MHz |
| Highest frequency (`dco.f_highest_mhz`) | 860.6 MHz | 878.8 MHz | 507.7 MHz (band 15, FINE 1023) | at least 800 MHz |
| Least band overlap (`dco.overlap_min_pct`) | 66.3% | 76.3% | not measured | at least 10% |
| Largest FINE step (`dco.fine_step_max_khz`) | 139.8 kHz | 155.1 kHz | not measured | at most 200 kHz |
| Band 8, FINE 512 (`dco.f_fixed_mhz`) | 573.0 MHz | 611.9 MHz | 302.2 MHz | |
| Least DAC source voltage (`dco.dac_source_min_mv`) | 130 mV | 133 mV | 55 mV | at least 200 mV |
| Bias noise into the starve current at 1 MHz (`dco.bias_noise_1mhz`) | 3.27e-13 /Hz | 3.20e-13 /Hz | 4.98e-13 /Hz | |

At the slow-cold crossing the band set misses the output range by a wide margin, as the design review's case DR-18 found without the wire load. The testbench could not measure the lower bands there, because its runs are sized for rings above about 300 MHz and the measures of bands 0 to 9 at FINE 0 found too few edges, so the run ended without figures and the values above were read from its waveforms with the post script's own functions. The DAC sources have 55 mV across them at that crossing, which is DR-20's case.

The bias generator started from both supply ramps at the slow-cold crossing and delivered 23.0 uA on each output, against 40.0 uA at the typical corner (`signoff sim signoff/ustix.toml bias --corner slow --at temp=-40`). At the fast-hot crossing it delivered 86.2 uA and drew 377 uW (`signoff sim signoff/ustix.toml bias --corner fast --at temp=125 --at vdd=1.71`), so the starve current spans 3.7 to 1 between the two crossings.

The DCO's band rows at both crossings are rows of the project's configuration (`dco_*_slow_cold` and `dco_*_fast_hot`), and they stand on the pending list because the design misses them. A bias core that kept the frequency flat over temperature was built and withdrawn (note on the bias current slope over temperature).

### 3.1 With the bias filters

The DCO testbench was run again at both crossings once the filters were in the DCO (commit 844b603), with the testbench's first run lengthened so that it measures band 0 below 300 MHz (`signoff sim signoff/ustix.toml dco --corner slow --at temp=-40` and `--corner fast --at temp=125 --at vdd=1.71`, schematic). Its figures are given in the table below. At slow and cold no band reaches 600 MHz, so the post script stopped at its run near 800 MHz and the figures were read from the run's waveforms with the post script's own functions.

| Figure | Slow, 1.71 V, -40 °C | Fast, 1.71 V, 125 °C | Limit |
|---|---|---|---|
| Lowest frequency | 199.5 MHz | 717.4 MHz | at most 600 MHz |
| Highest frequency | 510.0 MHz | 1228.7 MHz | at least 800 MHz |
| Least band overlap | 56.7% | 48.0% | at least 10% |
| Largest FINE step | none in 600 to 800 MHz | 91.1 kHz | at most 200 kHz |
| Band 8, FINE 512 | 306.1 MHz | 939.3 MHz | |
| Least DAC source voltage | 54.8 mV | 212.7 mV | |
| Bias noise at 1 and 10 MHz | 4.72e-14 and 1.11e-14 /Hz | 7.93e-15 and 1.91e-15 /Hz | |
| ngspice analysis time | 1,030 s | 1,096 s | |

The band set misses the low end at fast and hot and the high end at slow and cold, as before the filters. Band 8 at FINE 512 moves from 306.1 to 939.3 MHz between the crossings, a ratio of 3.1.
