USTIX SYNC one-shot bench, divider restart on a reference edge at two reference phases 0.43 periods apart

* ============================================================================
* sync.sp  SYNC one-shot with the divider, pause and restart count
* ============================================================================

.param vhalf={vdd/2}
.param tck=1.666667n
.param tref=10n
.param ckr_phase=0

* ----------------------------------------------------------------------------
* Supplies and static codes
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vss   vss  0 0

* modulus 6, so DIV runs at the reference rate before the restart
Vlo   lo_s 0 0
Vhi   hi_s 0 {vdd}
Xbm3  lo_s vss vss vdd vdd m3 sky130_fd_sc_hd__buf_2
Xbm2  hi_s vss vss vdd vdd m2 sky130_fd_sc_hd__buf_2
Xbm1  hi_s vss vss vdd vdd m1 sky130_fd_sc_hd__buf_2
Xbm0  lo_s vss vss vdd vdd m0 sky130_fd_sc_hd__buf_2

Vrst  resetb_s 0 pwl(0 0 2.5n 0 2.6n {vdd})
Xbrst resetb_s vss vss vdd vdd resetb sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* P0 at 600 MHz from a ring-like source, with the loop's loads on it
* ----------------------------------------------------------------------------
* The lowest DCO frequency gives the longest pause in reference periods,
* because the halt and the restart take a fixed number of P0 cycles.
* The series resistor stands for a starved ring stage, so the edge into the
* divider's receiver is about 100 ps as in the top level.
Vck   ck_s 0 pulse(0 {vdd} 0.3n 60p 60p {tck/2-60p} {tck})
Rck   ck_s p0 2k
Cw_p0 p0 vss 5f
Xdtc0 vdd vss p0 dtc0 phase_rx
Xobp  vdd vss p0 obp  phase_rx

* ----------------------------------------------------------------------------
* Received reference through a kit buffer, as the TDC gives CKR
* ----------------------------------------------------------------------------
* The second run moves the reference by 0.43 of its period, not half, so
* that the release falls at another point of the P0 cycle.
Vref  ref_s 0 pulse(0 {vdd} {1n+ckr_phase*0.43*tref} 80p 80p {tref/2-80p} {tref})
Xbref ref_s vss vss vdd vdd ckr sky130_fd_sc_hd__buf_2
Cw_ckr ckr vss 5f

* ----------------------------------------------------------------------------
* Divider and one-shot under test
* ----------------------------------------------------------------------------
Xmmd   vdd vss p0 m3 m2 m1 m0 hold div mmd
Xdut   vdd vss sync resetb div ckr hold sync
Xdtcd  vdd vss div dtcd phase_rx
Cw_div div vss 4f

* ----------------------------------------------------------------------------
* Logic's SYNC pulse
* ----------------------------------------------------------------------------
* DIV edges are counted from the reset release. The pulse is launched 2 ns
* after the third, as CKFB and the logic would launch it, and lasts one DIV
* cycle. The run stops 2 ns after the sixth, one whole cycle after the
* restart. A second pulse while RESETB is low must leave the one-shot clear.
Vreq  req_s   0 pwl(0 0 2.7n 0 2.8n {vdd})
Vearly early_s 0 pwl(0 0 0.5n 0 0.6n {vdd} 1.9n {vdd} 2n 0)
Aadc  [div req_s early_s] [div_d req early] adc
Aq1   req div_d null null q1 q1_n dff
Aq2   q1  div_d null null q2 q2_n dff
Aq3   q2  div_d null null q3 q3_n dff
Aq4   q3  div_d null null q4 q4_n dff
Aq5   q4  div_d null null q5 q5_n dff
Aq6   q5  div_d null null q6 q6_n dff
Apul  [q3 q4_n] pulse and
Aany  [pulse early] sync_d or
Adac  [sync_d q6] [sync_a done] dac
Xbsync sync_a vss vss vdd vdd sync sky130_fd_sc_hd__buf_2
Cw_sync sync vss 2f

.model adc  adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model dac  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p)
.model dff  d_dff(clk_delay=2n set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0)
.model and  d_and(rise_delay=1p fall_delay=1p)
.model or   d_or(rise_delay=1p fall_delay=1p)

.options method=trap klu
.csparam vhalf={vhalf}

* ----------------------------------------------------------------------------
* Runs, one for each reference phase
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* XSPICE devices would cut trtol to 1 and double the time points
set xtrtol=7

foreach phase 0 1
  alterparam ckr_phase = $phase
  reset
  stop when v(done) > $&vhalf
  tran 10p 90n 0 50p
  wrdata sync_{$phase}.dat v(p0) v(ckr) v(div) v(sync) v(hold) v(resetb) v(xmmd.halt) v(xdut.halted)
  delete all
  destroy all
end
.endc

.end
