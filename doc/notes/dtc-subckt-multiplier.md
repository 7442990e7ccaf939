# Multiplier on a project subcircuit instance

## 1. What was seen

A prototype load of 32 units written as one instance of a two-device subcircuit with m=32 gave exactly the same delay as the same instance with m=1.

## 2. Cause

In this ngspice build a multiplier on an instance of a project subcircuit does not reach the kit transistors inside it, whereas m on an instance of a kit transistor does multiply it (checked by drain current, 2.00 mA for W=1 m=4 against 2.10 mA for W=4).

## 3. Fix

Each switched load leaf (dtc_load1 to dtc_load32) carries its unit count as mult on its own two transistors, and the block instantiates the leaves without a multiplier.
