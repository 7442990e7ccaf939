DCO bench: band edges, FINE steps, phase spacing and power

* ============================================================================
* dco.sp  DCO tuning, DAC steps, step response, phases and power
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd  vdd  0 {vdd}
vdig vdig 0 {vdd}
vld  vld  0 {vdd}

vbias vbias 0 {vdd}
xbias vbias 0 ibias idac bias

* ----------------------------------------------------------------------------
* Codes through kit buffers
* ----------------------------------------------------------------------------

* vband and vfine carry the code as a number, and the B sources split it into
* bits. The DC sweep walks vgray instead, whose code is XORed into FINE in
* Gray order, so that exactly one bit changes from one point to the next.
vband band 0 32
vfine fine 0 0
vgray gray 0 0
.func bit(code, weight) = floor((code + 0.5)/weight) - 2*floor((code + 0.5)/(2*weight))
.func gray_bit(code, weight) = abs(bit(code, weight) - bit(code, 2*weight))
.func fine_bit(weight) = abs(bit(v(fine), weight) - gray_bit(v(gray), weight))

* FINE steps for the step response, one source a bit with 50 ps edges, used
* when vstep is 1. The codes run 511 512 513 449 705 704 703, a step every
* 4.5 ns from 3 ns: carries of +1 and -1, plain steps of +1 and -1, -64 and +256.
vstep step 0 0
vs9 s9 0 pwl(0n 0 2.975n 0 3.025n 1 11.975n 1 12.025n 0 16.475n 0 16.525n 1)
vs8 s8 0 pwl(0n 1 2.975n 1 3.025n 0 11.975n 0 12.025n 1 16.475n 1 16.525n 0)
vs7 s7 0 pwl(0n 1 2.975n 1 3.025n 0 11.975n 0 12.025n 1)
vs6 s6 0 pwl(0n 1 2.975n 1 3.025n 0 11.975n 0 12.025n 1 25.475n 1 25.525n 0)
vs5 s5 0 pwl(0n 1 2.975n 1 3.025n 0 25.475n 0 25.525n 1)
vs4 s4 0 pwl(0n 1 2.975n 1 3.025n 0 25.475n 0 25.525n 1)
vs3 s3 0 pwl(0n 1 2.975n 1 3.025n 0 25.475n 0 25.525n 1)
vs2 s2 0 pwl(0n 1 2.975n 1 3.025n 0 25.475n 0 25.525n 1)
vs1 s1 0 pwl(0n 1 2.975n 1 3.025n 0 25.475n 0 25.525n 1)
vs0 s0 0 pwl(0n 1 2.975n 1 3.025n 0 7.475n 0 7.525n 1 20.975n 1 21.025n 0 25.475n 0 25.525n 1)

bb5 b5 0 v = {vdd}*(floor((v(band)+0.5)/32)  - 2*floor((v(band)+0.5)/64))
bb4 b4 0 v = {vdd}*(floor((v(band)+0.5)/16)  - 2*floor((v(band)+0.5)/32))
bb3 b3 0 v = {vdd}*(floor((v(band)+0.5)/8)   - 2*floor((v(band)+0.5)/16))
bb2 b2 0 v = {vdd}*(floor((v(band)+0.5)/4)   - 2*floor((v(band)+0.5)/8))
bb1 b1 0 v = {vdd}*(floor((v(band)+0.5)/2)   - 2*floor((v(band)+0.5)/4))
bb0 b0 0 v = {vdd}*(floor((v(band)+0.5)/1)   - 2*floor((v(band)+0.5)/2))
bf9 f9 0 v = {vdd}*((1-v(step))*fine_bit(512) + v(step)*v(s9))
bf8 f8 0 v = {vdd}*((1-v(step))*fine_bit(256) + v(step)*v(s8))
bf7 f7 0 v = {vdd}*((1-v(step))*fine_bit(128) + v(step)*v(s7))
bf6 f6 0 v = {vdd}*((1-v(step))*fine_bit(64)  + v(step)*v(s6))
bf5 f5 0 v = {vdd}*((1-v(step))*fine_bit(32)  + v(step)*v(s5))
bf4 f4 0 v = {vdd}*((1-v(step))*fine_bit(16)  + v(step)*v(s4))
bf3 f3 0 v = {vdd}*((1-v(step))*fine_bit(8)   + v(step)*v(s3))
bf2 f2 0 v = {vdd}*((1-v(step))*fine_bit(4)   + v(step)*v(s2))
bf1 f1 0 v = {vdd}*((1-v(step))*fine_bit(2)   + v(step)*v(s1))
bf0 f0 0 v = {vdd}*((1-v(step))*fine_bit(1)   + v(step)*v(s0))

