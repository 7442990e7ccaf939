DCO start-up from a supply ramp and reset release

* ============================================================================
* dco_start.sp  DCO start-up after the analog reset
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, bias and reset
* ----------------------------------------------------------------------------

* 100 ns supply ramp with RESETB low, released 50 ns after the top. With
* vsteady at 1 both are steady from the start, for the settled run.
vramp    ramp    0 pwl(0 0 100n 1)
vrelease release 0 pwl(0 0 150n 0 150.05n 1)
vsteady  steady  0 0
bvdd vdd 0 v = {vdd}*max(v(ramp), v(steady))
brst rst 0 v = {vdd}*max(v(release), v(steady))

xbias vdd 0 ibias idac bias

* ----------------------------------------------------------------------------
* Codes through kit buffers: band 32, FINE 512
* ----------------------------------------------------------------------------

xbhi  vdd  0 0 vdd vdd one    sky130_fd_sc_hd__buf_2
xblo  0    0 0 vdd vdd zero   sky130_fd_sc_hd__buf_2
xbrst rst  0 0 vdd vdd resetb sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* DCO and its loads in the loop
* ----------------------------------------------------------------------------

xdut vdd 0 ibias idac one zero zero zero zero zero one zero zero zero zero zero
+ zero zero zero zero p7 p6 p5 p4 p3 p2 p1 p0 resetb dco
xwire 0 p7 p6 p5 p4 p3 p2 p1 p0 phase_load

xdtc0 vdd 0 p0 dtc0 phase_rx
xdtc1 vdd 0 p1 dtc1 phase_rx
xdtc2 vdd 0 p2 dtc2 phase_rx
xdtc3 vdd 0 p3 dtc3 phase_rx
xdtc4 vdd 0 p4 dtc4 phase_rx
xdtc5 vdd 0 p5 dtc5 phase_rx
xdtc6 vdd 0 p6 dtc6 phase_rx
xdtc7 vdd 0 p7 dtc7 phase_rx
xmmd  vdd 0 p0 mmdck phase_rx
xobp  vdd 0 p0 obp   phase_rx
xobn  vdd 0 p4 obn   phase_rx

.options method=trap

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Start-up
* Every node starts at 0 V. The step limit gives about 38 steps a cycle at
* the typical corner's 523 MHz at band 32.
tran 50p 1250n 0 50p uic
wrdata start.dat v(p0) v(vdd) v(resetb) v(xdut.nb) v(xdut.vnf) v(xdut.vbp)
destroy all

* Settled reference
* The same codes from the operating point, with the supply steady, give the
* frequency that the start-up must reach.
alter vsteady dc = 1
tran 50p 40n 0 50p
wrdata settled.dat v(p0) v(vdd) v(resetb)
rusage time
.endc

.end
