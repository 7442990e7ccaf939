# Hold slack of the 6-bit logic at the slow corner

## 1. Seen

The flow bench on the 6-bit logic (commit 73a5abb) routed without violation but ended with a worst hold slack of -0.177 ns at the slow Liberty, on the path from Q[2] into the loop filter's saturation flag. The run of the 4-bit logic (commit 023e603) had 0.591 ns at slow and 0.176 ns at fast on the same constraints. The clock tree step reported -1.04 ns of hold slack before its repair.

## 2. Cause

Not established. The paths from Q miss setup at the slow corner by about 8.7 ns, and a hold repair that may not make setup worse can leave such a path alone, while the setup repairs after it may take out buffers that an earlier hold repair put in. Which of the two happened in the failing run was not traced.

## 3. Fix

The repair after the clock tree (`flow/post_cts.tcl`) now runs a second hold repair that may make setup worse, and the flow's later setup repairs keep their buffers (`SKIP_BUFFER_REMOVAL`). In the run with both, the first hold repair after the clock tree inserted 64 hold buffers for 119 endpoints, and the second one and the repair after global routing found no hold violation left. The routed layout (make logic-layout, then `signoff sim signoff/ustix.toml flow --corner typical`, six-bit logic) gave a worst hold slack of 0.448 ns at slow and 0.111 ns at fast, setup -10.01 ns at slow and +0.22 ns at fast, no route or antenna violation, 13,892 cells and 9.14 mW. Which of the two changes was needed was not tried apart.