* FINE code as applied, read back with the DC sweep
bcode code 0 v = (512*v(f9) + 256*v(f8) + 128*v(f7) + 64*v(f6) + 32*v(f5)
+ + 16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0))/{vdd}

xbb5 b5 0 0 vdig vdig band5 sky130_fd_sc_hd__buf_2
xbb4 b4 0 0 vdig vdig band4 sky130_fd_sc_hd__buf_2
xbb3 b3 0 0 vdig vdig band3 sky130_fd_sc_hd__buf_2
xbb2 b2 0 0 vdig vdig band2 sky130_fd_sc_hd__buf_2
xbb1 b1 0 0 vdig vdig band1 sky130_fd_sc_hd__buf_2
xbb0 b0 0 0 vdig vdig band0 sky130_fd_sc_hd__buf_2
xbf9 f9 0 0 vdig vdig fine9 sky130_fd_sc_hd__buf_2
xbf8 f8 0 0 vdig vdig fine8 sky130_fd_sc_hd__buf_2
xbf7 f7 0 0 vdig vdig fine7 sky130_fd_sc_hd__buf_2
xbf6 f6 0 0 vdig vdig fine6 sky130_fd_sc_hd__buf_2
xbf5 f5 0 0 vdig vdig fine5 sky130_fd_sc_hd__buf_2
xbf4 f4 0 0 vdig vdig fine4 sky130_fd_sc_hd__buf_2
xbf3 f3 0 0 vdig vdig fine3 sky130_fd_sc_hd__buf_2
xbf2 f2 0 0 vdig vdig fine2 sky130_fd_sc_hd__buf_2
xbf1 f1 0 0 vdig vdig fine1 sky130_fd_sc_hd__buf_2
xbf0 f0 0 0 vdig vdig fine0 sky130_fd_sc_hd__buf_2

vrst rst 0 {vdd}
xbrst rst 0 0 vdig vdig resetb sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* DCO and its loads in the loop
* ----------------------------------------------------------------------------

xdut vdd 0 ibias idac band5 band4 band3 band2 band1 band0 fine9 fine8 fine7
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 p7 p6 p5 p4 p3 p2 p1 p0 resetb dco

* top-level wire on every phase
xwire 0 p7 p6 p5 p4 p3 p2 p1 p0 phase_load

* DTC selector, one a phase
xdtc0 vld 0 p0 dtc0 phase_rx
xdtc1 vld 0 p1 dtc1 phase_rx
xdtc2 vld 0 p2 dtc2 phase_rx
xdtc3 vld 0 p3 dtc3 phase_rx
xdtc4 vld 0 p4 dtc4 phase_rx
xdtc5 vld 0 p5 dtc5 phase_rx
xdtc6 vld 0 p6 dtc6 phase_rx
xdtc7 vld 0 p7 dtc7 phase_rx
* divider clock and output buffer
xmmd  vld 0 p0 mmdck phase_rx
xobp  vld 0 p0 obp   phase_rx
xobn  vld 0 p4 obn   phase_rx

* Relative starve current, half the P side plus half the N side. The master
* devices run at the starve devices' density, so their gm/id scales the
* VBP and VBN noise; the gains are set from the operating point.
vnin nin 0 dc 0 ac 1
rnin nin 0 1k
esp  sp  spn vdd xdut.vbp 1
esn  spn 0   xdut.vbn 0   1

* Start state of a running ring: the phases that rose in the last half period are high.
.ic v(p0)={vdd} v(p5)={vdd} v(p6)={vdd} v(p7)={vdd} v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0

* An idle event-driven instance. With one in the deck, ngspice solves each DC
* sweep point from the point before. Without one, the kit's HSPICE
* compatibility makes it solve every point from scratch, which took twice the
* iterations and fell into gmin stepping at the high codes.
asweep sweep_idle sweep_pullup
.model sweep_pullup d_pullup(load=0)

.options method=trap

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* keeps trtol at 7 with the event-driven instance in the deck
set xtrtol=7

