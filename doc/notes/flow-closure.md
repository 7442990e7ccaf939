# Logic timing, power and run time in the kit's flow

## 1. What was seen

The flow bench took the first logic and the registered datapath through the kit's stock OpenROAD flow (results of the flow bench, sections 2 and 3). Every layout routed with no DRC or antenna violation and met hold at both corners. Neither met setup: the first logic (commit a9e0e84) missed by 22.87 ns at slow and 4.41 ns at fast, and the registered datapath (commit 666a23d) by 9.48 ns at slow and 0.15 ns at fast, with 233 endpoints missing at slow. The registered datapath drew 16.38 mW at the typical corner against 16 mW, of which 7.15 mW went to the clock tree and 6.77 mW to the flops, and the bench took 59.0 CPU minutes against 30.

## 2. Cause

On the registered datapath the worst path still runs from Q through the count of ones (four full adders and two carries, 5.6 ns from the pin at slow), the selection of a registered KP product (2.5 ns) and a sum of four terms with its clamp into FINE (6.6 ns). The kit's full adder takes about 1.0 to 1.2 ns a stage at ss_100C_1v60, so the count alone takes more than the 4 ns that Q's input delay leaves in a 7.5 ns cycle. Other modules miss by 0.75 to 6.35 ns on sums and comparisons that still take a whole word in one cycle.

The logic holds 1,765 flops and 13,192 cells against about 3,000 cells planned. Each of the 154 leaves of the CKFB tree drives about nine flops, and the clock tree step chose clkbuf_16 for every leaf, which accounts for 2.98 mW of internal power in the leaves alone, and its dummy loads drew 0.65 mW more. Detailed routing of about 357 mm of wire took 37.4 CPU minutes, and the global route step's timing repair on the failing paths took most of its 12.3 minutes.

## 3. Fix

The flow itself was corrected where it hid a miss: the SDC that the clock tree step writes had lost the 5% derate, so the constraints are read again after the tree is built and the repair runs after that (`flow/post_cts.tcl`). The clock tree's buffers are limited to clkbuf_4 and clkbuf_8 and its dummy loads are left out, which took the clock tree from 7.15 to 5.40 mW and the logic to 14.65 mW, within the 16 mW of the row. The timing misses lie in the RTL, and the failing paths are listed in the results of the flow bench. The run time stays about twice its budget while the logic holds four times its planned cells.

## 4. Attempts

Synthesis without yosys' own ABC pass took the first logic's synthesised worst slack at slow from -35.3 to -26.7 ns, and hierarchical synthesis gave -33.7 ns, so the flow keeps `-noabc` and flat synthesis. A core utilisation of 55% with a placement density of 0.70 on the registered datapath left the slack at -9.70 ns, the power at 16.47 mW and the CPU time at 61.8 minutes, so the flow keeps 40% and 0.60. Clock buffers of clkbuf_4 and clkbuf_8 alone gave 16.01 mW, and without the dummy loads 14.65 mW (results of the flow bench, section 5).
