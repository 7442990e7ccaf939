bias generator start-up and output currents
* ============================================================================
* bias.sp  Bias start-up from a supply ramp, output currents
* ============================================================================

* ----------------------------------------------------------------------------
* Start-up bench: 1 us supply ramp, DCO-like diode loads
* ----------------------------------------------------------------------------

Vdd       VDD        0 pwl(0 0 1u {vdd})
Xdut      VDD        0 IBIAS IDAC bias

Vibias    IBIAS      LOAD_BIAS 0
Vidac     IDAC       LOAD_DAC  0
Xload_bias LOAD_BIAS LOAD_BIAS 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
Xload_dac  LOAD_DAC  LOAD_DAC  0 0 sky130_fd_pr__nfet_01v8 W=4 L=1

* ----------------------------------------------------------------------------
* Fast start-up bench: 10 ns supply ramp, same loads
* ----------------------------------------------------------------------------

Vquick    VDD_QUICK  0 pwl(0 0 10n {vdd})
Xquick    VDD_QUICK  0 QUICK_BIAS QUICK_DAC bias

Vquick_bias QUICK_BIAS LOAD_QUICK_BIAS 0
Vquick_dac  QUICK_DAC  LOAD_QUICK_DAC  0
Xload_quick_bias LOAD_QUICK_BIAS LOAD_QUICK_BIAS 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
Xload_quick_dac  LOAD_QUICK_DAC  LOAD_QUICK_DAC  0 0 sky130_fd_pr__nfet_01v8 W=4 L=1

* ----------------------------------------------------------------------------
* Output bench: both outputs forced over the DCO's load range
* ----------------------------------------------------------------------------

Vhold     VDD_HOLD   0 {vdd}
Xhold     VDD_HOLD   0 OUT_BIAS OUT_DAC bias

Vout_bias OUT_BIAS   FORCE 0
Vout_dac  OUT_DAC    FORCE 0
Vforce    FORCE      0 0.7

* An idle event-driven instance. With one in the deck, ngspice solves each DC
* sweep point from the point before. Without one, the kit's HSPICE
* compatibility makes it solve every point from scratch, so the supply ramp
* below was not quasi-static and fell into gmin stepping.
Asweep    SWEEP_IDLE sweep_pullup
.model sweep_pullup d_pullup(load=0)

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* keeps trtol at 7 with the event-driven instance in the deck
set xtrtol=7

* supply ramps
tran 2n 6u
wrdata bias_tran.dat v(vdd) i(vibias) i(vidac) i(vdd)
wrdata bias_quick.dat v(vdd_quick) i(vquick_bias) i(vquick_dac) i(vquick)

* quasi-static ramp, each point starts from the one before
let supply = v(vdd)[length(v(vdd)) - 1]
dc vdd 0 $&supply 0.01
wrdata bias_ramp.dat i(vibias) i(vidac)

* output compliance
dc vforce 0.5 0.9 0.01
wrdata bias_load.dat i(vout_bias) i(vout_dac)
.endc

.end