* DAC at DC
* The ring frequency depends on FINE only through the master bias VBP, so a DC
* sweep of every code records VBP, and the post script turns it into frequency
* with each band's fit of f against VBP from the transients below. One LSB
* moves VBP by about 50 uV, hence the tight tolerances.
* The sweep runs with the filter shorts closed and a shunt on every node,
* since without both each point fell into gmin stepping. The filter
* resistors carry no DC current and 1 Tohm draws under 1 pA against a
* 62.5 nA LSB, so neither moves the swept VBP.
option reltol=1e-4 vntol=1e-8 abstol=1e-14 rshunt=1e12
alter vrst dc = 0
dc vgray 0 1023 1
wrdata dac.dat v(code) v(xdut.vbp)
let supply = v(vdd)[0]
alter vrst dc = $&supply
destroy all
option reltol=1e-3 vntol=1e-6 abstol=1e-12

* Bias noise into the starve current, FINE 512
alter vfine dc = 512
op
let gain_p = 0.5*@m.xdut.xmpm.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdut.xmpm.msky130_fd_pr__pfet_01v8[id])
let gain_n = 0.5*@m.xdut.xmnm.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xdut.xmnm.msky130_fd_pr__nfet_01v8[id])
alter esp gain = $&gain_p
alter esn gain = $&gain_n
let source_min = 10
foreach node ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 ds15 dsb5 dsb4 dsb3 dsb2 dsb1 dsb0
  if v(xdut.$node) < source_min
    let source_min = v(xdut.$node)
  end
end
let dac_source_min_mv = 1000*source_min
print dac_source_min_mv > dac_source.txt
noise v(sp) vnin dec 10 1e6 1e7
setplot noise1
let bias_noise_1mhz = onoise_spectrum[0]^2
let bias_noise_10mhz = onoise_spectrum[10]^2
print frequency[0] frequency[10]
print bias_noise_1mhz bias_noise_10mhz > bias_noise.txt
setplot const
destroy all

* Transients on KLU
* KLU fails the balanced ring's operating point and the noise analysis, and a
* cold start of the first transient's operating point on KLU took minutes.
* It is selected only here, so that every transient starts from the solution
* before it with the phases held at the rails, where it converges.
option klu
save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(vdd) i(vdd)
save v(s9) v(s8) v(s7) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)

* Band edges
* Each run lasts 9.3 cycles of the frequency expected from the runs before it,
* at 35 steps a cycle, which keeps the 128 runs within the bench's budget.
* The ring and its bias settle to 0.2% in about four cycles from the initial
* condition, so the post script skips four edges.
* freq holds FINE 0 and 1023 of each band in slots 0 and 2 of three. The
* first run lasts 9.3 cycles of 150 MHz, below band 0 at the slow process
* and -40 C, so that it holds the eight rising edges that its measures need
* there too. No run takes a longer step than 35 a cycle of 350 MHz.
let freq = vector(192)*0
let expected = 150e6
let band_number = 0
while band_number < 64
  let first = 3*band_number
  let last = 3*band_number + 2
  if band_number > 0
    let previous = 3*band_number - 3
    let expected = 1.02*freq[previous]
  end
  alter vband dc = $&band_number
  foreach point 0 2
    let slot = $point
    let code = floor(511.5*slot + 0.5)
    if slot = 2
      let expected = 1.12*freq[first]
      if band_number > 0
        let previous = 3*band_number - 3
        let previous_top = 3*band_number - 1
        let expected = freq[first]*freq[previous_top]/freq[previous]
      end
    end
    let tstop = 9.3/expected
    let rate = expected
    if rate < 350e6
      let rate = 350e6
    end
    let tmax = 1/(35*rate)
    alter vfine dc = $&code
    tran $&tmax $&tstop 0 $&tmax
    set band_label = $&band_number
    set code_label = $&code
    wrdata tran_{$band_label}_{$code_label}.dat v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(vdd) i(vdd)
    let half = v(vdd)[0]/2
    meas tran dco_edge_a when v(p0)=$&half rise=5
    meas tran dco_edge_b when v(p0)=$&half rise=8
    let index = 3*band_number + slot
    if dco_edge_a > 0 & dco_edge_b > dco_edge_a
      let freq[index] = 3/(dco_edge_b - dco_edge_a)
    end
    destroy all
  end
  let band_number = band_number + 1
end

* Fixed codes
* Band 32 at FINE 512 runs at every corner and temperature, for the drift.
let band_number = 32
let code = 512
let expected = 0.5*(freq[96] + freq[98])
let tstop = 9.3/expected
let tmax = 1/(50*expected)
alter vband dc = $&band_number
alter vfine dc = $&code
tran $&tmax $&tstop 0 $&tmax
wrdata fixed_32_512.dat v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(vdd) i(vdd)
destroy all

