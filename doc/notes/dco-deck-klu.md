# DCO deck with KLU

## 1. Seen

To shorten CI, the DCO and TDC decks were tried with `.options klu`. The DCO deck at the typical corner (`signoff sim signoff/ustix.toml dco --corner typical`) failed dynamic and true gmin stepping and source stepping in its operating point, fell back to ngspice's transient operating point, and had run 19 minutes of CPU, against about 6.5 minutes for the whole deck without KLU, when it was stopped. The TDC deck with KLU ran through at the typical corner with the same figures as without it (levels 15, offset -1.04461 ps in both; step 32.4254 against 32.4253 ps), and took 132 s against 149 s with the sparse solver, run side by side on the same deck.

## 2. Cause

Not found. The DCO deck's operating point holds the ring balanced and the bias and DAC mirrors, and with KLU's pivoting the Newton iteration did not converge where the sparse solver's did.

## 3. Fix

Both decks stay on the sparse solver: the DCO deck because its operating point fails with KLU, the TDC deck because 12% at one corner did not justify an unchecked change at the slow and fast corners before a whole run. A later try with KLU and device bypass (note on CI run time and device bypass) failed the operating point in 3 of the 20 mismatch samples at the fast corner, so the TDC deck stays on the sparse solver.
