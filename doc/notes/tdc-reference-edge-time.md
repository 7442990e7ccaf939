# TDC: static phase error against the reference's edge time

## 1. Seen

With REF driven through 50 ohm with 1 ns edges (0 to 100%) in place of the TDC bench's 150 ps, the code-7 centre at the slow corner moved from -10.7 to +60.3 ps without mismatch, and the static phase error over 20 mismatch samples from -43.7 to 25.3 ps to 36.8 to 103.1 ps, against 60 ps. At typical the centre moved from -1.0 to +43.0 ps (results of the TDC bench with slow reference edges, schematic).

## 2. Cause

REF and FB pass through identical receivers, but only REF comes from an outside source. The receiver's first stage switches later on a slow edge, so its delay grows with the edge time (CKR from 269.5 to 347.1 ps at slow), while FB arrives from a kit buffer with a fast edge. The loop settles where code 7 is centred, so at the pins it sits later by about the growth of the REF receiver's delay.

## 3. Fix

None in the circuit yet. The datasheet now gives the static phase error for REF edges of 150 ps through 50 ohm, as in the TDC bench. A receiver whose delay does not follow the input slope, such as a first stage with more gain at the threshold, or an FB path whose receiver sees the same edge time, would remove the dependence. Either change moves the TDC's offset and asks for the TDC bench at every corner.
