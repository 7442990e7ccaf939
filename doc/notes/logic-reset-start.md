# Logic in d_cosim: outputs before the first clock edge

## 1. Design

At reset every code that starts an analog block must take its preset asynchronously: M at 10 for the MMD, CSEL 8 and FSEL 0 for the DTC (a residue of zero), and FINE at FINE_PRESET for the DCO. CKFB exists only once the DCO, MMD and DTC run, so these codes must be right before the first CKFB edge.

## 2. What was seen

In the first co-simulation smoke deck, with RESETB low from time zero, CODE read 0 until the first CKFB edge and 7 after it. The flops had not been reset by the asynchronous reset at time zero.

## 3. Cause

Verilator is a two-state simulator that starts every flop at zero, and it sees no falling edge on an input that is already low at its first evaluation. A flop with `negedge RESETB` in its sensitivity list is therefore reset only at the next CKFB edge. With M coded only by its register, the MMD would have seen a modulus of 0 at start, so the loop deck could not have started.

## 4. Fix

M, CSEL, FSEL and FINE leave `ustix_logic` through a multiplexer selected by the synchronised reset release (`run`), which gives the preset by level while reset is asserted, whatever state the registers hold. The select changes only once, two CKFB edges after RESETB rises, so it adds no glitch during operation. The smoke deck checks the presets at reset, and the behavioural loop bench checks that no output is unknown at reset in Icarus.

The host registers meet the same limit. In a two-state simulator they take their reset values only at an HCLK edge while HRESETB is low, and before that edge they read zero. `register_sources` in `ustix/cosim.py` therefore gives HCLK one rising edge with HRESETB low before the first access, and a deck that drives HRESETB itself must do the same.
