* ============================================================================
* tdc.spice  Delay-line TDC with flop bank and retiming
* ============================================================================

.include ../build/xschem/tdc_rx.spice
.include ../build/xschem/tdc_split.spice
.include ../build/xschem/tdc_stage.spice
.include ../build/xschem/tdc_load.spice
.include ../build/xschem/tdc_drv.spice
.include ../build/xschem/tdc_flop.spice
.include ../build/xschem/tdc_latch.spice
.include ../build/xschem/tdc_delay.spice
.include ../build/xschem/tdc_ckbuf.spice

.subckt tdc VDD VSS REF FB Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 CKR

* ----------------------------------------------------------------------------
* Receivers
* ----------------------------------------------------------------------------
Xrx_ref  VDD VSS REF RR             tdc_rx       $ REF from 50 ohm, input stage 2/4.4 for a small slew error
Xrx_fb   VDD VSS FB  FR             tdc_rx       $ replica of the REF receiver, same load
Xckbuf   VDD VSS RR  CKR            tdc_ckbuf    $ CKR to the window timer, 1/2.2 output
Xdelay   VDD VSS FR  P   PB         tdc_delay    $ retiming pulse, input equal to the CKR buffer

* ----------------------------------------------------------------------------
* Line start
* ----------------------------------------------------------------------------
Xsp_ref  VDD VSS RR  SRA SRB        tdc_split    $ same splitter as on FB
Xst_ref  VDD VSS SRA SRB T0A  T0B   tdc_stage    $ aligns T0A and T0B before the first tap

* ----------------------------------------------------------------------------
* Delay line
* ----------------------------------------------------------------------------
* Taps 1 to 14
Xs1      VDD VSS T0A  T0B  T1A  T1B   tdc_stage
Xs2      VDD VSS T1A  T1B  T2A  T2B   tdc_stage
Xs3      VDD VSS T2A  T2B  T3A  T3B   tdc_stage
Xs4      VDD VSS T3A  T3B  T4A  T4B   tdc_stage
Xs5      VDD VSS T4A  T4B  T5A  T5B   tdc_stage
Xs6      VDD VSS T5A  T5B  T6A  T6B   tdc_stage
Xs7      VDD VSS T6A  T6B  T7A  T7B   tdc_stage
Xs8      VDD VSS T7A  T7B  T8A  T8B   tdc_stage
Xs9      VDD VSS T8A  T8B  T9A  T9B   tdc_stage
Xs10     VDD VSS T9A  T9B  T10A T10B  tdc_stage
Xs11     VDD VSS T10A T10B T11A T11B  tdc_stage
Xs12     VDD VSS T11A T11B T12A T12B  tdc_stage
Xs13     VDD VSS T12A T12B T13A T13B  tdc_stage
Xs14     VDD VSS T13A T13B T14A T14B  tdc_stage

* Dummy stage
Xs15     VDD VSS T14A T14B T15A T15B  tdc_stage  $ loads T14 like the other taps

* ----------------------------------------------------------------------------
* FB clock path
* ----------------------------------------------------------------------------
* Four stages and the clock driver equal 7.5 taps of the line less the flops'
* sampling delay, so zero skew sits at mid code. The driver stands in for three
* of the seven stages, which saves a replica driver and its dummy clock load
* on the REF side.
Xsp_fb   VDD VSS FR  SFA SFB        tdc_split    $ same splitter as on REF

* Replica stages with flop loads
* The stages equal the line's, and each output carries one dummy flop input
* a side, as a tap does.
Xc1      VDD VSS SFA  SFB  C1A  C1B   tdc_stage
Xlc1a    VDD VSS C1A               tdc_load
Xlc1b    VDD VSS C1B               tdc_load
Xc2      VDD VSS C1A  C1B  C2A  C2B   tdc_stage
Xlc2a    VDD VSS C2A               tdc_load
Xlc2b    VDD VSS C2B               tdc_load
Xc3      VDD VSS C2A  C2B  C3A  C3B   tdc_stage
Xlc3a    VDD VSS C3A               tdc_load
Xlc3b    VDD VSS C3B               tdc_load
Xc4      VDD VSS C3A  C3B  C4A  C4B   tdc_stage
Xlc4a    VDD VSS C4A               tdc_load
Xlc4b    VDD VSS C4B               tdc_load

* Clock driver
Xdr_ck   VDD VSS C4B CK             tdc_drv      $ 14 flop clocks, about 60 fF with wire
Xdr_ckb  VDD VSS C4A CKB            tdc_drv      $ keeps C4A loaded as C4B

