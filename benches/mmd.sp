USTIX divider bench, moduli 5 to 10 on the DCO at its lowest and highest setting

* ============================================================================
* mmd.sp  Divider moduli, SYNC restart, start-up and supply current
* ============================================================================

.param vhalf={vdd/2}

* ----------------------------------------------------------------------------
* Supplies, bias and DCO codes through kit buffers
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vmmd  vmmd 0 {vdd}
Vss   vss  0 0

Xbias vdd vss ibias idac bias

* every BAND bit shares one buffer and every FINE bit another, since the
* bench only needs all-zero and all-one codes
Vband band_s 0 0
Vfine fine_s 0 0
Xbband band_s vss vss vdd vdd band sky130_fd_sc_hd__buf_2
Xbfine fine_s vss vss vdd vdd fine sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* DCO with its loop loads, P0 into the divider
* ----------------------------------------------------------------------------
Xdco vdd vss ibias idac band band band band band band fine fine fine fine fine fine fine fine
+ fine fine p7 p6 p5 p4 p3 p2 p1 p0 vdd dco
Xdtc0 vdd vss p0 dtc0 phase_rx
Xdtc1 vdd vss p1 dtc1 phase_rx
Xdtc2 vdd vss p2 dtc2 phase_rx
Xdtc3 vdd vss p3 dtc3 phase_rx
Xdtc4 vdd vss p4 dtc4 phase_rx
Xdtc5 vdd vss p5 dtc5 phase_rx
Xdtc6 vdd vss p6 dtc6 phase_rx
Xdtc7 vdd vss p7 dtc7 phase_rx
Xobp  vdd vss p0 obp  phase_rx
Xobn  vdd vss p4 obn  phase_rx

* start state of a running ring
.ic v(p0)={vdd} v(p5)={vdd} v(p6)={vdd} v(p7)={vdd} v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0

* ----------------------------------------------------------------------------
* Divider under test, DIV into a 1/2 inverter like the DTC input
* ----------------------------------------------------------------------------
Xdut   vmmd vss p0 m3 m2 m1 m0 sync div mmd
Xdtcd  vdd vss div dtcd phase_rx
Cw_div div vss 5f

* illegal start state: both prescaler flops set, swallow and both hold flops
* set, the counter past its range, SYNC latched and the modulus register cleared
.ic v(xdut.a)={vdd} v(xdut.b)={vdd} v(xdut.swallow)={vdd} v(xdut.hold1)={vdd} v(xdut.hold2)={vdd}
.ic v(xdut.cnt0)={vdd} v(xdut.cnt1)={vdd} v(xdut.last)={vdd} v(xdut.sync_r)={vdd}
.ic v(xdut.m3r)=0 v(xdut.m1r)=0 v(xdut.m0r)=0

* ----------------------------------------------------------------------------
* Modulus sequence, one table entry a DIV cycle
* ----------------------------------------------------------------------------
* A ripple counter of DIV rising edges indexes the table, and the codes settle
* about 0.7 ns after DIV rises, as the logic's would. Entry k is the modulus
* latched at DIV edge k, counted from the first edge. Vmode selects the half
* of the table that each run reads.
*   lowest setting   0-2 start-up, 3-7 every modulus once, 8 sets SYNC,
*                    9 halted, 10-11 after the restart
*   highest setting  0-2 start-up, 3-39 every transition between moduli 5 to
*                    10 in a de Bruijn order, 40 sets SYNC, 41 halted,
*                    42-43 after the restart
Vmode mode_a 0 0
Aadiv [div mode_a] [div_d mode] adc
Apull one pullup
Acnt0 one div_d  null null cnt0 cnt0_n tff
Acnt1 one cnt0_n null null cnt1 cnt1_n tff
Acnt2 one cnt1_n null null cnt2 cnt2_n tff
Acnt3 one cnt2_n null null cnt3 cnt3_n tff
Acnt4 one cnt3_n null null cnt4 cnt4_n tff
Acnt5 one cnt4_n null null cnt5 cnt5_n tff
Alutm3   [cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 mode] m3_d     lut_m3
Alutm2   [cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 mode] m2_d     lut_m2
Alutm1   [cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 mode] m1_d     lut_m1
Alutm0   [cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 mode] m0_d     lut_m0
Alutsync [cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 mode] sync_req lut_sync
Alutend  [cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 mode] table_end lut_end
Adac [m3_d m2_d m1_d m0_d sync_d table_end] [m3_a m2_a m1_a m0_a sync_a done] dac
Xbm3   m3_a   vss vss vdd vdd m3   sky130_fd_sc_hd__buf_2
Xbm2   m2_a   vss vss vdd vdd m2   sky130_fd_sc_hd__buf_2
Xbm1   m1_a   vss vss vdd vdd m1   sky130_fd_sc_hd__buf_2
Xbm0   m0_a   vss vss vdd vdd m0   sky130_fd_sc_hd__buf_2
Xbsync sync_a vss vss vdd vdd sync sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* SYNC, set by the table and released 16 CK cycles later
* ----------------------------------------------------------------------------
* The release is taken on a CK falling edge so that SYNC falls mid-cycle at
* every clock rate, away from the CK rising edge that samples it.
Aadck [p0] [ck_d] adc
Ackn  ck_d ck_n inv
Ahold [sync_d release_n] hold and
Arel  release release_n inv
Aset  [sync_req hold] sync_next or
Async sync_next ck_n null null sync_d sync_dn dff
Atck0 one ck_d   null sync_dn tck0 tck0_n tff
Atck1 one tck0_n null sync_dn tck1 tck1_n tff
Atck2 one tck1_n null sync_dn tck2 tck2_n tff
Atck3 one tck2_n null sync_dn tck3 tck3_n tff
Atck4 one tck3_n null sync_dn release tck4_n tff

