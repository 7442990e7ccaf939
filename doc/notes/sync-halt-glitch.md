# Restart count read two halts for one SYNC pulse

## 1. What was seen

In the first SYNC bench run at the typical corner (schematic), the restart count read 2 for a single SYNC pulse. The divider's halt net rose twice: once for 34 ps at the DIV edge that latched SYNC, and once for the real halt 4.3 ns later.

## 2. Cause

The halt gate of the divider is the AND of SYNC sampled on CK, SYNC latched at the DIV edge and the last-period flop. At the DIV edge that latches SYNC the last-period flop of the ending cycle is still set, so the gate is true until that flop clears. The glitch reaches the prescaler's input about 0.6 ns after the CK edge and is gone long before the next one, so the divider counts correctly (one restart and no irregular cycle in the same run).

## 3. Fix

No change to the divider. The bench counts as a restart only a halt that lasts at least half a P0 period. The glitch is a hazard at clock rates where a CK period approaches 0.6 ns (about 1.6 GHz), which the loop does not reach with SYNC, since SYNC is pulsed only after the band search has picked a band for 600 to 800 MHz.
