# Retiming pulse missing

## 1. What was seen

Q stayed at its power-up value in the TDC bench at the typical corner (schematic with estimated wire loads). The retiming pulse P never rose above 0.1 V and PB never fell below 1.4 V. In an earlier version with one RC section the RC node did not return within the 4 ns that FB is high, so the delay of each edge depended on the one before.

## 2. Cause

The pulse gate is a NAND of the delayed FB edge (X6) and its inverse through three further inverters (X9). With 0.3 um inverters the inverse fell within 0.2 ns, and the first of them switched before X6 had crossed mid-rail because its low trip point follows a slow input early. The overlap of the two NAND inputs was too short to discharge PB. The single RC section needed a time constant near 4 ns for 2.5 ns of delay.

## 3. Fix

The three pulse-width inverters use 0.8 um channels and a 0.84 um pmos, so the pulse is about 1 ns wide at the typical corner. The delay is split into two RC sections of about 1.2 ns each with an inverter between, so each node settles inside the shortest FB high time and the delay no longer depends on the previous cycle.
