# DCO drift over temperature

## 1. Seen

With the bias and DCO schematics at the typical process, band 13, the DCO ran at 498, 549 and 597 MHz (FINE 0, 512 and 1023) at -40 C, at 660, 720 and 775 MHz at 27 C, and at 871, 926 and 971 MHz at 125 C. These came from a scratch deck built from the loop bench's own functions, not from a bench that CI runs.

## 2. Cause

The constant-gm bias raises its current with temperature, and the starved ring follows its current. The drift from -40 to 125 C at FINE 512 is 377 MHz, about 3.4 times the FINE range of a band.

## 3. Fix

None yet. A loop locked at one temperature extreme cannot hold lock by FINE alone to the other, so the second review's case R2-3 stays open. A bias whose current tracks the ring's delay over temperature, or a background band step with a phase-continuous handover, is needed before the rule can be met, and a row that locks at one extreme and drifts to the other stands on the pending list.
