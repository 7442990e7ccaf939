# Divider restart count with an early SYNC release

## 1. What was seen

In short runs with a pulse clock and a SYNC pulse fixed in time (schematic with estimated wire loads), the first DIV rising edge after SYNC fell came on the third CK rising edge at 250 MHz (slow corner) and on the fourth at 200 MHz (fast process, 1.71 V, 125 °C), while the divider bench, where SYNC is held for 16 CK cycles, gives the second edge at every corner.

## 2. Cause

The halt engages only in the last half-rate period of the SYNC cycle. SYNC is sampled on CK, and the prescaler is held from the fourth CK rising edge after the DIV edge that saw SYNC (the third edge samples SYNC). In both runs SYNC fell before that third edge, so the divider never halted. It ran the SYNC cycle as two half-rate periods and rose again four CK periods after the DIV edge, which is not tied to the SYNC fall.

## 3. Fix

No change to the divider. The restart count holds only when SYNC stays high until the third CK rising edge after the DIV edge that sees it, that is until DIV has fallen. With a SYNC released earlier, the cycle that saw SYNC is four CK periods long and counting goes on without a halt. The release must therefore come at least three CK periods (8.1 ns at the slow corner's lowest setting) after that DIV edge.
