# DTC coarse steps after a late window at the slow corner

## 1. What was seen

In the DTC bench (schematic with estimated wire loads, slow corner, 700 MHz) the coarse steps into CSEL 2, 6 and 10 were 180.5 ps and the steps out of them 176.7 to 176.8 ps, against 178.6 ps, so those codes fire about 2 ps late. The worst step error was 2.5 ps, against 0.8 ps at the typical corner and 0.4 ps at the fast corner. A probe run at 1.45 GHz (fast corner) showed the same four paths about 3.5 ps late, with a worst step error of 4.4 ps against 86.2 ps.

## 2. Cause

Paths 2, 6, 10 and 14 take the window that rises closest to their phase edge, a quarter period before it less the window flop's clock-to-output. At the slow corner that flop needs about 0.2 ns from its clock input, so the window reaches the NAND4 while its lower stack nodes are still discharging, and the phase edge then meets a partly charged stack.

## 3. Fix

Not yet applied. A faster window flop, or a qualifying phase three eighths ahead on those four paths so that their window may come earlier, would restore the margin. The margin shrinks as the period falls, so the slow corner must be checked at its highest DCO setting once the fix is in.
