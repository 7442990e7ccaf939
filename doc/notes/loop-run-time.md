# Loop bench run time

## 1. Seen

Each ngspice run of the analog top level spent 100 to 340 s before its first time point, and a time point cost 40 to 70 ms. The first tuning run of 88 ns took 7 minutes, so the loop bench was heading for well over an hour a corner.

## 2. Cause

Three things. Setup: without the kit's own ngspice settings, every kit device instance is checked and expanded slowly. Solver: the sign-off header leaves ngspice on its sparse solver. Size: the top level holds about 2,600 kit transistors (DTC 808, DCO 639, TDC 532, divider 335, code buffers 276, output buffer 32, bias 18) against the 1,100 that the plan estimated.

## 3. Fix

The configuration gives every run the kit's settings (`ngbehavior=hsa`, `ng_nomodcheck`), which took setup of the whole top level from 112 s to 11 s with identical DCO frequencies. Every deck selects KLU, and the closed-loop deck sets `xtrtol` to 7 because the XSPICE bridges otherwise cut trtol to 1. The step stays at 50 a DCO cycle.

## 4. Still open

The bench still took 3,710 s of CPU at the typical corner (run `signoff sim signoff/ustix.toml loop --corner typical`, on a machine shared with other runs), against the 30 minutes that CI aims at. The settle window is already short (120 reference cycles, of which the last 100 are judged), so the remaining cure is fewer devices, above all in the DTC and TDC.
