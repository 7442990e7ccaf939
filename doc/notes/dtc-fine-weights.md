# DTC fine-stage bit weights

## 1. What was seen

Every arrangement of the binary loads gave a fine-stage nonlinearity above the ±2 LSB limit in the DTC bench (schematic with estimated wire loads, 700 MHz). The table below gives the worst magnitude and the delay a unit added by each group of bits.

| Loads | Stage | Corner | INL (LSB) | ps a unit |
|-------|-------|--------|----------:|-----------|
| four nodes of 64, bits by node | 2.7/5.4 | typical | 3.73 | bit 7 1.43, bit 6 1.35, bits 5 to 0 1.32 to 1.37 |
| eight nodes of 32, bits by node | 2.4/4.8 | typical | 4.12 | nodes 1 to 7 1.70, nodes 9 and 11 1.65, node 13 1.58, node 15 1.50 |
| eight nodes, bits spread evenly | 2.8/5.6 | typical | 6.38 | bit 7 1.41, bit 6 1.34, bit 5 1.30, bit 4 1.28, bit 3 1.27 |
| eight nodes, bits spread evenly | 2.8/5.6 | fast | 6.21 | |

## 2. Cause

Two effects set a unit's weight. A load early in the chain slows the edges of the unloaded stages after it as well, so it weighs more than the same load near FB. With the bits spread evenly over all eight nodes, that position effect cancels, and the remaining order followed the size of each bit's gate line. Each rising node lifts the gates of its on switches through their channels, and the one minimum inverter that drove every line restored a line of 128 gates far more slowly than a line of eight. On the slower lines the switches passed a higher level onto their loads, so the upper bits weighed up to 11% more a unit.

## 3. Fix

Bits 3 to 7 are spread evenly over the eight rising nodes, and bits 2 to 0 are placed where the mean weight matches the chain's. Each gate line is driven by one 1/2 finger for every eight units (dtc_gdrv1 to dtc_gdrv16), so every line recovers at the same rate.
