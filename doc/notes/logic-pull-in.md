# Pull-in with a saturated TDC

## 1. Seen

Started at loop closure at the fast corner at 7.0, the loop hunted with FINE between 300 and 620 for more than 15 µs. With the integral stepping four times faster during a cycle slip, cold starts at the typical corner locked in about 19 µs, but the fast corner did not.

## 2. Cause

The TDC reads ±7 steps, about ±210 ps, and skew beyond that up to half a reference period reads full scale. Over that range the loop acts as a bang-bang loop, whose only damping is the jump of the proportional path at each sign change. A fourfold integral during slips stored more frequency error than one such jump removes.

## 3. Fix

The integral takes twice its step while a cycle slip is outstanding, and the proportional path twice its gain while the TDC is saturated. Inside the TDC range both keep the normalised gains, so the loop's bandwidth and peaking are unchanged. The fast corner then locked from closure in 4.7 µs, and cold starts at 6.0, 6.01 and 8.0 locked in 20.4, 19.6 and 16.5 µs.
