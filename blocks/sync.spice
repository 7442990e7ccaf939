* ============================================================================
* sync.spice  SYNC one-shot, divider restart on a reference edge
* ============================================================================

* HOLD drives the divider's SYNC pin. The divider samples that pin on its own
* clock, so its sampler retimes the release to P0 and no kit flop loads a DCO
* phase, which would skew the phase spacing.
.subckt sync VDD VSS SYNC RESETB DIV CKR HOLD

* ----------------------------------------------------------------------------
* Arm on the logic's pulse
* ----------------------------------------------------------------------------
Xarm    SYNC VDD clear_n VSS VSS VDD VDD armed      sky130_fd_sc_hd__dfrtp_1  $ edge-set, so the pulse width does not matter; reset from power-up
Xclear  release RESETB VSS VSS VDD VDD clear_n      sky130_fd_sc_hd__and2b_1  $ RESETB or the release clears the arm
Xhold   release armed VSS VSS VDD VDD HOLD          sky130_fd_sc_hd__and2b_1  $ the release drops HOLD through one gate, not the arm flop's reset
Cw_hold HOLD VSS 2f

* ----------------------------------------------------------------------------
* Halt seen at the divider output
* ----------------------------------------------------------------------------
Xdivrx  DIV VSS VSS VDD VDD div_k                   sky130_fd_sc_hd__buf_1    $ one small pin on DIV, which also clocks the DTC
Xseen   div_k HOLD RESETB VSS VSS VDD VDD seen      sky130_fd_sc_hd__dfrtp_1  $ samples HOLD at the same DIV edge as the divider
Xhalted div_k seen RESETB VSS VSS VDD VDD halted    sky130_fd_sc_hd__dfrtn_1  $ falling DIV, the divider is held from the next CK edge

* ----------------------------------------------------------------------------
* Release on the next reference edge
* ----------------------------------------------------------------------------
* The release clears the arm, and the chain then empties through its own
* clocks in one DIV cycle and one reference edge. No flop resets itself, so
* the reset needs no delay cell as a flop-based PFD would.
Xrelease CKR halted RESETB VSS VSS VDD VDD release   sky130_fd_sc_hd__dfrtp_1  $ no reference edge is taken before DIV has fallen

.ends sync
