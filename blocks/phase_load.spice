* ============================================================================
* phase_load.spice  Wire load on the DCO phases at the top level
* ============================================================================

* The DCO bench and the top level both place this subcircuit on P[7:0], so
* the band edges that the bench reports are those of the loop.

.subckt phase_load VSS P7 P6 P5 P4 P3 P2 P1 P0
Cw_p0 P0 VSS 5f
Cw_p1 P1 VSS 5f
Cw_p2 P2 VSS 5f
Cw_p3 P3 VSS 5f
Cw_p4 P4 VSS 5f
Cw_p5 P5 VSS 5f
Cw_p6 P6 VSS 5f
Cw_p7 P7 VSS 5f
.ends phase_load
