# Loop bench run time

## 1. Seen

Each ngspice run of the analog top level spent 100 to 340 s before its first time point, and a time point cost 40 to 70 ms. The first tuning run of 88 ns took 7 minutes, so the loop bench was heading for well over an hour a corner.

## 2. Cause

Three things. Setup: without the kit's own ngspice settings, every kit device instance is checked and expanded slowly. Solver: the sign-off header leaves ngspice on its sparse solver. Size: the top level holds about 2,600 kit transistors (DTC 808, DCO 639, TDC 532, divider 335, code buffers 276, output buffer 32, bias 18) against the 1,100 that the plan estimated.

## 3. Fix

The configuration gives every run the kit's settings (`ngbehavior=hsa`, `ng_nomodcheck`), which took setup of the whole top level from 112 s to 11 s with identical DCO frequencies. Every deck selects KLU, and the closed-loop deck sets `xtrtol` to 7 because the XSPICE bridges otherwise cut trtol to 1. The step stays at 50 a DCO cycle.

## 4. Still open

With the start state of the note on the loop operating point, the whole sign-off run (`bash .ci/run`, clean clone) gave the bench 3,652 s of CPU at the typical corner, 3,103 s at the slow one and 4,750 s at the fast one, against the 30 minutes that CI aims at; the loop locked at all three. At the typical corner the closed-loop run itself took about 50 minutes for 49,160 time points (nearly every step at its largest, 1/50 of a DCO cycle); band sweep, start state, tuning and probe runs took about 11 minutes together. At the fast corner a time point costs about a third more (probe run 5.8 against 4.4 minutes in that run). An earlier run of the fast corner alone on a busier machine (`signoff sim signoff/ustix.toml loop --corner fast`) did not finish within 75 minutes, so the bench's limit is 100 minutes, well clear of the fast corner's time. The settle window is already short (120 reference cycles, of which the last 100 are judged, with settling after 11 to 17), so the remaining cure is fewer devices, above all in the DTC (808 transistors) and TDC (532).

Later tries are in the note on CI run time and device bypass: 25 steps a DCO cycle ran the ring about 0.4% fast, device bypass changed the closed loop's swing at the slow corner enough to fail the lock bound, and Gear integration and a looser `abstol` did not help. The bench now saves only the vectors that it reads, which leaves its output unchanged and takes about 3% off.
