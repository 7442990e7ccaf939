* ============================================================================
* bias.spice  Constant-gm bias generator for the DCO
* ============================================================================

.include ../build/xschem/bias_core.spice
.include ../build/xschem/bias_mirror.spice

.subckt bias VDD VSS IBIAS IDAC

* Core and start-up
Xcore  VDD VSS PG VC bias_core          $ 10 uA a branch, starts from VDD alone

* 4:1 output mirrors, 40 uA
Xibias VDD VSS PG VC IBIAS bias_mirror
Xidac  VDD VSS PG VC IDAC  bias_mirror

* Estimated wire loads
Cw_pg    PG    VSS 10f
Cw_vc    VC    VSS 10f
Cw_ibias IBIAS VSS 20f
Cw_idac  IDAC  VSS 20f

.ends