* Band midpoints
* FINE 512 runs in bands 0 and 63 and in the lowest and highest band that
* reach 600 to 800 MHz, with 5 MHz to spare against the post script's own
* edges. The post script interpolates its share of the band range for the
* bands between.
let lowest = -1
let highest = -1
let band_number = 0
while band_number < 64
  let first = 3*band_number
  let last = 3*band_number + 2
  if freq[first] <= 805e6 & freq[last] >= 595e6
    if lowest < 0
      let lowest = band_number
    end
    let highest = band_number
  end
  let band_number = band_number + 1
end
let ends = vector(4)
let ends[0] = 0
let ends[1] = lowest
let ends[2] = highest
let ends[3] = 63
let code = 512
alter vfine dc = $&code
foreach side 0 1 2 3
  let end_index = $side
  let band_number = ends[end_index]
  let done = 0
  if end_index > 0
    let previous = end_index - 1
    if ends[previous] = band_number
      let done = 1
    end
  end
  if band_number >= 0 & done = 0
    let first = 3*band_number
    let last = 3*band_number + 2
    let expected = 0.5*(freq[first] + freq[last])
    let tstop = 9.3/expected
    let tmax = 1/(50*expected)
    alter vband dc = $&band_number
    tran $&tmax $&tstop 0 $&tmax
    set band_label = $&band_number
    wrdata tran_{$band_label}_512.dat v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(vdd) i(vdd)
    destroy all
  end
end

* Point near 800 MHz
* The highest band that reaches 800 MHz, FINE interpolated between its edges,
* at 160 steps a cycle for the phase spacing. The post script checks the
* frequency that the run gave.
let target = 800e6
let best = -1
let band_number = 0
while band_number < 64
  let first = 3*band_number
  let last = 3*band_number + 2
  if freq[first] > 0 & freq[first] <= target & freq[last] >= target
    let best = band_number
  end
  let band_number = band_number + 1
end
if best >= 0
  let first = 3*best
  let last = 3*best + 2
  let low = freq[first]
  let high = freq[last]
  let code = floor(1023*(target - low)/(high - low) + 0.5)
  let tstop = 9/target
  let tmax = 1/(160*target)
  alter vband dc = $&best
  alter vfine dc = $&code
  tran $&tmax $&tstop 0 $&tmax
  set band_label = $&best
  set code_label = $&code
  wrdata near800_{$band_label}_{$code_label}.dat v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(vdd) i(vdd)
end
* Step response
* The band whose FINE midpoint lies nearest 700 MHz runs twice from the same
* start, once held at FINE 511 and once with the FINE steps. The post script
* takes the frequency change from the difference of the two, which cancels
* the start-up drift and the phase skews, at 200 steps a cycle.
let target = 700e6
let best = -1
let distance = 1e12
let band_number = 0
while band_number < 64
  let first = 3*band_number
  let last = 3*band_number + 2
  let middle = 0.5*(freq[first] + freq[last])
  if freq[first] > 0 & abs(middle - target) < distance
    let best = band_number
    let distance = abs(middle - target)
  end
  let band_number = band_number + 1
end
if best >= 0
  let first = 3*best
  let last = 3*best + 2
  let expected = 0.5*(freq[first] + freq[last])
  let tmax = 1/(200*expected)
  let code = 511
  alter vband dc = $&best
  alter vfine dc = $&code
  set band_label = $&best
  alter vstep dc = 0
  tran $&tmax 30n 0 $&tmax
  wrdata step_hold_{$band_label}.dat v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(vdd)
  destroy all
  alter vstep dc = 1
  tran $&tmax 30n 0 $&tmax
  wrdata step_move_{$band_label}.dat v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(vdd) v(s9) v(s8) v(s7) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)
  destroy all
end

* Drift at fixed codes
* Band 32 at FINE 512 again at -40, 27 and 125 C on the corner's process and
* supply. These run last, since the temperature stays where the last one
* leaves it.
alter vstep dc = 0
alter vband dc = 32
alter vfine dc = 512
let expected = 0.5*(freq[96] + freq[98])
let tstop = 9.3/(0.85*expected)
let tmax = 1/(50*1.15*expected)
foreach temperature -40 27 125
  option temp=$temperature
  tran $&tmax $&tstop 0 $&tmax
  wrdata drift_32_512_{$temperature}.dat v(p0) v(vdd)
  destroy all
end
rusage time
.endc

.end
