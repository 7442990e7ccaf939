# Loop pass TDC sweep span

## 1. Seen

The loop bench's first run at the slow corner (`signoff sim signoff/ustix.toml loop --corner slow`) stopped in the block pass's TDC run with "the sweep does not cross count 1", after about 35 minutes of DCO, top-level and DTC runs.

## 2. Cause

The pass swept the skew at the TDC pins over ±330 ps in 15 ps steps. At the slow corner the TDC step is about 43 ps, so its 14 thresholds span nearly ±300 ps, and the sweep did not read a clean code 0 below the lowest one.

## 3. Fix

The sweep spans ±420 ps. The pass's TDC run alone at the slow corner, on the same cell netlist, then gave thresholds from -281 to +275 ps and a step of 43.8 ps. The span costs 12 more reference cycles of the TDC run at every corner.
