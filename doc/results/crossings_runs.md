# Runs at the crossings of the specified ranges

The crossings (slow process, 1.71 V, -40 °C and fast process, 1.71 V, 125 °C) were run with `signoff sim signoff/ustix.toml BENCH` and the `--at` option (`--corner slow --at temp=-40` and `--corner fast --at vdd=1.71 --at temp=125`). All figures come from the schematics with estimated wire loads. The design note on the crossings gives the findings.

## 1. SYNC one-shot

The SYNC bench (`signoff sim signoff/ustix.toml sync` with the options above) was run at the two crossings with the divider and the one-shot as at the three corners. Its figures are given in the table below beside those of the corners, all from the same deck. No commit is recorded for these runs. No cycle other than the restart departed from the modulus in any run.

| Process | VDD (V) | Temperature (°C) | Worst pause (reference periods) | Seen pause (reference periods) | Reference to DIV (ns) | Restarts |
|---|---|---|---|---|---|---|
| tt | 1.80 | 27 | 0.921 | 0.500 | 2.77 to 3.47 | 1 |
| ss | 1.71 | 125 | 0.954 | 0.500 | 2.80 to 3.50 | 1 |
| ff | 1.89 | -40 | 0.900 | 0.333 | 2.75 to 3.45 | 1 |
| ss | 1.71 | -40 | 0.953 | 0.667 | 2.79 to 3.49 | 1 |
| ff | 1.71 | 125 | 0.916 | 0.834 | 2.78 to 3.48 | 1 |

## 2. TDC, DTC, divider and output buffer rows

The rows of these benches at both crossings are given in the table below. The TDC ran without mismatch samples, so its offset is the nominal one. The DTC bench (its 700 MHz deck) ran on commit f052428 (`signoff sim signoff/ustix.toml dtc --corner slow --at temp=-40` and `--corner fast --at vdd=1.71 --at temp=125`). The figures of the divider bench at slow and cold come from its run with the probe for its step limit mended, after a first run was voided by a failed measure (note on the divider bench's probe length). No commit is recorded for the TDC, divider and output buffer runs.

| Row (limit) | Bench figure | Slow, 1.71 V, -40 °C | Fast, 1.71 V, 125 °C |
|---|---|---|---|
| `tdc_levels` (at least 15) | `tdc.levels` | 15 | 15 |
| `static_phase_error` (within 60 ps), nominal only | `tdc.offset_ps` | -9.99 | -5.11 |
| `mmd_moduli` (no wrong cycle) | `mmd.count_errors` | 0 | 0 |
| `dtc_fine_range` (at least 250 ps) | `dtc.fine_range_ps` | 374.3 | 302.3 |

## 3. Further figures of the same runs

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

## 4. DCO and bias, first cut

The DCO testbench was run on the first cut's DCO and bias with the top level's phase wire load (`phase_load`) on every phase, as committed in 363252d, at the slow and cold crossing (`signoff sim signoff/ustix.toml dco --corner slow --at temp=-40`). Its figures are given in the table below beside the typical and fast corners of the same design. The fast and hot run (`signoff sim signoff/ustix.toml dco --corner fast --at temp=125 --at vdd=1.71`) was stopped after 14 minutes in its DC sweep, before it gave a figure. Below 300 MHz the measures of bands 0 to 9 at FINE 0 found too few edges, so the slow and cold figures were read from the run's waveforms with the post script's own functions.

| Figure | Typical | Fast, 1.89 V, -40 °C | Slow, 1.71 V, -40 °C | Limit |
|---|---|---|---|---|
| Lowest frequency (`dco.f_lowest_mhz`) | 394.8 MHz | 434.7 MHz | below 300 MHz, not measured | at most 600 MHz |
| Highest frequency (`dco.f_highest_mhz`) | 860.6 MHz | 878.8 MHz | 507.7 MHz (band 15, FINE 1023) | at least 800 MHz |
| Least band overlap (`dco.overlap_min_pct`) | 66.3% | 76.3% | not measured | at least 10% |
| Largest FINE step (`dco.fine_step_max_khz`) | 139.8 kHz | 155.1 kHz | not measured | at most 200 kHz |
| Band 8, FINE 512 (`dco.f_fixed_mhz`) | 573.0 MHz | 611.9 MHz | 302.2 MHz | |
| Least DAC source voltage (`dco.dac_source_min_mv`) | 130 mV | 133 mV | 55 mV | at least 200 mV |
| Bias noise into the starve current at 1 MHz (`dco.bias_noise_1mhz`) | 3.27e-13 /Hz | 3.20e-13 /Hz | 4.98e-13 /Hz | |

The bias bench (`signoff sim signoff/ustix.toml bias --corner slow --at temp=-40`) delivered 23.0 uA on each output after both supply ramps, against 40.0 uA at the typical corner. At the fast and hot crossing (`signoff sim signoff/ustix.toml bias --corner fast --at temp=125 --at vdd=1.71`) it delivered 86.2 uA and drew 377 uW.

## 5. DCO with the bias filters

The DCO testbench was run again at both crossings once the filters were in the DCO (commit 844b603, `signoff sim signoff/ustix.toml dco --corner slow --at temp=-40` and `--corner fast --at temp=125 --at vdd=1.71`), with its first run lengthened so that it measures band 0 below 300 MHz. Its figures are given in the table below. At slow and cold no band reaches 600 MHz, so the post script stopped at its run near 800 MHz and the figures were read from the run's waveforms with the post script's own functions.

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