.model adc      adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model dac      dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p)
.model pullup   d_pullup(load=0)
.model tff      d_tff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0)
.model dff      d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0)
.model inv      d_inverter(rise_delay=1p fall_delay=1p)
.model and      d_and(rise_delay=1p fall_delay=1p)
.model or       d_or(rise_delay=1p fall_delay=1p)
.model lut_m3   d_lut(rise_delay=500p fall_delay=500p table_values="00001011000100000000000000000000000000000000000000000000000000000000000001010100001010100101011111111110000100000000000000000000")
.model lut_m2   d_lut(rise_delay=500p fall_delay=500p table_values="11110100111011111111111111111111111111111111111111111111111111111111111110101011110101011010100000000001111011111111111111111111")
.model lut_m1   d_lut(rise_delay=500p fall_delay=500p table_values="11101100011101111111111111111111111111111111111111111111111111111110010100000111110101111010110000100110011101111111111111111111")
.model lut_m0   d_lut(rise_delay=500p fall_delay=500p table_values="11110010110011111111111111111111111111111111111111111111111111111111101110111000100010011011100010011001110011111111111111111111")
.model lut_sync d_lut(rise_delay=500p fall_delay=500p table_values="00000000100000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000100000000000000000000000")
.model lut_end  d_lut(rise_delay=1p fall_delay=1p table_values="00000000000001111111111111111111111111111111111111111111111111110000000000000000000000000000000000000000000001111111111111111111")

.options method=trap klu
.csparam vdd_value={vdd}
.csparam vhalf={vhalf}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* XSPICE devices would cut trtol to 1 and triple the time points
set xtrtol=7
save v(p0) v(div) v(m3) v(m2) v(m1) v(m0) v(sync) v(vmmd) i(vmmd) v(done)

* lowest setting, BAND 0 and FINE 0, to the end of its table
stop when v(done) > $&vhalf
tran 10p 600n 0 75p
wrdata mmd_low.dat v(p0) v(div) v(m3) v(m2) v(m1) v(m0) v(sync) v(vmmd) i(vmmd)
delete all

* highest setting, BAND 63 and FINE 1023
alter vband dc = $&vdd_value
alter vfine dc = $&vdd_value
alter vmode dc = $&vdd_value

* The step limit is set to T/35 from a short run, because the highest
* setting spans 0.84 to 1.4 GHz over the corners and crossings. The run is
* 12 ns long so that the fifth P0 edge comes within it at the slow and cold
* crossing, where a failed measure voids the run.
tran 10p 12n 0 15p
let edge_a = -1
let edge_b = -1
meas tran edge_a when v(p0)=$&vhalf rise=2 > probe.txt
meas tran edge_b when v(p0)=$&vhalf rise=5 > probe.txt
let tmax = 15e-12
if edge_a > 0 & edge_b > edge_a
  let tmax = (edge_b - edge_a)/105
end
stop when v(done) > $&vhalf
tran 10p 600n 0 $&tmax
wrdata mmd_high.dat v(p0) v(div) v(m3) v(m2) v(m1) v(m0) v(sync) v(vmmd) i(vmmd)
.endc

.end
