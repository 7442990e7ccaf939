# Off capacitance of the six-bit band bank

## 1. Seen

The first six-bit bank had one 0.42/0.15 switch under every one of its 63 unit capacitors, as the four-bit bank had under its 15. With units of 1.1 x 1.1 um, a 400 uA base current and a 128 uA DAC, the top band (BAND 63, every switch open) ran at 694 MHz at FINE 1023 at slow, 1.71 V, -40 C, where the row asks for 800 MHz. With 540 uA of base current it reached only 765 MHz. The same ring with the bank removed ran at 972 MHz at both FINE 0 and FINE 1023 (scratch decks of the schematic, ring alone at fixed codes).

## 2. Cause

An open switch leaves its unit capacitor in series with the switch's drain junction and overlap capacitance, about 0.5 fF, and with a unit near 3 fF that residue is nearly the switch's own capacitance. Sixty-three of them add about 30 fF to every ring node in every band, against about 8 fF for the four-bit bank. At the slow and cold crossing the ring is then near its unstarved limit (VBP near 0.45 V), so more base current hardly raises the top.

## 3. Fix

Bits 2 to 5 have one switch for each pair of units (2, 4, 8 and 16 switches), while bits 0 and 1 keep one switch each. The residue falls to 32 switches a node and the unit went to 1 x 1 um, the smallest MIM capacitor that the kit draws. The bank's open-switch residue is then no longer exactly proportional to the bit weight, which leaves an error of about 0.1 of a band step at the carries from bit 1 to bit 2. With these sizes the top at slow, 1.71 V, -40 C rose to 809 MHz at the 400 uA base current (scratch deck), and the switches' time constant stays under 20 ps, against a stage delay near 150 ps at 800 MHz.
