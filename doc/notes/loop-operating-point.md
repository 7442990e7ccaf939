# Loop bench operating point

## 1. Seen

The whole analog top level has no operating point that ngspice finds by direct Newton iteration. At the typical corner dynamic gmin stepping failed and true gmin stepping took several minutes. With `uic` and initial conditions on the bias and DCO nodes alone the ring started slowly and its frequency crept for 60 ns, and a supply ramp from zero took 40 ns before the ring started and longer for the bias to settle.

## 2. Cause

The latches of the divider, DTC, TDC and output buffer, and the balanced state of the ring, leave the Newton iteration many nearly equal solutions. Without an operating point, every node that has no initial condition starts at zero, including the kit devices' own internal nodes.

## 3. Fix

The bench solves the bias and DCO alone first (a quick operating point), then the whole top level once with constant codes and the ring held on one side, and starts every later run from those voltages with `.nodeset` and the same ring `.ic`. At the typical corner each later operating point then converges in seconds.

## 4. Still open

At the slow corner the first tuning run, started from the saved voltages, diverged at its first time point (timestep too small). At the fast corner the whole-top operating point fell back from gmin and source stepping to a transient operating point. The loop row at those corners stays on the pending list.
