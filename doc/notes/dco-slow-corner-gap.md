# DCO bands apart at the slow corner

## 1. Seen

With the main pair and latch at 2 x the unit size and a 32 uA DAC, the DCO testbench met every row at the typical corner (42% least overlap, 12.6% least FINE range). At the slow corner the FINE range fell to 9.6% in band 0 and 7.5% in band 15, while the top band steps grew to 8.5 and 9.1%, so bands 14 and 15 left a gap (overlap -11.7%). At the fast corner the same DAC gave FINE ranges of 16 to 20% and a largest FINE step of 209 kHz with a 36 uA DAC.

## 2. Cause

The starve devices set the ring current only where the main pair is much stronger than they are. At the slow corner the bias block delivers 46 uA instead of 40 uA and the ss devices are weaker, so the ring ran close to its unstarved limit and FINE moved the frequency little. At the fast corner the same ring was deeply starved. One DAC full scale could not give enough range at the slow corner without too large a step at the fast corner.

## 3. Fix

The main pair and the latch went to 3 x the unit size (3 x 3/0.15 p, 3 x 1.5/0.15 n), which keeps the ring starved at the slow corner. The FINE range at the slow corner rose to 12 to 16% and the spread between the corners narrowed. The DAC full scale went down to 26 uA (200 reference units) to hold the fast corner's FINE step under 200 kHz.
