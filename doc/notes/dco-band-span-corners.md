# Band span and band step over the corners

## 1. Seen

With the six-bit bank of 1 x 1 um MIM units, the DCO bench gave a largest band step of 3.24% at the typical corner, 4.00% at the slow corner and 4.34% at slow, 1.71 V, -40 C, but only 2.46% at fast, 1.71 V, 125 C. The span of the band set (top of band 63 over the bottom of band 0) was 3.49, 4.12, 4.30 and 2.81 to 1 in the same runs (schematic, commit cd7ff79, `signoff sim signoff/ustix.toml dco` at each corner). In scratch decks of the ring alone, the top band step at fast, 1.89 V, -40 C was 1.7%. A step of at most 4% at every corner and a span of at least 3.3 to 1 at every corner cannot both hold with this bank.

## 2. Cause

A binary bank with a linear capacitance spans 1 + 63 s to 1 when its top step is s, so 3.3 to 1 asks for s near 3.7% at every corner. The step is the unit capacitance over the fixed capacitance of a ring node. The unit is the smallest MIM capacitor that the kit draws, and its edge bias (0.15 +- 0.095 um on each side) and area capacitance (+-11.5%) together move it by +31% and -25% between the high and low capacitance corners, which the slow and fast corners carry. The ring's own capacitance follows the devices, not the MIM, so the ratio moves by about 1.7 to 1 between slow and fast. A larger unit moves less but gives a larger step, and a MOS capacitor as the unit left so much off capacitance that the band set spanned only 1.9 to 1 (scratch deck).

## 3. Decision

The unit is sized for a step near 4% at the slow and cold crossing, where the FINE range is narrowest, because that step is what the FINE range must bridge. The fast corners then span less than 3.3 to 1, but the band set still covers 600 to 800 MHz with wide overlap there, since the temperature-flat bias core holds the process spread of the band set's ends to about 1.7 to 1 at the top. The span rows at the fast corners and the step at slow and cold stay open in the results of the DCO bench over 64 bands.
