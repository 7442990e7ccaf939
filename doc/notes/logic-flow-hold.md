# Hold slack of the 6-bit logic at the slow corner

## 1. Seen

The flow bench on the 6-bit logic (commit 73a5abb) routed without violation but ended with a worst hold slack of -0.177 ns at the slow Liberty, on the path from Q[2] into the loop filter's saturation flag. The run of the 4-bit logic (commit 023e603) had 0.591 ns at slow and 0.176 ns at fast on the same constraints. The clock tree step reported -1.04 ns of hold slack before its repair.

## 2. Cause

Not established. The path from Q is unchanged, and its minimum input delay of 1.0 ns is set from the CKFB pin, so a later clock at the capturing flop eats the hold margin. The 6-bit logic has 257 more flops (2,022 against 1,765), so a longer clock tree at the loop filter is the likely cause, but the clock latency of the two runs has not been compared.

## 3. Fix

None yet. The next flow run must compare the clock latency at `u_filter.saturated` in both layouts, and check whether the flow's hold repair at the slow corner reached this path. Until then `hold_slack` stands as missed for the 6-bit logic.
