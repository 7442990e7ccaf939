# DCO start-up with the larger bias core

## 1. Seen

With the bias core at its mismatch sizes, the start-up testbench gave 1098.8 ns from RESETB's release until every P0 period lay within 1% of the settled one, against 1000 ns allowed, and the ring ended the run 7.7% off the settled 522.8 MHz (typical, band 32, FINE 512, `signoff sim benches/dco_start.toml dco_start --corner typical`, schematic, commit 8fd92a9). The first cut of the temperature-flat core had started in 374 ns in the same testbench. A scratch copy of the run with the base mirror back at 4/2 fingers gave 1099.0 ns and 7.3%, so the base mirror's larger gate is not the cause.

## 2. Cause

At the release, 50 ns after the supply's top, the base filter's node NB was still at 0.07 V. It overshot to 0.88 V by 300 ns and came down to 0.783 V only near 1000 ns, when the reset RC opens the filter shorts. The core's p mirror and its two 4 x 48/6 output mirrors now load the gate line PG with nine times the former gate area (2880 against 320 um2), so the core settles more slowly after its start-up overshoot, and the filters then hold the remaining error for their own time constants.

## 3. Fix

None yet. The core's p devices must either shrink again, with the mismatch taken by the n pair and the triode nfet, or the gate line must settle faster, for example with a larger start-up pull-down that releases earlier. Either change moves the bias current and asks for the DCO bench again at every corner, which was not run.
