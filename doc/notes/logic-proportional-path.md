# Logic: the proportional path at the slow corner

## 1. Seen

With the datapath registered as the architecture's pipeline now gives it (proportional path at z^-2, integral a cycle behind), the pre-layout estimate of the logic at the slow corner's Liberty (ss, 1.60 V, 100 °C, 5% late derate, CKFB 7.5 ns, Q 3.5 ns after CKFB) still misses by 11.5 ns, on the path from Q to FINE. That path spends about 5.4 ns in the count of ones, 1.4 ns in picking the registered multiple of KP and about 8.4 ns in the sum and clamp into FINE, against 3.7 ns between Q and the capturing edge. The estimate and its settings are given in the datapath results (section 2).

## 2. Cause

A cell of the slow Liberty takes 0.3 to 0.9 ns, so the 3.7 ns that Q leaves hold about ten cells. A count of 14 inputs is four full-adder levels deep, and a lone 24-bit sum between two registers took 5.8 ns in a scratch test of the stock flow's mapping, so the count and the sum cannot share the cycle that follows Q.

The fallback, the whole filter a cycle later, does not close either. It gives the code a whole cycle after a register on Q, but the count, the pick, the sum and the clamp then share that cycle. In a scratch synthesis with Q registered and nothing else changed, the path from the register on Q to FINE missed by 7.9 ns, and the filter's own path from its registered integral step through the clamped integral and the delta-sigma to FINE by 9.3 ns.

## 3. Fix

No fix closes the path within the pipeline that the architecture allows. The register-to-register paths of the LMS, the monitor, the calibration, the sequential multiplier and divider and the residue split were cut to one carry chain an edge, and their estimates moved from as low as -10.1 ns to -0.92 ns or better when each module is mapped alone. The flow bench must judge the whole logic.

Two directions remain, and both change the architecture:

- FINE from a count registered an edge before it is used, with the integral an edge behind that (z^-4 and z^-5). In a z-domain search of Kp and Ki, no pair then keeps 3.5 to 6.5 MHz and at most 3 dB of peaking over g from 0.79 to 1.30. The best reached 3.46 MHz at g = 0.79 with 2.8 dB at g = 1, so the calibration would have to hold g within a narrower band.
- A code that reaches the logic already counted, so that only the pick and the sum follow Q.

## 4. Attempts

| Attempt | Worst CKFB slack (estimate) | Kept |
|---|---|---|
| Logic as landed, single-cycle PI | -16.8 ns | no |
| Proportional path from 15 registered multiples of KP, integral a cycle behind on the registered error | -11.1 ns | yes |
| As above with Q registered first (the fallback's timing, gains not changed) | -7.9 ns from the register on Q to FINE, -9.3 ns from the integral's step to FINE | no |
| Remaining register-to-register arithmetic at one carry chain an edge | -11.5 ns, still on the path from Q | yes |
