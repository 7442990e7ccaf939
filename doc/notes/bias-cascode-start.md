# Bias start-up with a cascoded core

## 1. Seen

The first transistor-level trial of the cascoded beta multiplier had one start-up device, which pulled the mirror gate (PG) low. After a 1 us supply ramp at the typical corner the core rested at zero current. PG sat at 0 V, the cascode gate (VC) at 1.76 V, and each output carried under 0.1 nA.

## 2. Cause

VC is set by M8, which mirrors the core's own diode M1. At zero current M8 is off and the diode M7 holds VC within a threshold of VDD, so the cascodes M4 and M6 stay off however low PG is pulled. The start-up device could not open the loop it was meant to kick.

## 3. Fix

A second start-up device (M12) pulls VC low together with M11 while the sense node X is high. Both core branches then conduct, M1 turns on, M10 pulls X low and both start-up devices turn off. The bias testbench now starts the block from a 1 us ramp, a 10 ns ramp and a quasi-static DC ramp at every corner and fails a run whose outputs rest below 1 uA.
