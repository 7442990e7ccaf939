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

## 4. Fix

The core's resistor is a generic poly resistor of 0.5 x 52 um (about 5 kohm) in series with an nfet of 1/1.4 um whose gate is on VDD (M14). The triode device's resistance rises as its mobility falls, and it takes about half of the total, so the core current falls with temperature by about the amount that the ring speeds up. The generic poly resistor was chosen over high_po because its temperature coefficient is larger, so less of the total falls on the triode device, and over n diffusion because it has no junction to the substrate.

The cost is a supply and process dependence that the constant-gm core did not have. The triode device's resistance falls as VDD rises, and the core current at the slow process is about 10% below typical where the first cut's was 10% above it.
