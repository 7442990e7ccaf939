* ============================================================================
* ustix_top.spice  Analog top level: six blocks and kit code buffers
* ============================================================================

* The blocks come from the cell netlist that the bench includes first.
* Codes enter on NET_D pins and reach the blocks through kit buffers, and the
* TDC code and feedback clock leave the same way, so the logic's bridges never
* drive or load a block directly.

.subckt ustix_top VDD VDDL VSS REF OUTP OUTN CKFB_D
+ BAND5_D BAND4_D BAND3_D BAND2_D BAND1_D BAND0_D FINE9_D FINE8_D FINE7_D FINE6_D
+ FINE5_D FINE4_D FINE3_D FINE2_D FINE1_D FINE0_D M3_D M2_D M1_D M0_D CSEL3_D CSEL2_D
+ CSEL1_D CSEL0_D FSEL7_D FSEL6_D FSEL5_D FSEL4_D FSEL3_D FSEL2_D FSEL1_D FSEL0_D
+ SYNC_D
+ Q13_D Q12_D Q11_D Q10_D Q9_D Q8_D Q7_D Q6_D Q5_D Q4_D
+ Q3_D Q2_D Q1_D Q0_D RESETB_D CKR_D

* bias and oscillator
Xbias  VDD VSS IBIAS IDAC bias
Xdco   VDD VSS IBIAS IDAC
+ BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 FINE9 FINE8 FINE7 FINE6 FINE5 FINE4
+ FINE3 FINE2 FINE1 FINE0
+ P7 P6 P5 P4 P3 P2 P1 P0 RESETB dco

* divider, DTC and TDC
Xmmd   VDD VSS P0 M3 M2 M1 M0 HOLD DIV mmd
Xdtc   VDD VSS DIV
+ P7 P6 P5 P4 P3 P2 P1 P0 CSEL3 CSEL2 CSEL1
+ CSEL0 FSEL7 FSEL6 FSEL5 FSEL4 FSEL3 FSEL2 FSEL1 FSEL0 FB dtc
Xtdc   VDD VSS REF FB
+ Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6
+ Q5 Q4 Q3 Q2 Q1 Q0 CKR tdc

* SYNC one-shot, cleared by RESETB so that it never starts armed
Xsync  VDD VSS SYNC RESETB DIV CKR HOLD sync

* output buffer
Xout   VDD VSS P0 P4 OUTP OUTN outbuf

