# DCO bench with temperature-flat bias cores

These runs were made on two bias cores whose current is flat over temperature, each later withdrawn. The design note on the bias current slope over temperature gives the cores and the reasons. All figures come from the DCO testbench on the schematic with estimated wire loads.

## 1. Falling core at three corners and slow and cold

The third core of the note, with the DCO's base current at 300 uA and its DAC full scale at 96 uA, was run at commit 6eac69c (`signoff sim signoff/ustix.toml dco --corner CORNER`, with `--at temp=-40` for the slow and cold run). The frequency at band 8 and FINE 512 and the band set are given in the table below.

| Run | Band 8, FINE 512 | Band set |
|---|---|---|
| typical, 27 C | 730.6 MHz | 512.0 to 1061.8 MHz, all DCO rows met |
| slow, 1.71 V, 125 C | 521.5 MHz | 351.2 to 808.7 MHz, all DCO rows met |
| slow, 1.71 V, -40 C | about 491 MHz (FINE 0 and 1023 at 456.5 and 526.8 MHz) | band 12 ends at 650.1 MHz, run stopped there |
| fast, 1.89 V, -40 C | about 979 MHz (FINE 0 and 1023 at 912.9 and 1045.4 MHz) | band 1 starts at 741.9 MHz, so the low end misses 600 MHz |

## 2. Same core with a band set of about 3 to 1

The second attempt kept that core with the base current at 400 uA, the DAC full scale at 128 uA and band units of 2 x 2 um, with the DAC cascodes on VBN and the DCO's bias filters in place. It was run at both crossings (`signoff sim signoff/ustix.toml dco --corner slow --at temp=-40` and `--corner fast --at temp=125 --at vdd=1.71`). No commit is recorded for these runs. The figures are given in the table below.

| Figure | Slow, 1.71 V, -40 C | Fast, 1.71 V, 125 C | Limit |
|---|---|---|---|
| Lowest frequency | 229.8 MHz | 454.3 MHz | at most 600 MHz |
| Highest frequency | 869.9 MHz | 1219.4 MHz | at least 800 MHz |
| Least band overlap | -46.9% | -18.3% | at least 10% |
| Largest FINE step | 96.2 kHz | 82.4 kHz | at most 200 kHz |
| Least FINE range (`dco.tune_min_pct`) | 9.2% | 7.4% | |
| Band 8, FINE 512 | 395.6 MHz | 705.1 MHz | |
| Power at 800 MHz | 2.61 mW | 4.43 mW | |

A scratch deck of the same schematic first gave band 0 at FINE 0 and band 15 at FINE 1023 of 369.7 to 1172.9 MHz at typical, 531.4 to 1487.8 MHz at the fast corner and 459.5 to 1224.8 MHz at fast, 1.71 V, 125 C, and a top of 885.6 MHz at slow, 1.71 V, -40 C.
