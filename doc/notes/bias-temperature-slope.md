# Bias current slope over temperature

## 1. Seen

The first cut's constant-gm core with an xhigh_po resistor delivered 25.3, 41.9 and 85.7 uA at -40, 27 and 125 C (typical, `.op` of the core and one output mirror into a diode load). With the DCO at band 13 and FINE 512 that gave 550, 827 and 1191 MHz. With ideal 40 uA sources in place of the bias block the same DCO ran at 770, 803 and 835 MHz, and 30 uA gave 658 MHz at 27 C, so the ring's frequency goes as the current to the power 0.69 and, at a fixed current, rises by about 8% from -40 to 125 C. To hold the frequency flat the bias current must fall by about 11% over that range. All runs were scratch decks of the schematic.

## 2. Cause

The core's current goes as 1/(beta R^2), and beta falls with temperature faster than any kit resistor's value rises.

## 3. Attempts

The attempts are listed in the table below, each run on the core with one output mirror at typical and at -40, 27 and 125 C.

| Core | Current at -40, 27, 125 C | Result |
|---|---|---|
| Constant-gm, n diffusion resistor (+0.14%/K), 11.6 kohm | 36.2, 42.0, 47.6 uA | rises 32%, so the DCO at band 13 and FINE 512 moved from 669 to 863 MHz |
| Threshold-referenced core (M1 sensing the resistor's top, standard and low-Vt devices) | stuck below its operating point | the follower's drain sits on the mirror gate near 0.75 V while its source needs 0.5 to 0.7 V, so it runs in triode at 1.8 V |
| Constant-gm, generic poly resistor (+0.09%/K) in series with an nfet in triode (gate on VDD) | 42.0, 41.0, 37.4 uA | falls 11% |

## 4. Result

The third core was built with the DCO's base current raised to 300 uA and its DAC full scale to 96 uA, so that the slow corner still reached 800 MHz, and the DCO testbench was run at three corners (`signoff sim signoff/ustix.toml dco --corner CORNER`, schematic, commit 6eac69c). The frequency at band 8 and FINE 512 is given in the table below.

| Run | Band 8, FINE 512 | Band set |
|---|---|---|
| typical, 27 C | 730.6 MHz | 512.0 to 1061.8 MHz, all DCO rows met |
| slow, 1.71 V, 125 C | 521.5 MHz | 351.2 to 808.7 MHz, all DCO rows met |
| slow, 1.71 V, -40 C | about 491 MHz (FINE 0 and 1023 at 456.5 and 526.8 MHz) | band 12 ends at 650.1 MHz, run stopped there |
| fast, 1.89 V, -40 C | about 979 MHz (FINE 0 and 1023 at 912.9 and 1045.4 MHz) | band 1 starts at 741.9 MHz, so the low end misses 600 MHz |

At the slow process the drift from -40 to 125 C at fixed codes was about 6%, against the first cut's 2.2 times, but the core current now falls about 10% at the slow process and rises about 10% at the fast one, where the constant-gm core did the opposite. The band set spans about 2.1 to 1 at each corner while the process alone now spreads the ring by about 2.2 to 1, so no choice of base current covers 600 to 800 MHz at the slow and fast corners together. The change was withdrawn and the first cut's core stays. A core that tracks the process like the constant-gm core but not the temperature, or a band set of about 3 to 1, is needed before the drift rule can be met.

## 5. Second attempt: a band set of about 3 to 1

The third core's current is flat over temperature but spreads the ring by about 2.2 to 1 with the process, so the second attempt kept that core and widened the band set instead. The base current went to 400 uA and the DAC full scale to 128 uA (ratio 0.32, as before), so that band 15 at FINE 1023 still reaches 800 MHz at slow, 1.71 V, -40 C, and the band bank's MIM units went from 1.25 x 1.25 to 2 x 2 um, which put band 0 at FINE 0 below 600 MHz at the fast process. The DAC cascodes stayed on VBN, and the filters of the note on the DCO's bias noise were in place. A scratch deck of the schematic gave band 0 at FINE 0 and band 15 at FINE 1023 at each corner first (369.7 to 1172.9 MHz at typical, 531.4 to 1487.8 MHz at the fast corner, 459.5 to 1224.8 MHz at fast, 1.71 V, 125 C, and a top of 885.6 MHz at slow, 1.71 V, -40 C). The DCO testbench was then run at both crossings (`signoff sim signoff/ustix.toml dco --corner slow --at temp=-40` and `--corner fast --at temp=125 --at vdd=1.71`, schematic), with the results given in the table below.

| Figure | Slow, 1.71 V, -40 C | Fast, 1.71 V, 125 C | Limit |
|---|---|---|---|
| Lowest frequency | 229.8 MHz | 454.3 MHz | at most 600 MHz |
| Highest frequency | 869.9 MHz | 1219.4 MHz | at least 800 MHz |
| Least band overlap | -46.9% | -18.3% | at least 10% |
| Largest FINE step | 96.2 kHz | 82.4 kHz | at most 200 kHz |
| Least FINE range (`dco.tune_min_pct`) | 9.2% | 7.4% | |
| Band 8, FINE 512 | 395.6 MHz | 705.1 MHz | |
| Power at 800 MHz | 2.61 mW | 4.43 mW | |

For the first time both crossings reach 600 and 800 MHz, but the bands leave gaps. At slow and cold, band 12 ends at 599 MHz and band 13 starts at 608 MHz, and the gaps widen towards band 15. The bank's capacitance is linear in the band code, so the step from one band to the next grew from 5.2% at the bottom to 13.5% between bands 13 and 14 at slow and cold, while the least FINE range was 9.2% there and 7.4% at fast and hot. Bridging a 13.5% step with 10% overlap takes a FINE range of about 15%. The FINE range at the fast corner runs about twice that at slow and cold (17.9% against 9.2% in the runs of the first cut and of this attempt), so it would be near 30%, which by estimate puts the largest FINE step near 800 MHz above 200 kHz. The testbenches at the three corners were not run on this attempt, since the crossings already miss the overlap row, and the change was withdrawn.

## 6. Conclusion

Neither lever alone is enough. A core flat over temperature leaves the process spread of about 2.2 to 1, and a band set wide enough to take it needs band steps closer to uniform in frequency than a binary bank gives, or a FINE range that tracks the band. A core whose current rises at the slow process and falls at the fast one, by about the ring's own spread at a fixed current, would let the present band set stand. None of these was built. The filters of the note on the DCO's bias noise stay on the first cut's constant-gm core, and the crossing rows stay open.