* code buffers
Xb_band5   BAND5_D VSS VSS VDDL VDDL BAND5 sky130_fd_sc_hd__buf_2
Xb_band4   BAND4_D VSS VSS VDDL VDDL BAND4 sky130_fd_sc_hd__buf_2
Xb_band3   BAND3_D VSS VSS VDDL VDDL BAND3 sky130_fd_sc_hd__buf_2
Xb_band2   BAND2_D VSS VSS VDDL VDDL BAND2 sky130_fd_sc_hd__buf_2
Xb_band1   BAND1_D VSS VSS VDDL VDDL BAND1 sky130_fd_sc_hd__buf_2
Xb_band0   BAND0_D VSS VSS VDDL VDDL BAND0 sky130_fd_sc_hd__buf_2
Xb_fine9   FINE9_D VSS VSS VDDL VDDL FINE9 sky130_fd_sc_hd__buf_2
Xb_fine8   FINE8_D VSS VSS VDDL VDDL FINE8 sky130_fd_sc_hd__buf_2
Xb_fine7   FINE7_D VSS VSS VDDL VDDL FINE7 sky130_fd_sc_hd__buf_2
Xb_fine6   FINE6_D VSS VSS VDDL VDDL FINE6 sky130_fd_sc_hd__buf_2
Xb_fine5   FINE5_D VSS VSS VDDL VDDL FINE5 sky130_fd_sc_hd__buf_2
Xb_fine4   FINE4_D VSS VSS VDDL VDDL FINE4 sky130_fd_sc_hd__buf_2
Xb_fine3   FINE3_D VSS VSS VDDL VDDL FINE3 sky130_fd_sc_hd__buf_2
Xb_fine2   FINE2_D VSS VSS VDDL VDDL FINE2 sky130_fd_sc_hd__buf_2
Xb_fine1   FINE1_D VSS VSS VDDL VDDL FINE1 sky130_fd_sc_hd__buf_2
Xb_fine0   FINE0_D VSS VSS VDDL VDDL FINE0 sky130_fd_sc_hd__buf_2
Xb_m3      M3_D VSS VSS VDDL VDDL M3 sky130_fd_sc_hd__buf_2
Xb_m2      M2_D VSS VSS VDDL VDDL M2 sky130_fd_sc_hd__buf_2
Xb_m1      M1_D VSS VSS VDDL VDDL M1 sky130_fd_sc_hd__buf_2
Xb_m0      M0_D VSS VSS VDDL VDDL M0 sky130_fd_sc_hd__buf_2
Xb_csel3   CSEL3_D VSS VSS VDDL VDDL CSEL3 sky130_fd_sc_hd__buf_2
Xb_csel2   CSEL2_D VSS VSS VDDL VDDL CSEL2 sky130_fd_sc_hd__buf_2
Xb_csel1   CSEL1_D VSS VSS VDDL VDDL CSEL1 sky130_fd_sc_hd__buf_2
Xb_csel0   CSEL0_D VSS VSS VDDL VDDL CSEL0 sky130_fd_sc_hd__buf_2
Xb_fsel7   FSEL7_D VSS VSS VDDL VDDL FSEL7 sky130_fd_sc_hd__buf_2
Xb_fsel6   FSEL6_D VSS VSS VDDL VDDL FSEL6 sky130_fd_sc_hd__buf_2
Xb_fsel5   FSEL5_D VSS VSS VDDL VDDL FSEL5 sky130_fd_sc_hd__buf_2
Xb_fsel4   FSEL4_D VSS VSS VDDL VDDL FSEL4 sky130_fd_sc_hd__buf_2
Xb_fsel3   FSEL3_D VSS VSS VDDL VDDL FSEL3 sky130_fd_sc_hd__buf_2
Xb_fsel2   FSEL2_D VSS VSS VDDL VDDL FSEL2 sky130_fd_sc_hd__buf_2
Xb_fsel1   FSEL1_D VSS VSS VDDL VDDL FSEL1 sky130_fd_sc_hd__buf_2
Xb_fsel0   FSEL0_D VSS VSS VDDL VDDL FSEL0 sky130_fd_sc_hd__buf_2
Xb_sync    SYNC_D VSS VSS VDDL VDDL SYNC sky130_fd_sc_hd__buf_2
Xb_resetb  RESETB_D VSS VSS VDDL VDDL RESETB sky130_fd_sc_hd__buf_2

* TDC code, received reference and feedback clock buffers
Xb_q13     Q13 VSS VSS VDDL VDDL Q13_D sky130_fd_sc_hd__buf_2
Xb_q12     Q12 VSS VSS VDDL VDDL Q12_D sky130_fd_sc_hd__buf_2
Xb_q11     Q11 VSS VSS VDDL VDDL Q11_D sky130_fd_sc_hd__buf_2
Xb_q10     Q10 VSS VSS VDDL VDDL Q10_D sky130_fd_sc_hd__buf_2
Xb_q9      Q9 VSS VSS VDDL VDDL Q9_D sky130_fd_sc_hd__buf_2
Xb_q8      Q8 VSS VSS VDDL VDDL Q8_D sky130_fd_sc_hd__buf_2
Xb_q7      Q7 VSS VSS VDDL VDDL Q7_D sky130_fd_sc_hd__buf_2
Xb_q6      Q6 VSS VSS VDDL VDDL Q6_D sky130_fd_sc_hd__buf_2
Xb_q5      Q5 VSS VSS VDDL VDDL Q5_D sky130_fd_sc_hd__buf_2
Xb_q4      Q4 VSS VSS VDDL VDDL Q4_D sky130_fd_sc_hd__buf_2
Xb_q3      Q3 VSS VSS VDDL VDDL Q3_D sky130_fd_sc_hd__buf_2
Xb_q2      Q2 VSS VSS VDDL VDDL Q2_D sky130_fd_sc_hd__buf_2
Xb_q1      Q1 VSS VSS VDDL VDDL Q1_D sky130_fd_sc_hd__buf_2
Xb_q0      Q0 VSS VSS VDDL VDDL Q0_D sky130_fd_sc_hd__buf_2
Xb_ckfb   FB VSS VSS VDDL VDDL CKFB_D sky130_fd_sc_hd__buf_2
Xb_ckr    CKR VSS VSS VDDL VDDL CKR_D sky130_fd_sc_hd__buf_2

* estimated wire loads between blocks
Cw_div   DIV   VSS 4f
Cw_fb    FB    VSS 6f
Cw_sync  SYNC  VSS 2f
Xphase   VSS P7 P6 P5 P4 P3 P2 P1 P0 phase_load

.ends
