# DTC coarse steps short by charge sharing on the shared node

## 1. What was seen

The first phase selector placed sixteen four-transistor stacks (phase, qualifying phase, window, select, with the phase device next to the node) on one precharged node. In the DTC bench (schematic with estimated wire loads, typical corner, 700 MHz) the coarse steps from CSEL 0 to 1 and 1 to 2 were 170.0 and 171.7 ps against 178.6 ps, and the node took 103 to 120 ps to fall after the phase edge, depending on the path.

## 2. Cause

An unselected stack connects its internal nodes to the shared node whenever its phase device is on. Those nodes hold charge because the lower devices are off, and they discharge through the shared node during the selected edge. How many of them hang on the node at that moment depends on which windows are already open, so the load and the fall time differ from one path to the next. The slow four-high discharge of about 35 fF magnified the difference.

## 3. Fix

Each path now has its own static NAND4 (phase next to the output, then the qualifying phase, window and select), an inverter and a single pull-down on the shared node. An unselected path holds its pull-down gate at ground, so the node sees only sixteen fixed drain junctions, and charge sharing inside a NAND4 is restored by its own pull-ups well before the edge. The steps from CSEL 0 to 4 became 177 to 179 ps in the same bench.
