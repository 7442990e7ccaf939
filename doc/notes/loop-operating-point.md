# Loop bench operating point

## 1. Seen

The whole analog top level has no operating point that ngspice finds by direct Newton iteration. At the typical corner dynamic gmin stepping failed and true gmin stepping took several minutes. With `uic` and initial conditions on the bias and DCO nodes alone the ring started slowly and its frequency crept for 60 ns, and a supply ramp from zero took 40 ns before the ring started and longer for the bias to settle.

A first fix solved the whole top level once (gmin stepping, ring held on one side) and started every later run from those voltages with `.nodeset`. It held at the typical corner only: at the slow corner the first tuning run diverged at its first time point (timestep too small), and at the fast corner the whole-top operating point fell through gmin and source stepping to ngspice's transient operating point, which outlasted the bench's 75 minutes.

Two further tries failed. Starting from a saved transient state with `uic` kicked the first time point far off (the DCO phase to 2.4 V, a code net to 2.9 V), because the kit cells' internal nodes (names with `#`) cannot be given initial conditions and start at zero; the bias then sat 0.2 V low and the ring crawled. Holding the bias and DCO nodes alone during the operating point still needed gmin stepping for the latches at all three corners.

## 2. Cause

The latches of the divider, DTC, TDC and output buffer, and the balanced state of the ring, leave the Newton iteration many nearly equal solutions. Without an operating point, every node that has no initial condition starts at zero, including the kit devices' own internal nodes.

## 3. Fix

The latches' state comes from a power-up, not from Newton: a 10 ns run of the whole top level with `uic`, supplies and codes rising from zero over 2 ns, saves every node at its end. The bias and DCO nodes come from their own operating point (solved alone, quickly), with the ring on one side. Every later run starts with `.ic` on all those nodes and without `uic`: ngspice holds each of them during the operating point, so Newton only solves the kit cells' internal nodes, and releases them at the first time point. The operating point of each later run then converged in about 17 s at the typical, slow and fast corners (runs `signoff sim signoff/ustix.toml loop --corner C`, start and tuning runs).

## 4. Later: direct Newton outlasts gmin stepping

With the SYNC one-shot's kit flops and the phase load in the top level, the held operating point no longer converged by direct Newton iteration. A copy of the top-level run of the loop pass, stopped after two time points, spent 374 CPU seconds at the typical corner, about 270 of them in direct Newton iteration before ngspice fell back to dynamic gmin stepping, which then converged. With `.options noopiter` the same copy went straight to gmin stepping and took 145 CPU seconds, with every printed node of the initial transient solution identical (scratch copies of the deck `top.sp` of a `signoff sim signoff/ustix.toml loop --corner typical` run, commit 89dcff8, on a loaded machine). The top-level run of the pass and the loop's closed-loop runs now use `noopiter`, which saves about 4 CPU minutes a run.
