# DTC fine loads on nodes that rest high

## 1. What was seen

The first fine chain had eight loaded nodes of 32 units, alternately falling and rising with FB. In a schematic prototype of the chain alone (tt, 1.8 V, 27 °C, 2.8/5.6 stage inverters) the integral nonlinearity reached 1.8 LSB, and the LSB was worth 0.65 LSB when switched from code 0 but 1.23 LSB when switched from code 128. A rerun at a tenfold finer time step gave the same figures, so the error was in the circuit and not in the solver.

## 2. Cause

An NMOS switch passes a low level fully but a high level only to about VDD - Vt, after which the load charges further by subthreshold current. On a node that rests high, the charge held on each switched unit before the edge therefore depends on how long the switch has been on and on the previous codes. Units on falling and rising nodes also add unequal delays, so a bit split across both kinds of node carries the difference into its weight.

## 3. Fix

Every load was moved onto a node that rests low and rises with FB. Each switched unit then starts its edge from ground, which the preceding falling edge of FB sets every cycle. With eight rising nodes the prototype's nonlinearity fell to 0.3 LSB at the typical corner and 0.64 LSB at the fast corner.
