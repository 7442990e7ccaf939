* ============================================================================
* mmd.spice  Multi-modulus divider, moduli 4 to 11
* ============================================================================

.include ../build/xschem/phase_rx.spice
.include ../build/xschem/mmd_tspc.spice
.include ../build/xschem/mmd_dff.spice
.include ../build/xschem/mmd_inv.spice
.include ../build/xschem/mmd_clkinv.spice
.include ../build/xschem/mmd_ckdiv.spice
.include ../build/xschem/mmd_divbuf.spice
.include ../build/xschem/mmd_buf.spice
.include ../build/xschem/mmd_nand2.spice
.include ../build/xschem/mmd_nand3.spice
.include ../build/xschem/mmd_nor2.spice
.include ../build/xschem/mmd_nor3.spice
.include ../build/xschem/mmd_xor2.spice

* M2 is not read: for moduli 4 to 11 it always equals the complement of M3.
.subckt mmd VDD VSS CK M3 M2 M1 M0 SYNC DIV

* ----------------------------------------------------------------------------
* Clock entry
* ----------------------------------------------------------------------------
Xrx     VDD VSS CK ckb               phase_rx     $ the one shared phase load
Xckdrv  VDD VSS ckb cki              mmd_clkinv   $ fanout 4 into six TSPC clocks
Xckdiv  VDD VSS ckb ckd              mmd_ckdiv    $ own driver for the DIV flop, shortens clock-to-output
Cw_cki  cki VSS 8f
Cw_ckd  ckd VSS 2f

* ----------------------------------------------------------------------------
* Full-rate prescaler, divides by 2, or by 3 once when swallow is set
* ----------------------------------------------------------------------------
* Every TSPC flop in the divider is one leaf, sized for 2 GHz at the fast
* corner. The gates are minimum and get one fast cycle to settle.
Xa      VDD VSS a_d cki a a_n        mmd_tspc
Xa_d    VDD VSS a b halt a_d         mmd_nor3
Xb      VDD VSS b_d cki b b_n        mmd_tspc
Xb_d    VDD VSS a_n swallow_n b_d    mmd_nor2

* Swallow is sampled on CK at the half-rate edge that opens the last period,
* long before that edge moves the counter, so no path from the half-rate
* flops has to settle within one fast cycle.
Xswl    VDD VSS swallow_d cki swallow swallow_n mmd_tspc

* ----------------------------------------------------------------------------
* Half-rate counter, clocked by the prescaler output
* ----------------------------------------------------------------------------
Xckh    VDD VSS a ckh                mmd_buf      $ two stages into three static flop clocks
Cw_ckh  ckh VSS 3f

* Half-rate count
* The flops are static because the half-rate clock stops during a halt.
* Gates are minimum from here on and get two fast cycles to settle.
Xcnt0   VDD VSS cnt0_d ckh cnt0 cnt0_n        mmd_dff
Xcnt0_d VDD VSS last cnt0 cnt0_d              mmd_nor2
Xcnt1   VDD VSS cnt1_d ckh cnt1 cnt1_n        mmd_dff
Xcnt1_x VDD VSS cnt1 cnt0_n cnt1_x            mmd_xor2
Xcnt1_d VDD VSS last cnt1_x cnt1_d            mmd_nor2

* last period when the count equals K - 2 = {M3, M1}, or after one period when SYNC was seen
Xeq1    VDD VSS cnt1 m3r eq1_x                mmd_xor2
Xeq0    VDD VSS cnt0 m1r eq0_x                mmd_xor2
Xeq     VDD VSS eq1_x eq0_x eq                mmd_nor2
Xend_n  VDD VSS eq sync_r end_n               mmd_nor2
Xlast_d VDD VSS last end_n last_d             mmd_nor2     $ never two last periods in a row
Xlast   VDD VSS last_d ckh last last_n        mmd_dff

* swallow one fast cycle in the last period when M0 is set
Xlast_i VDD VSS last_d last_d_n               mmd_inv
Xswl_d  VDD VSS last_d_n m0r_n sync_r swallow_d mmd_nor3

* ----------------------------------------------------------------------------
* Output, launched with the half-rate edge that opens a cycle, three CK high
* ----------------------------------------------------------------------------
* Start gates, minimum
Xstartn VDD VSS last a_d start_n              mmd_nand2
Xstart  VDD VSS start_n start                 mmd_inv

* Hold and output flops
Xhold1  VDD VSS start cki hold1 hold1_n       mmd_tspc
Xhold2  VDD VSS hold1 cki hold2 hold2_n       mmd_tspc
Xdiv_d  VDD VSS start_n hold1_n hold2_n div_d mmd_nand3    $ one fast cycle to settle
Xdiv    VDD VSS div_d ckd div_r div_n         mmd_tspc     $ div_r clocks the modulus register
Xdrv    VDD VSS div_n DIV                     mmd_divbuf   $ one stage from the flop keeps clock-to-output short
Cw_divr div_r VSS 3f

* ----------------------------------------------------------------------------
* Modulus and SYNC register, loaded at the DIV rising edge
* ----------------------------------------------------------------------------
* Static flops hold the code for a whole cycle and any halt.
Xm3     VDD VSS M3 div_r m3r m3r_n            mmd_dff
Xm1     VDD VSS M1 div_r m1r m1r_n            mmd_dff
Xm0     VDD VSS M0 div_r m0r m0r_n            mmd_dff
Xsync   VDD VSS SYNC div_r sync_r sync_r_n    mmd_dff

* ----------------------------------------------------------------------------
* Halt, from the last period of a SYNC cycle until SYNC is seen low on CK
* ----------------------------------------------------------------------------
Xsyncs  VDD VSS SYNC cki sync_s sync_s_n      mmd_tspc     $ samples SYNC on CK
Xhalt   VDD VSS sync_s_n sync_r_n last_n halt mmd_nor3     $ minimum gate

.ends mmd
