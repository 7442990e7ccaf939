# DCO band set too slow with junction areas

## 1. Seen

A prototype of the ring without junction areas covered 440 to 1070 MHz at the typical corner. Built from the xschem leaves, which carry the kit's junction areas, the same sizes gave 689 to 756 MHz in the top band. A larger starve mirror did not help: 64 and 80 starve units gave 760 to 799 MHz and 789 to 818 MHz, while the FINE range fell from 9% to 4% of the band centre. With the starve devices fully on the ring reached only 851 MHz.

## 2. Cause

The drain junctions of the ring and of the band switches, with the three phase_rx loads on every phase, left the main pair unable to charge its node much faster than 850 MHz. The starve devices no longer set the current, so they could neither raise the frequency nor tune it.

## 3. Fix

The main pair and the latch were doubled (2 x 3/0.15 p, 2 x 1.5/0.15 n), which took the unstarved top band to about 1.2 GHz. They were later raised to 3 x the unit size for the slow corner (see the note on the bands at the slow corner). The fixed 2 x 2 um MIM on each node was removed and the band unit was raised from 1 x 1 to 1.25 x 1.25 um to keep the band ratio near 2.2. With 52 starve units that sizing covered 449 to 1163 MHz at the typical corner.
