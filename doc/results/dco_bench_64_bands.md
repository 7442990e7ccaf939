# DCO bench over 64 bands

These runs are of the DCO with the six-bit band bank (1 x 1 um MIM units, one switch for each pair of units on bits 2 to 5), the temperature-flat bias core at its mismatch sizes, a 400 uA base current, a 171 uA DAC with low-threshold cascodes, an 8/4 base mirror and the 0.67/0.2 VBN diode. All figures come from the schematic with estimated wire loads, at commit 8fd92a9, from `signoff sim signoff/ustix.toml dco --corner CORNER` with the extra settings given in the first table. The band tables that the model reads are the files `dco_bands_RUN.csv` beside this file, one per run, with the frequency at FINE 0, 512 and 1023 for every band (FINE 512 measured in bands 0 and 63 and in the lowest and highest band that reach 600 to 800 MHz, interpolated by its share of the band's range for the others).

## 1. Runs

The runs and their settings are given in the table below.

| Run | Corner | Settings | Band table |
|---|---|---|---|
| typical | typical | `--at temp=27` | `dco_bands_typical.csv` |
| slow | slow | | `dco_bands_slow.csv` |
| fast | fast | `--at temp=-40` | `dco_bands_fast.csv` |
| slow, 1.71 V, -40 C | slow | `--at temp=-40` (the configuration's slow-cold rows) | `dco_bands_slow_1v71_m40c.csv` |
| fast, 1.71 V, 125 C | fast | `--at temp=125 --at vdd=1.71` | `dco_bands_fast_1v71_125c.csv` |

## 2. Figures

The DCO bench's figures are given in the table below. The limits are those of the plan's `dco` row, and the rows of the configuration hold the band ends, the overlap and the FINE step (at most 200 kHz there).

| Figure | Typical | Slow | Fast | Slow, 1.71 V, -40 C | Fast, 1.71 V, 125 C | Limit |
|---|---|---|---|---|---|---|
| Lowest frequency (MHz) | 318.7 | 206.8 | 475.3 | 195.7 | 409.9 | at most 600 |
| Highest frequency (MHz) | 1104.3 | 846.8 | 1395.5 | 839.4 | 1146.8 | at least 800 |
| Span of the band set | 3.46 | 4.10 | 2.94 | 4.29 | 2.80 | at least 3.3 |
| Least band overlap (%) | 72.8 | 67.3 | 78.6 | 64.9 | 77.2 | at least 10 |
| Largest band step (%) | 3.25 | 4.02 | 2.56 | 4.29 | 2.47 | at most 4 |
| Least FINE range (%) | 11.05 | 11.49 | 11.17 | 11.39 | 10.14 |  |
| Least FINE range over the largest band step | 3.60 | 3.03 | 4.61 | 2.81 | 4.33 | at least 2.5 |
| Largest FINE step, bands reaching 600 to 800 MHz (kHz) | 140.6 | 134.2 | 151.1 | 129.1 | 132.2 | at most 180 |
| DAC codes that fail to lower VBP | 0 | 0 | 0 | 0 | 0 | 0 |
| Least DAC source voltage at FINE 512 (mV) | 325 | 350 | 317 | 247 | 410 | at least 200 |
| Drift of band 32, FINE 512 over -40 to 125 C, from 27 C (%) | 1.99 | 3.85 | 4.14 | 3.84 | 2.46 | at most 5 |
| Band 32, FINE 512 (MHz) | 524.8 | 355.2 | 751.6 | 337.6 | 635.0 |  |
| FINE gain near 700 MHz (kHz) | 90.0 | 80.5 | 91.8 | 88.7 | 85.1 |  |
| Phase spacing error near 800 MHz (ps) | -1.49 | -2.22 | -0.77 | -3.42 | -0.86 |  |
| Power near 800 MHz (mW) | 4.19 | 3.12 | 5.46 | 3.02 | 4.14 |  |
| Bias noise into the starve current at 1 MHz (/Hz) | 9.61e-15 | 1.05e-14 | 8.9e-15 | 1.45e-14 | 8.04e-15 |  |
| Bias noise into the starve current at 10 MHz (/Hz) | 2.26e-15 | 3.16e-15 | 1.8e-15 | 3.16e-15 | 2.18e-15 |  |
| FINE settling, worst step (ns) | 3.09 | 3.09 | 3.08 | 3.09 | 3.01 |  |
| ngspice analysis time (CPU s) | 462 | 434 | 658 | 776 | 469 | 300 |

Every band row of the configuration is met at the three corners and both crossings. The open figures are the span at the fast corner and at fast, 1.71 V, 125 C (note on the band span over the corners), the largest band step at the slow corner and at slow, 1.71 V, -40 C, and the bench's CPU time. The DC sweep of the DAC now falls into gmin stepping at every point where the low-threshold cascodes hold the sources in saturation (about 120 times at typical, several hundred at slow and cold), which costs 1.5 to 6 minutes of the times above, and the 128 band-end transients take about 2.3 CPU seconds each.

## 3. Band step and preset band

A preset band of 48 gives 712.0 MHz at FINE 512 at the typical corner and at most 1017.5 MHz at FINE 1023 at the fast corner, under the 1.33 GHz that keeps CKFB at 7.5 ns or slower at modulus 10. Band 52 gives 781.2 MHz and at most 1097.5 MHz. The band search's start at band 32 gives 524.8 MHz (typical) to 751.6 MHz (fast) at FINE 512.

## 4. Divider

The divider bench on this DCO (`signoff sim signoff/ustix.toml mmd --corner CORNER`, schematic, commit 8fd92a9) counted every modulus from 5 to 10 without error at the typical corner (326.3 to 1189.9 MHz at the DCO's lowest and highest setting), at typical, 1.71 V, 125 C (300.9 to 1069.9 MHz) and at the fast corner (489.6 to 1505.5 MHz). At fast, 1.71 V, 125 C (`--at temp=125 --at vdd=1.71`) it counted every modulus from 421.3 to 1233.9 MHz. At the slow corner (`--at temp=125`) it counted every modulus from 210.7 to 911.4 MHz with a clock-to-output delay of 0.260 T. The divider's clock-to-output delay was 0.258 T at typical, 0.256 T at fast and 0.262 T at fast, 1.71 V, 125 C.

## 5. DTC

The DTC bench's top case now runs at 1410 MHz, above the DCO's 1395.5 MHz top at the fast corner, with DIV at both clock-to-output extremes. At the fast corner (`signoff sim signoff/ustix.toml dtc --corner fast`, schematic, commit 8fd92a9) the coarse error at the top was 3.83 ps with DIV late and 1.22 ps with DIV early, against 0.42 and 0.10 ps at 800 MHz, so every code picked its own phase, and the fine range was 272.1 ps (at least 250 ps). At the typical corner (commit 8fd92a9) the fine range was 315.1 ps and the INL 1.14 LSB, and the top case, 306 MHz above the typical DCO's own top, gave coarse errors of 25.9 ps with DIV late and 8.8 ps with DIV early, against 0.99 and 0.52 ps at 800 MHz. The slow corner was not run. One deck serves every corner, so the slow corner's DTC meets a rate 560 MHz above its own DCO's top.

## 6. Bias, start-up and noise

The bias bench (`signoff sim signoff/ustix.toml bias --corner CORNER`, schematic, commit 8fd92a9) gave the output currents and start-up figures in the table below.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| IBIAS and IDAC | 40.64 uA | 29.03 uA | 52.64 uA |
| Start from a 10 ns supply ramp | 115.8 ns | 155.8 ns | 85.6 ns |
| Supply ramp to 90% of the current | 889.9 ns | 928.5 ns | 853.0 ns |
| Supply power | 191.3 uW | 130.0 uW | 260.6 uW |

Over 20 mismatch samples at the typical corner the current's sigma was 0.51 uA (1.1%, commit a2b9cd8 with the resistor at 1.5 x 166, 45.9 uA). The start-up testbench (`signoff sim benches/dco_start.toml dco_start --corner typical`) gave 1098.8 ns from the release to within 1% and ended 7.7% off the settled 522.8 MHz, which misses its 1000 ns row (note on the DCO start-up with the larger bias core). The other corners and the crossings were not run.

The noise bench at the typical corner (`signoff sim benches/model.toml noise --corner typical`, schematic, on commit 9d1a2ee, whose DCO is that of 8fd92a9, with the model's DCO deck set to six band bits in the working copy) found 600 MHz at band 40, FINE 441 and gave the figures in the table below.

| Figure | Value |
|---|---|
| L(1 MHz) at 600 MHz, ring and bias | -94.4 dBc/Hz |
| Ring's own devices at 1 MHz | -102.0 dBc/Hz |
| Bias and mirrors at 1 MHz | -95.2 dBc/Hz |
| Bias under the ring, least from 1 to 10 MHz | -6.8 dB |
| White level at 1 MHz (fit) | -103.6 dBc/Hz |
| Flicker corner (fit) | 5.5 MHz |
| Jitter budget, DCO term | 4.50 ps |
| Jitter budget, TDC quantization | 3.52 ps |
| Jitter budget, total | 5.84 ps |

The bias share misses its 6 dB margin by 12.8 dB and L(1 MHz) misses the plan's -95 dBc/Hz by 0.6 dB (note on the DCO bias noise).

## 7. Mismatch at slow, 1.71 V, -40 C

One mismatch sample of the DCO bench ran at slow, 1.71 V, -40 C (`signoff sim signoff/ustix.toml dco --corner slow --at temp=-40 --samples 2 -j 1`, sample 1, schematic, commit 8fd92a9). The run was stopped after that sample, so the second sample, the run without mismatch and both samples at fast, 1.71 V, 125 C were not run. The sample's figures against the same crossing without mismatch are given in the table below.

| Figure | Without mismatch | Sample 1 |
|---|---|---|
| Lowest frequency | 195.7 MHz | 186.5 MHz |
| Highest frequency | 839.4 MHz | 811.6 MHz |
| Least band overlap | 64.9% | 67.3% |
| Largest band step | 4.29% | 4.31% |
| Least FINE range over the largest band step | 2.81 | 3.02 |
| Largest FINE step, bands reaching 600 to 800 MHz | 129.1 kHz | 4218 kHz |
| DAC codes that fail to lower VBP | 0 | 162 |
| Least DAC source voltage at FINE 512 | 247 mV | 242 mV |
| Band 32, FINE 512 | 337.6 MHz | 324.0 MHz |
| Drift of band 32, FINE 512, from 27 C | 3.84% | 4.54% |
| ngspice analysis time | 776 CPU s | 1154 CPU s |

The band rows hold in this sample, with the top 11.6 MHz above 800 MHz. The FINE sweep is not monotonic under mismatch and its largest step is 33 times the row's limit, and the sample's fixed-code frequency lies 4.0% under the run without mismatch, more than the 3% that the plan allows at 3 sigma. The bias core and base mirror alone gave 1.1% of current sigma (section 6), so the DAC's 0.5/1 source units and the master, copy and VBN diode at L = 0.2 are the likely remaining sources. Neither was traced in the time of this work.
