# DCO testbench: control variable shadowed by a node

## 1. Seen

The testbench's control loop stored each measured frequency with `let freq[3*band + slot] = ...`. ngspice printed "Index expression is not a real scalar", no frequency was stored, the FINE 512 runs were skipped and the run near 800 MHz never started.

## 2. Cause

The deck has a node named `band` (the BAND code source). After a transient, the current plot holds a vector `band` with one value a time point, and that vector hides the loop counter of the same name.

## 3. Fix

The loop counter is named `band_number`, and no control variable of the testbench shares a name with a node.
