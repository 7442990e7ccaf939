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
