# DCO ring stuck in a common-mode latched state

## 1. Seen

A first sizing of the ring stage had a weak cross-coupled latch (n 0.6/0.15, p 1.2/0.15 against a main pair of n 1.5/0.15, p 3/0.15). Started from an initial condition with both outputs of every stage equal (P0 = P4 = P2 = P6 high, the others low), the ring settled in 2 ns at a static point (P0 and P4 at 1.46 V, P1 at 0.19 V) and never oscillated. A latch n of 1.0/0.15 stayed stuck as well.

## 2. Cause

Taken single-ended, the four crossed stages form a ring of eight inverters, which has a stable latched state where X and Y of each stage are equal. The latch only opposes that state, and a weak latch loses to the main pair, so the common-mode state holds.

## 3. Fix

The latch n device equals the main n device (now 2 x 1.5/0.15), while the latch p device stays weak (2 x 0.84/0.15) so the main pair still flips the stage. A high common-mode node is then pulled towards mid-supply, the latched state is no longer stable, and the same initial condition grows into the differential oscillation within a few cycles. The cost is about 10% of the top frequency, recovered by the larger main pair.
