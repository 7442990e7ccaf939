# Bias current slope over temperature

## 1. Seen

The first cut's constant-gm core with an xhigh_po resistor delivered 25.3, 41.9 and 85.7 uA at -40, 27 and 125 C (typical, `.op` of the core and one output mirror into a diode load). With the DCO at band 13 and FINE 512 that gave 550, 827 and 1191 MHz. With ideal 40 uA sources in place of the bias block the same DCO ran at 770, 803 and 835 MHz, and 30 uA gave 658 MHz at 27 C, so the ring's frequency goes as the current to the power 0.69 and, at a fixed current, rises by about 8% from -40 to 125 C. To hold the frequency flat the bias current must fall by about 11% over that range. All runs were scratch decks of the schematic.

## 2. Cause

The core's current goes as 1/(beta R^2), and beta falls with temperature faster than any kit resistor's value rises.

## 3. Attempts

The cores tried are listed in the table below, each run on the core with one output mirror at typical and at -40, 27 and 125 C.

| Core | Current at -40, 27, 125 C | Result |
|---|---|---|
| Constant-gm, n diffusion resistor (+0.14%/K), 11.6 kohm | 36.2, 42.0, 47.6 uA | rises 32%, so the DCO at band 13 and FINE 512 moved from 669 to 863 MHz |
| Threshold-referenced core (M1 sensing the resistor's top, standard and low-Vt devices) | stuck below its operating point | the follower's drain sits on the mirror gate near 0.75 V while its source needs 0.5 to 0.7 V, so it runs in triode at 1.8 V |
| Constant-gm, generic poly resistor (+0.09%/K) in series with an nfet in triode (gate on VDD) | 42.0, 41.0, 37.4 uA | falls 11% |

The third core was built with the DCO's base current raised to 300 uA and its DAC full scale to 96 uA, so that the slow corner still reached 800 MHz. At the slow process the drift from -40 to 125 C at fixed codes fell to about 6%, against the first cut's 2.2 times. The core current now falls about 10% at the slow process and rises about 10% at the fast one, where the constant-gm core did the opposite. The band set spans about 2.1 to 1 at each corner while the process alone now spreads the ring by about 2.2 to 1, so the fast corner's band set started at 741.9 MHz and no choice of base current covers 600 to 800 MHz at the slow and fast corners together. The change was withdrawn.

The second attempt kept that core and widened the band set to about 3 to 1 (base current 400 uA, DAC full scale 128 uA, a ratio of 0.32 as before, band units 2 x 2 um in place of 1.25 x 1.25 um). For the first time both crossings reached 600 and 800 MHz, but the bands left gaps (least overlap -46.9% at slow, 1.71 V, -40 C, and -18.3% at fast, 1.71 V, 125 C). At slow and cold band 12 ends at 599 MHz and band 13 starts at 608 MHz, and the gaps widen towards band 15. The bank's capacitance is linear in the band code, so the step from one band to the next grew from 5.2% at the bottom to 13.5% between bands 13 and 14 at slow and cold, while the least FINE range was 9.2% there and 7.4% at fast and hot. Bridging a 13.5% step with 10% overlap takes a FINE range of about 15%. The FINE range at the fast corner runs about twice that at slow and cold (17.9% against 9.2%), so it would be near 30%, which by estimate puts the largest FINE step near 800 MHz above 200 kHz. The three corners were not run on this attempt, since the crossings already miss the overlap row, and the change was withdrawn.

The DCO bench's figures of both attempts are given in the results of the DCO bench with temperature-flat bias cores.

## 4. Conclusion

Neither lever alone is enough. A core flat over temperature leaves the process spread of about 2.2 to 1, and a band set wide enough to take it needs band steps closer to uniform in frequency than a binary bank gives, or a FINE range that tracks the band. A core whose current rises at the slow process and falls at the fast one, by about the ring's own spread at a fixed current, would let the present band set stand. None of these was built. The filters of the note on the DCO's bias noise stay on the first cut's constant-gm core, and the crossing rows stay open.

## 5. With the six-bit band bank

The third core is back in the bias block, at larger sizes for mismatch (note on the bias current mismatch), with the six-bit bank of the note on the band span over the corners. The DCO bench's drift of band 32 at FINE 512 from its frequency at 27 C, over -40, 27 and 125 C on each corner's process and supply, is given in the results of the DCO bench over 64 bands.
