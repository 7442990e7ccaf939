# Power: the analog blocks and the logic over the limit at 730 MHz

## 1. Seen

The loop bench gives the analog top level 7.47 mW at 730 MHz at typical (six-bit DCO, CI run of commit 61eaf27, schematic), and the flow bench gives the logic 9.14 mW from the routed netlist's own switching at FCW 8.0 in lock (same run). Together that is 16.61 mW, against the specification's 16 mW at 800 MHz, before the frequency rises to 800 MHz and before the DTC is drawn and extracted. The same run gives 5.95 and 9.20 mW for the analog blocks at slow and fast.

## 2. Cause

The USTIX architecture (section 5) budgets 6.6 mW for the analog blocks and 2.0 mW for the logic at 800 MHz. The logic is 4.6 times its budget, because it holds 2,022 flops and clock gates in 13,892 cells against about 3,000 cells planned, and its power follows the flops and the clock tree (note on the logic's power at the flow bench). The analog blocks grew with the six-bit redesign: the four-bit DCO's loop drew 5.73 mW at 730 MHz (CI run of commit ddbc53e), and the six-bit DCO runs a 400 uA base and a 171 uA DAC with a larger bias core. The DCO bench gives the DCO alone 4.19 mW near 800 MHz at typical (commit 8fd92a9, schematic) against its budget of 2.8 mW (USTIX architecture, section 3).

## 3. Fix

None yet. The logic is the larger lever: fewer registers in the calibration and status paths, or a slower clock for the parts that do not run at the reference rate. The analog share falls only with a lower DCO current, which moves the band set and the noise, so it asks for the DCO bench at every corner and crossing. The row stays pending as power_total_mw and power_analog.
