# Divider losing the swallow at modulus 5, slow and cold

## 1. What was seen

The first divider counted every modulus correctly at the typical and slow corners on the DCO, but with a 1.25 GHz pulse clock at the slow process, 1.71 V and -40 °C (a crossing of the specification's ranges, schematic with estimated wire loads) every cycle of modulus 5 came out 4 CK periods long. The other moduli were right.

## 2. Cause

DIV was retimed one CK period after the half-rate edge that opens a cycle, and the modulus register loads on DIV. At modulus 4 or 5 the second half-rate period is already the last, so the register output had to pass the count compare and the swallow logic within that one CK period, behind the DIV flop, the register's clock-to-output and five gates. The swallow flop was also a half-rate static flop whose output the prescaler sampled one CK period after the half-rate edge, behind the prescaler flop, the clock buffer and the static flop. At the cold slow crossing both paths took longer than 800 ps.

## 3. Fix

DIV is now launched by the same CK edge that opens a cycle (the last period ending while the prescaler output rises), and two TSPC flops hold it for three CK periods. At that edge no half-rate flop reads the modulus register, so the register has two CK periods before its first use. The swallow bit is sampled by a TSPC flop on CK at the edge that opens the last period, before any half-rate flop moves, and the halt is gated into the prescaler from SYNC sampled on CK. No path from a half-rate or register flop has to settle within one CK period. With the same pulse clock the divider counts every modulus at 1.6 GHz at the cold slow crossing and at 2.9 GHz at the fast corner. The restart after SYNC now takes two CK edges instead of three, and the half-rate domain shrank from five static flops to three.
