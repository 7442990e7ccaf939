# Block benches at the crossings of the specified ranges

The sign-off corners pair the slow process with 125 C and the fast process with -40 C, so a drift with temperature can cancel the process spread there. Each block's shortest bench was run once outside CI at the two crossings of the specified ranges: slow, 1.71 V, -40 C and fast, 1.71 V, 125 C. Every figure below comes from the schematic with junction areas and estimated wire loads.

## 1. DCO and bias

The DCO testbench was run on the first cut's DCO and bias with the top level's phase wire load (`phase_load`) on every phase, as committed in 363252d. The slow-cold run was `signoff sim signoff/ustix.toml dco --corner slow --at temp=-40`, and its figures are given in the table below beside the typical and fast corners of the same design. The fast-hot run (`signoff sim signoff/ustix.toml dco --corner fast --at temp=125 --at vdd=1.71`) was stopped after 14 minutes in its DC sweep, before it gave a figure, so the DCO's figures at that crossing are still open.

| Figure | Typical | Fast, 1.89 V, -40 C | Slow, 1.71 V, -40 C | Limit |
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

The DCO's band rows at the crossings are not in the project's configuration yet, because the design misses them. A bias core that kept the frequency flat over temperature was built and withdrawn (note on the bias current slope over temperature).