* ----------------------------------------------------------------------------
* Flop bank
* ----------------------------------------------------------------------------
* The rising side of each tap goes to INP, B on odd taps and A on even ones.
* Flop and latch sizes are set in their leaf cells.
Xf1      VDD VSS CK  T1B  T1A   D1   DB1   tdc_flop
Xf2      VDD VSS CK  T2A  T2B   D2   DB2   tdc_flop
Xf3      VDD VSS CK  T3B  T3A   D3   DB3   tdc_flop
Xf4      VDD VSS CK  T4A  T4B   D4   DB4   tdc_flop
Xf5      VDD VSS CK  T5B  T5A   D5   DB5   tdc_flop
Xf6      VDD VSS CK  T6A  T6B   D6   DB6   tdc_flop
Xf7      VDD VSS CK  T7B  T7A   D7   DB7   tdc_flop
Xf8      VDD VSS CK  T8A  T8B   D8   DB8   tdc_flop
Xf9      VDD VSS CK  T9B  T9A   D9   DB9   tdc_flop
Xf10     VDD VSS CK  T10A T10B  D10  DB10  tdc_flop
Xf11     VDD VSS CK  T11B T11A  D11  DB11  tdc_flop
Xf12     VDD VSS CK  T12A T12B  D12  DB12  tdc_flop
Xf13     VDD VSS CK  T13B T13A  D13  DB13  tdc_flop
Xf14     VDD VSS CK  T14A T14B  D14  DB14  tdc_flop

* ----------------------------------------------------------------------------
* Retiming rank
* ----------------------------------------------------------------------------
Xr1      VDD VSS P   PB  DB1   Q0      tdc_latch
Xr2      VDD VSS P   PB  DB2   Q1      tdc_latch
Xr3      VDD VSS P   PB  DB3   Q2      tdc_latch
Xr4      VDD VSS P   PB  DB4   Q3      tdc_latch
Xr5      VDD VSS P   PB  DB5   Q4      tdc_latch
Xr6      VDD VSS P   PB  DB6   Q5      tdc_latch
Xr7      VDD VSS P   PB  DB7   Q6      tdc_latch
Xr8      VDD VSS P   PB  DB8   Q7      tdc_latch
Xr9      VDD VSS P   PB  DB9   Q8      tdc_latch
Xr10     VDD VSS P   PB  DB10  Q9      tdc_latch
Xr11     VDD VSS P   PB  DB11  Q10     tdc_latch
Xr12     VDD VSS P   PB  DB12  Q11     tdc_latch
Xr13     VDD VSS P   PB  DB13  Q12     tdc_latch
Xr14     VDD VSS P   PB  DB14  Q13     tdc_latch

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_rr     RR   VSS 2f
Cw_fr     FR   VSS 2f
Cw_t0a    T0A  VSS 1f
Cw_t0b    T0B  VSS 1f
Cw_ck     CK   VSS 20f      $ clock spine along 14 flops
Cw_t1a    T1A  VSS 1f
Cw_t1b    T1B  VSS 1f
Cw_t2a    T2A  VSS 1f
Cw_t2b    T2B  VSS 1f
Cw_t3a    T3A  VSS 1f
Cw_t3b    T3B  VSS 1f
Cw_t4a    T4A  VSS 1f
Cw_t4b    T4B  VSS 1f
Cw_t5a    T5A  VSS 1f
Cw_t5b    T5B  VSS 1f
Cw_t6a    T6A  VSS 1f
Cw_t6b    T6B  VSS 1f
Cw_t7a    T7A  VSS 1f
Cw_t7b    T7B  VSS 1f
Cw_t8a    T8A  VSS 1f
Cw_t8b    T8B  VSS 1f
Cw_t9a    T9A  VSS 1f
Cw_t9b    T9B  VSS 1f
Cw_t10a   T10A VSS 1f
Cw_t10b   T10B VSS 1f
Cw_t11a   T11A VSS 1f
Cw_t11b   T11B VSS 1f
Cw_t12a   T12A VSS 1f
Cw_t12b   T12B VSS 1f
Cw_t13a   T13A VSS 1f
Cw_t13b   T13B VSS 1f
Cw_t14a   T14A VSS 1f
Cw_t14b   T14B VSS 1f
Cw_c1a    C1A  VSS 1f
Cw_c1b    C1B  VSS 1f
Cw_c2a    C2A  VSS 1f
Cw_c2b    C2B  VSS 1f
Cw_c3a    C3A  VSS 1f
Cw_c3b    C3B  VSS 1f
Cw_c4a    C4A  VSS 1f
Cw_c4b    C4B  VSS 1f

* Pulse spines along 14 latches
Cw_p      P    VSS 15f
Cw_pb     PB   VSS 15f

* CKR to the block edge
Cw_ckr    CKR  VSS 5f

.ends tdc
