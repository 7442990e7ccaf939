USTIX DTC bench, coarse steps, fine range and INL at 700 MHz

* ============================================================================
* dtc.sp  Coarse steps, fine range, INL and supply current
* ============================================================================

.param tper=1.428571e-09
.param tedge=40p
.param tstart=2.000e-09
.param tdiv={5*tper}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vdtc vdtc 0 {vdd}
Vss  vss  0 0

* ----------------------------------------------------------------------------
* Eight phases at 700 MHz through kit buffers
* ----------------------------------------------------------------------------
Vp0 src0 0 pulse(0 {vdd} {tstart+0*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
Vp1 src1 0 pulse(0 {vdd} {tstart+1*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
Vp2 src2 0 pulse(0 {vdd} {tstart+2*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
Vp3 src3 0 pulse(0 {vdd} {tstart+3*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
Vp4 src4 0 pulse(0 {vdd} {tstart+4*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
Vp5 src5 0 pulse(0 {vdd} {tstart+5*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
Vp6 src6 0 pulse(0 {vdd} {tstart+6*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
Vp7 src7 0 pulse(0 {vdd} {tstart+7*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
Xbp0 src0 vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
Xbp1 src1 vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
Xbp2 src2 vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
Xbp3 src3 vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
Xbp4 src4 vss vss vdd vdd p4 sky130_fd_sc_hd__buf_2
Xbp5 src5 vss vss vdd vdd p5 sky130_fd_sc_hd__buf_2
Xbp6 src6 vss vss vdd vdd p6 sky130_fd_sc_hd__buf_2
Xbp7 src7 vss vss vdd vdd p7 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* DIV from P0, high three cycles of five
* ----------------------------------------------------------------------------
* DIV reaches the pin about 0.3T after its launching P0 edge, near the
* divider's slow-corner clock-to-output
Vdiv divs 0 pulse(0 {vdd} {tstart+0.3*tper} {tedge} {tedge} {3*tper-tedge} {tdiv})
Xbdiv divs vss vss vdd vdd div sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Codes through kit buffers
* ----------------------------------------------------------------------------
* Each cycle's code is written one period after the previous DIV rise,
* while that cycle's edge is still in flight, so the latches must hold it.
* The post script reads the code at each DIV rise from these pins.
Vc3 cs3 0 pwl(
+ 0 0  60.5714n 0  60.6714n {vdd}  117.7143n {vdd}
+ 117.8143n 0  239.1429n 0  239.2429n {vdd}  246.2857n {vdd}
+ 246.3857n 0)
Vc2 cs2 0 pwl(
+ 0 0  32.0000n 0  32.1000n {vdd}  60.5714n {vdd}
+ 60.6714n 0  89.1429n 0  89.2429n {vdd}  117.7143n {vdd}
+ 117.8143n 0  239.1429n 0  239.2429n {vdd}  246.2857n {vdd}
+ 246.3857n 0)
Vc1 cs1 0 pwl(
+ 0 0  17.7143n 0  17.8143n {vdd}  32.0000n {vdd}
+ 32.1000n 0  46.2857n 0  46.3857n {vdd}  60.5714n {vdd}
+ 60.6714n 0  74.8571n 0  74.9571n {vdd}  89.1429n {vdd}
+ 89.2429n 0  103.4286n 0  103.5286n {vdd}  117.7143n {vdd}
+ 117.8143n 0  239.1429n 0  239.2429n {vdd}  246.2857n {vdd}
+ 246.3857n 0)
Vc0 cs0 0 pwl(
+ 0 0  10.5714n 0  10.6714n {vdd}  17.7143n {vdd}
+ 17.8143n 0  24.8571n 0  24.9571n {vdd}  32.0000n {vdd}
+ 32.1000n 0  39.1429n 0  39.2429n {vdd}  46.2857n {vdd}
+ 46.3857n 0  53.4286n 0  53.5286n {vdd}  60.5714n {vdd}
+ 60.6714n 0  67.7143n 0  67.8143n {vdd}  74.8571n {vdd}
+ 74.9571n 0  82.0000n 0  82.1000n {vdd}  89.1429n {vdd}
+ 89.2429n 0  96.2857n 0  96.3857n {vdd}  103.4286n {vdd}
+ 103.5286n 0  110.5714n 0  110.6714n {vdd}  117.7143n {vdd}
+ 117.8143n 0  239.1429n 0  239.2429n {vdd}  246.2857n {vdd}
+ 246.3857n 0)
Vf7 fs7 0 pwl(
+ 0 0  210.5714n 0  210.6714n {vdd}  224.8571n {vdd}
+ 224.9571n 0  232.0000n 0  232.1000n {vdd}  246.2857n {vdd}
+ 246.3857n 0)
Vf6 fs6 0 pwl(
+ 0 0  196.2857n 0  196.3857n {vdd}  210.5714n {vdd}
+ 210.6714n 0  217.7143n 0  217.8143n {vdd}  232.0000n {vdd}
+ 232.1000n 0  239.1429n 0  239.2429n {vdd}  246.2857n {vdd}
+ 246.3857n 0)
Vf5 fs5 0 pwl(
+ 0 0  182.0000n 0  182.1000n {vdd}  196.2857n {vdd}
+ 196.3857n 0  203.4286n 0  203.5286n {vdd}  210.5714n {vdd}
+ 210.6714n 0  217.7143n 0  217.8143n {vdd}  224.8571n {vdd}
+ 224.9571n 0  232.0000n 0  232.1000n {vdd}  246.2857n {vdd}
+ 246.3857n 0)
Vf4 fs4 0 pwl(
+ 0 0  167.7143n 0  167.8143n {vdd}  182.0000n {vdd}
+ 182.1000n 0  189.1429n 0  189.2429n {vdd}  196.2857n {vdd}
+ 196.3857n 0  203.4286n 0  203.5286n {vdd}  210.5714n {vdd}
+ 210.6714n 0  217.7143n 0  217.8143n {vdd}  232.0000n {vdd}
+ 232.1000n 0  239.1429n 0  239.2429n {vdd}  246.2857n {vdd}
+ 246.3857n 0)
Vf3 fs3 0 pwl(
+ 0 0  153.4286n 0  153.5286n {vdd}  167.7143n {vdd}
+ 167.8143n 0  174.8571n 0  174.9571n {vdd}  182.0000n {vdd}
+ 182.1000n 0  189.1429n 0  189.2429n {vdd}  196.2857n {vdd}
+ 196.3857n 0  203.4286n 0  203.5286n {vdd}  210.5714n {vdd}
+ 210.6714n 0  217.7143n 0  217.8143n {vdd}  224.8571n {vdd}
+ 224.9571n 0  232.0000n 0  232.1000n {vdd}  246.2857n {vdd}
+ 246.3857n 0)
Vf2 fs2 0 pwl(
+ 0 0  139.1429n 0  139.2429n {vdd}  153.4286n {vdd}
+ 153.5286n 0  160.5714n 0  160.6714n {vdd}  167.7143n {vdd}
+ 167.8143n 0  174.8571n 0  174.9571n {vdd}  182.0000n {vdd}
+ 182.1000n 0  189.1429n 0  189.2429n {vdd}  196.2857n {vdd}
+ 196.3857n 0  203.4286n 0  203.5286n {vdd}  210.5714n {vdd}
+ 210.6714n 0  217.7143n 0  217.8143n {vdd}  232.0000n {vdd}
+ 232.1000n 0  239.1429n 0  239.2429n {vdd}  246.2857n {vdd}
+ 246.3857n 0)
Vf1 fs1 0 pwl(
+ 0 0  124.8571n 0  124.9571n {vdd}  139.1429n {vdd}
+ 139.2429n 0  146.2857n 0  146.3857n {vdd}  153.4286n {vdd}
+ 153.5286n 0  160.5714n 0  160.6714n {vdd}  167.7143n {vdd}
+ 167.8143n 0  174.8571n 0  174.9571n {vdd}  182.0000n {vdd}
+ 182.1000n 0  189.1429n 0  189.2429n {vdd}  196.2857n {vdd}
+ 196.3857n 0  203.4286n 0  203.5286n {vdd}  210.5714n {vdd}
+ 210.6714n 0  217.7143n 0  217.8143n {vdd}  224.8571n {vdd}
+ 224.9571n 0  232.0000n 0  232.1000n {vdd}  246.2857n {vdd}
+ 246.3857n 0)
Vf0 fs0 0 pwl(
+ 0 0  117.7143n 0  117.8143n {vdd}  124.8571n {vdd}
+ 124.9571n 0  132.0000n 0  132.1000n {vdd}  139.1429n {vdd}
+ 139.2429n 0  146.2857n 0  146.3857n {vdd}  153.4286n {vdd}
+ 153.5286n 0  160.5714n 0  160.6714n {vdd}  167.7143n {vdd}
+ 167.8143n 0  174.8571n 0  174.9571n {vdd}  182.0000n {vdd}
+ 182.1000n 0  189.1429n 0  189.2429n {vdd}  196.2857n {vdd}
+ 196.3857n 0  203.4286n 0  203.5286n {vdd}  210.5714n {vdd}
+ 210.6714n 0  217.7143n 0  217.8143n {vdd}  232.0000n {vdd}
+ 232.1000n 0  239.1429n 0  239.2429n {vdd}  246.2857n {vdd}
+ 246.3857n 0)
Xbc3 cs3 vss vss vdd vdd csel3 sky130_fd_sc_hd__buf_2
Xbc2 cs2 vss vss vdd vdd csel2 sky130_fd_sc_hd__buf_2
Xbc1 cs1 vss vss vdd vdd csel1 sky130_fd_sc_hd__buf_2
Xbc0 cs0 vss vss vdd vdd csel0 sky130_fd_sc_hd__buf_2
Xbf7 fs7 vss vss vdd vdd fsel7 sky130_fd_sc_hd__buf_2
Xbf6 fs6 vss vss vdd vdd fsel6 sky130_fd_sc_hd__buf_2
Xbf5 fs5 vss vss vdd vdd fsel5 sky130_fd_sc_hd__buf_2
Xbf4 fs4 vss vss vdd vdd fsel4 sky130_fd_sc_hd__buf_2
Xbf3 fs3 vss vss vdd vdd fsel3 sky130_fd_sc_hd__buf_2
Xbf2 fs2 vss vss vdd vdd fsel2 sky130_fd_sc_hd__buf_2
Xbf1 fs1 vss vss vdd vdd fsel1 sky130_fd_sc_hd__buf_2
Xbf0 fs0 vss vss vdd vdd fsel0 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* DTC under test, FB into the TDC input and the logic clock buffer
* ----------------------------------------------------------------------------
Xdut vdtc vss div p7 p6 p5 p4 p3 p2 p1 p0 csel3 csel2 csel1 csel0
+ fsel7 fsel6 fsel5 fsel4 fsel3 fsel2 fsel1 fsel0 fb dtc
Xtdc vdd vss fb tdcin phase_rx
Xckb vdd vss fb ckin phase_rx
Cw_fb fb vss 5f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.options method=trap reltol=1e-4 klu bypass=1
.control
set num_threads=1
tran 10p 257.71n 0 20p
set wr_singlescale
set wr_vecnames
wrdata dtc.dat v(p0) v(div) v(fb) v(csel3) v(csel2) v(csel1) v(csel0)
+ v(fsel7) v(fsel6) v(fsel5) v(fsel4) v(fsel3) v(fsel2) v(fsel1) v(fsel0) i(vdtc)
quit
.endc

.end
