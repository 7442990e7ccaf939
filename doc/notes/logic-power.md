# Logic: power at the flow bench

## 1. Seen

On the registered datapath the flow bench gave 16.38 mW for the logic (sequential 6.77, clock tree 7.15, combinational 2.46 mW), against the specification's limit of 16 mW and the architecture's budget of 2.0 mW (section 5). The layout held 1,765 flops and 13,192 cells. The figures are those of the flow results (section 2).

## 2. Cause

The power follows the flop count and the clock, not the logic's activity. Every flop took CKFB on every edge, about 38 fJ a flop an edge at the typical Liberty with its share of the tree, and most banks hold for the whole time in lock: the two status snapshots, the configuration image, the calibration's sums, divider and multiplier, the preload's multiplier, and the tables of KP and KI multiples. The stock clock tree step built the tree of clkbuf_16 alone, so each leaf buffer that drives a handful of flops carried the input and internal power of the largest buffer.

## 3. Fix

Synthesis now inserts the kit's integrated clock gate (`sky130_fd_sc_hd__dlclkp_1`) on every bank of at least eight flops that loads through one enable. The flow's canonicalize hook (`flow/clock_gate.tcl`) runs yosys' `opt_dff` to find the enables, splits the banks into single flops, because `clockgate` counts cells rather than bits, and then runs `clockgate`. The RTL is not changed by this step, so Icarus and Verilator still run it as written. The clock tree step builds a tree below each gate and balances the latency of the gated and ungated sinks itself (CTS-0033). The `-balance_levels` option is obsolete in the installed OpenROAD (CTS-0132).

The gain tables of the loop filter, the monitor's two limits, and the last word and word step of the top level were loaded on every edge with a value that moves only when the word or a gain moves. Each now loads only when its value would change. Every table entry follows its registered gain, and the step is zero once the word holds, so the registers take the same values on the same edges as before, and the enable lets them be gated. The clock tree keeps the stock buffers.

## 4. Attempts

The attempts are given in the table below. Every run is described in the logic power results.

| Attempt | Flops and gates | Power (seq., comb., clock) | Setup slow, fast | Hold slow, fast | Kept |
|---|---|---|---|---|---|
| None (registered datapath) | 1,765 | 16.38 mW (6.77, 2.46, 7.15) | -9.48, -0.15 ns | 0.59, 0.18 ns | |
| Clock gates on enabled banks of eight or more | 1,810 and 57 | 11.32 mW (3.62, 2.19, 5.51) | -9.44, -0.02 ns | 0.52, 0.11 ns | yes |
| As above, tables loaded on change, clkbuf_2 and clkbuf_4 tree | 1,816 and 63 | 8.95 mW (2.99, 2.25, 3.71) | -9.50, +0.46 ns | -0.54, 0.10 ns | tables only |

A tree of clkbuf_2 and clkbuf_4 took the clock group from 5.51 to 3.71 mW but moved the clock's arrival at the flops at slow from about 2.3 to 3.3 ns after the CKFB pin. The paths from Q, whose earliest arrival is 1.0 ns after the pin, then missed hold at slow at seven endpoints by up to 0.54 ns, and the flow's hold repair left them because the same inputs start the paths that miss setup. That tree was not kept. The logic as committed, the gates and the held tables on the stock tree, has not been through the flow, so its power is expected between the last two rows but is not measured.

In the gated run one gate's enable, from the lock detector's history, misses setup at slow by 2.40 ns. Its data path takes 8.0 ns from the history flop's clock pin, the same logic cone that missed by 2.68 ns into the lock detector's run length before gating, and the gate's clock arrives 0.70 ns before the launching flop's. In the last run the worst gate enable was that of the monitor's low limit (-2.74 ns at slow), on the cone of the expected count, which missed by 4.22 ns into the monitor before gating. The worst path of every run is still the one from Q to FINE, which the architecture must settle (note on the proportional path).

The budget of 2.0 mW is not reached. Of the remaining power, most lies in the 649 flops that take CKFB without a gate and in the tree that feeds them. In the power bench's window (FCW 8.0) 517 of them held their output, among them the shadow loop and the delta-sigma, which move on a fractional word. Sharing one sequential multiplier between the calibration and the preload, and dropping the second copies of the status snapshot and the configuration image, were not tried for lack of time.
