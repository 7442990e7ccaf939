===============
USTIX datasheet
===============

1. Design
=========

USTIX multiplies a 100 MHz reference by a frequency word FCW from 6.0 to 8.0
and delivers a differential 600 to 800 MHz clock. The DCO is a four-stage
pseudo-differential ring whose eight phases are spaced T/8. The multi-modulus
divider divides by M = N + y, where y in {-1, 0, 1, 2} comes from a MASH 1-1
on the 20-bit fraction. The DTC retimes each divider edge onto phase edge
4 + CSEL after the P0 edge that launched it and adds the fine delay of FSEL,
so that the feedback edge reaching the TDC carries only noise and what the
cancellation leaves. The TDC digitises the remaining error into 15 levels,
and the logic closes a type-II loop, whose proportional path has z^-2
latency and whose integral runs a cycle behind it, calibrates its band,
DCO gain, TDC step and fine gain by itself, and reports lock and a frequency
monitor over a host register port.

The logic runs on CKFB, the DTC output buffered. The pipeline is fixed as
given in the table below, and the block model wraps the same RTL, so model
and transistors share this latency by construction.

========================= ===================================================
Registered at CKFB edge k Governs
========================= ===================================================
M                         the divider cycle from DIV k+1 to DIV k+2
CSEL, FSEL                FB edge k+1, from the residue through DIV k+1
FINE, BAND                proportional term from the TDC code of FB edge k-1
                          (z^-2), integral from the codes up to FB edge k-2
                          (z^-3)
G (LMS)                   from the TDC code of FB edge k-2 and its residue
========================= ===================================================

2. Ports and instantiation
==========================

USTIX is delivered as two parts: the analog top level (``ustix_top`` in
``blocks/ustix_top.spice``, transistors on the kit) and the loop logic
(``ustix_logic`` in ``rtl/``, synthesisable SystemVerilog for sky130hd). They
are instantiated side by side and joined net for net: every code bus of the
logic drives the pin of the same name with the suffix ``_D`` on the analog
top, and the TDC code, the feedback clock and the received reference come
back the other way. The analog top level has the ports listed below. Every
code enters, and the TDC code, the feedback clock and the received reference leave, through
``sky130_fd_sc_hd__buf_2`` cells on the VDDL supply.

============ ========= =====================================================
Port         Direction Function
============ ========= =====================================================
VDD          supply    1.8 V for the analog blocks
VDDL         supply    1.8 V for the code buffers
VSS          supply    ground
REF          in        100 MHz reference, driven through 50 ohm with edges
                       of 150 ps (0 to 100%), for which the static phase
                       error is given (section 7.1)
OUTP, OUTN   out       differential clock, 100 fF per side
CKFB_D       out       logic clock CKFB (DTC output, buffered)
BAND*_D      in        DCO band, 6 bits
FINE*_D      in        DCO fine code, 10 bits
M*_D         in        divider modulus, 4 bits, 5 to 10
CSEL*_D      in        DTC coarse code, 4 bits
FSEL*_D      in        DTC fine code, 8 bits
SYNC_D       in        arms the divider's one-shot restart
Q*_D         out       TDC thermometer code, 14 bits, retimed
RESETB_D     in        analog reset, active low, from the same reset as the
                       logic's RESETB (clears the SYNC one-shot)
CKR_D        out       received reference for the logic's CKR (the TDC's
                       input receiver, buffered)
============ ========= =====================================================

The logic's CKR input times the monitor's window and is taken from CKR_D.
The logic has the ports listed below.

============ ========= =====================================================
Port         Direction Function
============ ========= =====================================================
CKFB         in        feedback clock, from CKFB_D
CKR          in        received reference from CKR_D, monitor window timer only
HCLK         in        host bus clock (constrained at 20 ns)
RESETB       in        loop reset, asynchronous, active low
HRESETB      in        register port reset, asynchronous, active low
Q[13:0]      in        TDC code, from Q*_D
HWRITE       in        write strobe, sampled at the rising edge of HCLK
HADDR[4:0]   in        register address
HWDATA[15:0] in        write data
HRDATA[15:0] out       read data, one HCLK edge after HADDR
BAND[5:0]    out       to BAND*_D
FINE[9:0]    out       to FINE*_D
M[3:0]       out       to M*_D
CSEL[3:0]    out       to CSEL*_D
FSEL[7:0]    out       to FSEL*_D
SYNC         out       to SYNC_D
LOCK, LOL    out       lock and loss-of-lock flags
============ ========= =====================================================

While RESETB is low the logic's outputs hold the presets (BAND and FINE from
the preset registers, M = 10, CSEL = 8, FSEL = 0), so the divider and DTC run
and CKFB exists before the sequencer starts. Words written while RESETB is
low are in force at its release.

3. Registers
============

The host reaches the logic through a 16-bit register port on HCLK, so status
and monitor words stay readable while the reference is lost. A write happens
at the rising edge of HCLK where HWRITE is high. Configuration words cross to
the CKFB domain as one image through a toggle handshake, and status and
monitor words cross back as one snapshot, so a status read lags the loop by a
few clock periods. The register map is given in the table below. The reset
band 52 keeps the DCO at or below 1.33 GHz at the fast corner at any FINE,
so CKFB stays at 7.5 ns or slower at modulus 10. The reset values of the
preset registers are therefore not the presets for 730 MHz: band 52 runs at
781.2 MHz at FINE 512 at typical (DCO bench's band table, CI run of commit
61eaf27, schematic), while the loop bench's pass places 730 MHz at typical
in band 49 at FINE 456 (commit 0d9d854, schematic). For a loop closed with
CTRL.CLOSE the presets of its word are written while RESETB is low.

======= ================ ====== ====== =========================================
Address Name             Access Reset  Fields
======= ================ ====== ====== =========================================
0x00    FCW_LO           RW     0xCCCD fraction bits 15:0, staged until FCW_HI
0x01    FCW_HI           RW     0x0074 [3:0] fraction bits 19:16, [7:4] N; a
                                       write commits the word, and a word
                                       outside 6.0 to 8.0 is refused, the old
                                       word kept and FCW_ERROR set
0x02    CTRL             RW     0x0006 bit 0 CLOSE, bit 1 DITHER_EN, bit 2
                                       LMS_EN
0x03    PRESET_BAND_FINE RW     0xE304 [3:0] BAND[3:0], [13:4] FINE,
                                       [15:14] BAND[5:4]
0x04    PRESET_GAIN      RW     0x022B [9:0] fine gain G, FSEL LSB per T/8,
                                       times 4
0x05    PRESET_KPKI      RW     0x2734 [7:0] KP (4 fractional bits), [15:8] KI
                                       (8 fractional bits)
0x06    PRESET_TDC       RW     0x0062 [9:0] TDC step, FSEL LSB times 4
0x08    STATUS           R, W1C 0x0000 bit 0 LOCK, bit 1 LOL, bit 2 REF_LOSS,
                                       bit 3 LMS_FAIL, bit 4 FCW_ERROR, bit 5
                                       CAL_FAIL, [11:8] sequencer state
0x09    MON_COUNT        R      0x0000 moduli summed over the last full window
                                       of 4,096 reference cycles
0x0A    MON_WINDOWS      R      0x0000 [7:0] windows completed, modulo 256
0x0B    MON_MEAN         R      0x0000 running mean of the TDC error, 8
                                       fractional bits of a TDC step
0x0C    MON_SQUARE       R      0x0000 running mean square of the TDC error
0x0D    GAIN             R      0x0000 [9:0] fine gain G in use
0x0E    CAL_STEP         R      0x0000 [7:0] coarse step T/8 in TDC steps, 4
                                       fractional bits
0x0F    CAL_TDC          R      0x0000 [9:0] TDC step in use, FSEL LSB times 4
0x10    CAL_SPAN         R      0x0000 move of the integral for a word step of
                                       2^-3, FINE LSB times 32
0x11    LOOP_KPKI        R      0x0000 KP and KI in use
0x12    LOOP_BAND_FINE   R      0x0000 [3:0] BAND[3:0], [13:4] FINE and
                                       [15:14] BAND[5:4] at the DCO
0x13    CAL_STEP_UP      R      0x0000 [8:0] band step from the calibrated
                                       band to the one above, FINE codes; 0
                                       where it was not measured
0x14    CAL_STEP_DOWN    R      0x0000 [8:0] band step from the band below
                                       to the calibrated band, FINE codes; 0
                                       where it was not measured
======= ================ ====== ====== =========================================

REF_LOSS, LMS_FAIL, FCW_ERROR and CAL_FAIL are sticky, and a one written to
a flag's bit of STATUS clears it unless its cause is still present. The causes
of REF_LOSS, LMS_FAIL and CAL_FAIL are held in the CKFB domain until a status
snapshot takes them, so a reference loss of one CKFB period still reaches
STATUS at any HCLK period. HRESETB alone returns the registers to their reset
values and sends that image to the loop, so the loop always runs on the word
and presets that the host reads back. CLOSE and the band and FINE presets act
only while RESETB holds the loop, and are read there without a crossing. The DCO
frequency follows from the monitor as MON_COUNT x 100 MHz / 4,096, and the DCO
gain from the calibration as 400 MHz / CAL_SPAN per FINE LSB. The register
description with every flag's cause is kept in the design note on the logic
registers.

4. Start-up and calibration
===========================

The bias generator, DCO, divider and DTC start from power and RESETB alone,
but RESETB must be held low until the bias has settled after the supply
ramp. With RESETB released 50 ns after the supply the ring is still 7.7% off
its settled frequency 1.1 us after the release (start-up bench at typical,
commit 8fd92a9, schematic), so a band search and gain measurement started
then run on a DCO that is fast and drifting. No release delay that settles
the DCO has been measured. While RESETB is low the logic's outputs hold the
presets and the modulus is 10, so CKFB runs before the sequencer starts. At
RESETB's release the sequencer steps through the states given in the table
below.

===== ============ ==========================================================
State Name         Action
===== ============ ==========================================================
0     Reset        outputs at their presets
1     Bias wait    100 CKFB periods at the preset band and FINE, modulus 10
2     Band search  binary search over the six band bits from band 32 with
                   FINE at 512, one band bit a 64-cycle window; a SYNC pulse
                   then restarts the divider on a reference edge
3     Pull-in      loop closed with the preset gains until 64 codes in a row
                   lie inside the TDC range
4     Band check   FINE outside 30 to 70% of its range moves the band
                   towards mid-scale and returns to pull-in, at most three
                   times; the first move spans the FINE offset from 512 at
                   200 codes a band, every later one is one band, or two
                   while FINE lies outside 5 to 95%
5     DCO gain     integral means over 128 edges at two words 2^-3 apart (FCW
                   and FCW + 2^-3 below 6.0625, FCW +- 2^-4 above)
6     TDC step     coarse dither of 0 or +1 correlated over 128 edges with the
                   loop closed, its estimate subtracted before the filter
7     Rescale      KP and KI from the span and the coarse step, to
                   Kp(T/step)K Tr = 0.17 and Ki(T/step)K Tr = 0.008
8     Locking      lock detector running, LMS running if LMS_EN is set; no
                   LOCK within 1,023 edges raises LOL and restarts at band
                   search
9     Locked       FINE leaving 15 to 85% steps the band by one towards
                   mid-scale and moves the integral by that pair's band step
                   at the same edge, then holds the band for 127 edges; LOL
                   standing for 16 locked edges without reference loss
                   restarts at band search; the count runs only here
10    Hold         reference lost, FINE frozen until it returns
11    Retune       new word, integral preloaded by dFCW x 100 MHz / K in
                   whole FINE codes
12    Restart      a word written in states 2 to 7, or during a retune's
                   pull-in, stops the calibration in hand and restarts the
                   band search on the new word
13    Band shift   the band steps once an edge, moving the FINE target by
                   the band step in hand (1/32 larger a band upwards), until
                   the target lies in 30 to 70%; then pull-in and the band
                   check
14    Band steps   pull-in in the band above and the band below the settled
                   one, each for at most 255 edges; the differences of the
                   settled FINE are the band steps that state 9 uses
===== ============ ==========================================================

With CTRL.CLOSE set the sequencer goes from state 0 straight to state 8 on
the preset band, FINE, G, KP, KI and TDC step. The transistor loop bench
starts this way, so that a run on transistors begins at loop closure.

LOCK is asserted after 128 edges with no TDC saturation and a running mean
within one TDC step. LOL is raised on saturation in 8 of 16 edges, on a
monitor error over 0.4%, or on reference loss. The monitor's window restarts
at LOCK, at every word change and at reference loss, and the partial window
is discarded, so a band search, a word change or a stopped reference never
reads as a frequency error. The window sum saturates at 0xFFFF. The sign-sign
LMS updates G from the TDC code and the residue less 1/2, filtered by the
loop's error transfer and delayed by the code's latency, and holds G while the
filtered residue is small, so an integer word cannot walk it to a clamp.

5. Blocks
=========

Each analog block is one SPICE subcircuit in ``blocks/`` above xschem leaf
cells in ``xschem/``, and the top level joins them with estimated wire loads.
Their figures at the three corners are given in section 7.

``dco``
   Four pseudo-differential current-starved stages with cross-coupled
   latches, so that P[k] rises k*T/8 after P0. A six-bit binary bank of
   1 x 1 um MIM units on every stage node sets 64 bands whose capacitance is
   linear in the code, so the band step runs from about 1% at the bottom to
   4% at the top. A 10-bit current-steering DAC (15 thermometer cells for
   the four MSBs, six binary cells, 171 uA full scale, low-threshold
   cascodes that keep 200 mV across its sources at slow and cold) adds to a
   400 uA base current in the master bias of the starve devices. Every
   cell's current always flows and is steered to the master or to VDD,
   which keeps the master node free of the kicks that on-off cells gave.
   Dummy receivers load every phase equally, and the phases' wire loads are
   one subcircuit (``phase_load``) that the DCO bench and the top level both
   include, so the two cannot part. The base mirror's gate and the DAC
   reference are filtered by kit xhigh_po resistors into MIM capacitors
   (corners near 12 and 20 kHz). Both filters are shorted while RESETB is
   low and for about 0.8 us after its release. The start-up bench
   (``make dco-start``, typical, band 32, FINE 512, RESETB released 50 ns
   after the supply, commit 8fd92a9, schematic) gives 1098.8 ns from the
   release until every P0 period lies within 1% of the settled one, and the
   ring ends its run 7.7% off the settled 522.8 MHz, because the bias core
   settles slowly after its start-up overshoot and the base filter then
   holds the remaining error. Its other corners and the crossings have not
   been run with this bias core.

``tdc``
   Identical receivers for REF and FB. Two complementary inverter lines of
   14 taps with weak cross-coupled inverters at each tap, sampled by 14
   StrongARM flops clocked by FB through the receiver and a clock driver,
   and a second rank of pulsed latches retimed about 2.6 ns after FB.

``dtc``
   Four window flops on P4 and P0 retime DIV, and 16 static paths select
   phase edge 4 + CSEL through a precharged node. A chain of inverters with
   255 switched MOS-capacitor loads on its rising nodes adds about 1.2 ps a
   step. Code latches close at the DIV edge that starts each retiming.

``mmd``
   A TSPC 2/3 prescaler and a half-rate counter count M CK periods, with M
   and SYNC latched at DIV's rising edge and DIV high for exactly 3 CK. A
   SYNC seen at a DIV edge halts the divider, which restarts on the second
   CK edge after SYNC falls.

``sync``
   The one-shot between the logic's SYNC and the divider, of kit flip-flops.
   A SYNC pulse arms it, the divider halts at its next DIV edge, and the next
   edge of the received reference releases it once, so CKFB pauses for less
   than one reference period. RESETB clears it, so it never powers up armed.

``bias``
   A beta multiplier whose resistor is kit poly in series with an nfet in
   triode, so that its current falls with temperature about as much as the
   ring speeds up at a fixed current, a start-up that pulls both the mirror
   and cascode gates, and two cascoded 40 uA outputs.

``outbuf``
   Two tapered chains from P0 and P4 into 100 fF each, with cross-coupled
   pairs at the midpoints and at the outputs.

6. Model and noise estimate
===========================

The model (``model/``) wraps the logic's own RTL in real-number
SystemVerilog models of the reference and its receiver, the DCO with its
eight phases, the divider, the DTC and the TDC, run in Icarus with one event
per DCO cycle. The DCO takes its tuning per band from measured points, its
frequency against temperature at fixed codes, the spacing error of each
phase and its phase noise as a seeded sequence. A FINE change moves its
frequency in two parts, the realised gain at once and the next-cycle gain one
reference period later, both measured with FINE stepped at the reference
rate. The DTC takes its coarse step
errors and its fine table, and the TDC its 14 thresholds, offset and device
noise. Assertions check that M stays within 5 to 10, that CSEL stays known,
that the LMS moves G towards its ideal, and that LOCK stands only within four
TDC steps. A 25 us cold start takes about 3 s.

The parameters come at each corner from short transistor runs of the blocks.
Benches share no results, so each bench makes its own pass. The loop bench's
pass (``ustix/blocks.py``) reads seven bands at FINE 512 to place the bank's
law, the five bands about the channel at FINE 0 and 1023, and three codes of
the loop's band with the loop's own phase loads, and one run of the analog
top level with the logic in it. That run holds the preset for eight
reference cycles, whose DCO rate gives the FINE that the run in lock starts
from, then steps FINE once a reference period through seven codes while the
logic drives the divider and the DTC. Beside them run one DTC run at the
channel's frequency and one TDC sweep, which reads the middle thresholds on
a skew ramp of 4 ps a cycle. The model and spur benches' pass
(``model/corner_pass.py``) reads FINE 0 in 13 bands from 16 to 63, chosen so
that every bit's weight can be told apart, and FINE 1023 in the bands that
can reach 600 to 800 MHz, and takes every other band from the bank's law,
a constant plus one weight for each switched bit, which fails the pass where
it misses a band that was read by more than 1%. It measures the FINE gain on the DCO and the divider's clock-to-output
on the DCO's own P0 from its own operating point, and runs the DTC with its
phases on one time grid.

The noise estimate (``model/noise.py``) takes the ring's impulse sensitivity
function from 32 small charge kicks in one transient and the device noise
from ``.noise`` at 24 points of the cycle, and adds the bias and mirrors'
noise from ``.noise`` into the starve lines with the measured sensitivity of
the frequency to each line. The TDC and receiver noise come from ``.noise``
along their paths. ``model/budget.py`` splits the integrated jitter by source
with the loop of the normalised gains (integral a cycle behind) and draws the output phase noise
by source (``doc/plots/phase_noise.png``). No figure of random jitter comes
from a noiseless run.

7. Characteristics
==================

Every figure below comes from the schematics with junction areas and
estimated wire loads, or from the model where it says so. Nothing is drawn or
extracted yet. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.71 V,
125 C) and fast (ff, 1.89 V, -40 C). Each table names the run that made its
figures, as ``signoff sim signoff/ustix.toml BENCH`` at a commit unless it
says otherwise.

7.1 Block rows
--------------

The block rows of the specification at the three corners are given in the
table below, from the whole CI run on a clean clone of commit ddbc53e
(schematic), except the DCO's rows, which come from the CI run of commit
61eaf27 with the six-bit band bank and the temperature-flat bias.

===================== ================ ============ ============ ============
Row (limit)           Figure           Typical      Slow         Fast
===================== ================ ============ ============ ============
tdc_levels (>= 15)    tdc.levels       15           15           15
static_phase_error    tdc.offset_ps,   -19.3 to     -43.7 to     -2.5 to 13.8
(within 60 ps)        mean +- 3 sigma  27.9         25.3
dtc_fine_range        dtc.fine_range   315.1 ps     344.9 ps     272.1 ps
(>= 250 ps)
mmd_moduli (0)        mmd.count_errors 0            0            0
dco_low_end           dco.f_lowest     318.7 MHz    206.8 MHz    475.3 MHz
(<= 600 MHz)
dco_high_end          dco.f_highest    1104.3 MHz   846.8 MHz    1395.5 MHz
(>= 800 MHz)
dco_band_overlap      dco.overlap_min  72.8%        67.3%        78.6%
(>= 10%)
dco_fine_step         dco.fine_step    140.6 kHz    134.2 kHz    151.1 kHz
(<= 200 kHz)
sync_pause (<= 1)     sync.pause       0.921        0.954        0.900
===================== ================ ============ ============ ============

The static phase error holds for REF driven through 50 ohm with edges of
150 ps (0 to 100%), as in the TDC bench. A reference with 1 ns edges fails
the 60 ps limit at the slow corner, because the REF receiver's delay grows
with the edge time while FB's edge stays fast. With 1 ns edges the static
phase error at slow is 36.8 to 103.1 ps over 20 samples, and the offset
without mismatch is +60.3 ps at slow and +43.0 ps at typical (TDC bench with
``ref_edge`` at 1 ns, commit c0fdd1b, schematic; design note on the static
phase error against the reference's edge time).

Further figures of the same runs: TDC step 32.4, 42.8 and 25.5 ps; DTC
coarse step error at 700 MHz 0.68, 2.19 and 0.66 ps, INL 1.14, 1.07 and
1.04 LSB and delay at FSEL 0 1265, 1534 and 1059 ps; DCO bias noise into the
starve current 2.16e-14, 1.50e-14 and 2.78e-14 /Hz at 1 MHz (``dco`` at
commit 713d236), against 3.27e-13 /Hz at typical before the filters. The
divider counted without error at 1323.9 MHz at fast, 1.71 V, 125 C. The
DTC's coarse steps at 800 and 880 MHz, with DIV at 0.18 and 0.26 T, lie
within 1.3 ps of T/8 at typical and fast, but at slow paths 2, 6 and 10
fire 6.3 ps late at 800 MHz and 11.4 ps late at 880 MHz with DIV late
(design note on the DTC coarse steps above 700 MHz at the slow corner). At
the crossings the six-bit DCO's band set is 195.7 to 839.4 MHz at slow,
1.71 V, -40 C and 409.9 to 1146.8 MHz at fast, 1.71 V, 125 C, with least
overlaps of 64.9 and 77.2% and largest FINE steps of 129.1 and 132.2 kHz,
all rows of the configuration and met (CI run of commit 61eaf27). Over the
five runs its span is 2.80 to 4.29 to 1, its largest band step 2.47 to
4.29%, its FINE range 2.81 to 4.61 band steps, its least DAC source voltage
247 mV (slow and cold) and its drift at band 32, FINE 512 from -40 to
125 C at most 4.14%. The tuning curves of the five runs are drawn in
``doc/plots/dco_tuning.png``.

7.2 Closed loop
---------------

The loop bench runs the specification's two runs in place of the whole
transistor settle: the model's settle from a 200 ps error with the corner's
presets, and a transistor run started in lock at FCW 7 + 315341 x 2^-20
(0.3 + 3 x 2^-12) whose reference steps by six TDC steps, followed for 16
edges after the step. The lock verdict judges the residue of the phase error
at the TDC pins about the loop's linear response fitted to the same run
(within 0.7 TDC steps rms and 2 peak) and the residue's regression on each
edge's fine delay (fine-gain error within 25% either way), with CSEL and
FSEL moving, every divider cycle right, the first correction of the right
sign and the output within 0.1% of the word times the reference's mean rate.
The whole CI run of commit ddbc53e (schematic, four-bit DCO) gave the
figures below, the same as the bench's run at commit 7a1867f apart from the
CPU times.

=========================================== ========== ========== ==========
Figure                                      Typical    Slow       Fast
=========================================== ========== ========== ==========
locked                                      1          1          1
Model settle to LOCK                        1.37 us    1.30 us    1.31 us
Residue rms (ps)                            5.9        4.8        6.3
Residue rms (TDC steps)                     0.18       0.12       0.24
Residue peak (ps)                           11.1       10.3       14.8
Fine-gain error                             -4.2%      -1.7%      +2.2%
Distinct FSEL codes                         18         18         18
Divider cycles with a wrong count           0 of 17    0 of 17    0 of 17
Output frequency against the word           +159 ppm   +268 ppm   +68 ppm
Loop gain, transistors and model            0.89, 0.99 0.97, 0.88 1.15, 0.92
Bandwidth, transistors (MHz)                4.22       4.68       5.77
Bandwidth, model (MHz)                      4.74       4.13       4.36
step_error_pct (<= 20)                      12.3       11.6       24.5
TDC step, pass and fitted to the run (ps)   32.9, 32.1 41.6, 41.8 26.3, 26.2
Analog power at 730 MHz, four-bit DCO       5.73 mW    5.43 mW    6.15 mW
=========================================== ========== ========== ==========

With the six-bit DCO the loop bench gives an analog power at 730 MHz of
7.47, 5.95 and 9.20 mW at typical, slow and fast (CI run of commit 61eaf27,
schematic).

At the fast corner the transistors' fitted share of a FINE step that reaches
the next edge is 1.11 against the model's 0.72, while the pass's TDC step
matches the one fitted to the run, so the model's disagreement there lies in
the DCO's response to FINE stepped at the reference rate.

The whole transistor settle (``make loop-full``, commit 9ac2697) ran at the
typical corner only. It settled from 182.6 ps within 0.05 us to a mean error of
4.1 ps, with 23.3 ps rms and 56.7 ps peak over its last 100 edges, no divider
error in 119 cycles and the output 29 ppm off the word, and drew 5.73 mW
with the four-bit DCO. It printed ``locked`` 0 because its 120 edges end
before the 128-edge lock detector can assert; it now follows 180 edges and
has not been rerun (``doc/results/loop_full.md``).

7.3 Logic
---------

The logic bench (``signoff sim signoff/ustix.toml logic``, RTL around the
block models at their default parameters, commit 342fbe1) runs 37 cases with
0 failures, and the Icarus reset test finds no unknown output after reset.
Further figures of that run are given in the table below.

=============================================== ============================
Figure                                          Value
=============================================== ============================
Cold start to LOCK at 6.0, 6.01 and 8.0         16.56, 16.13 and 15.56 us
Cold start to LOCK at 7.4 and 7.9               17.28 and 19.21 us
G after LMS at 7.3 and 7 + 2^-10                0.984 and 0.971 of ideal
Coarse step at fast-corner parameters           8.19 TDC steps against 8.17
Monitor reading at 7.3                          0.031% high
Relock after a stopped reference returns        1.95 us
Word change 6.0 to 8.0 and 8.0 to 6.0, to LOCK  5.16 and 3.94 us
=============================================== ============================

The word-change times come from the bench's cases at commit ef11d61, whose
sequencer is the one merged.

The flow bench (``signoff sim signoff/ustix.toml flow``) takes the logic
through the kit's stock OpenROAD flow on sky130hd with a 7.5 ns CKFB, a
10 ns CKR, a 20 ns HCLK and a 5% derate, and times the routed layout with
its extracted parasitics at the slow and fast Liberty. The kit has no 125 C
Liberty, so ss_100C_1v60 stands in for the slow corner. Yosys puts the kit's
integrated clock gate on every register bank of eight or more flops that
loads through one enable. The power comes from a simulation of the routed
netlist around the block models at FCW 8.0 in lock, read with the typical
Liberty. The figures of the run at commit 7377db5 are given in the table
below.

=============================================== ============================
Figure                                          Value
=============================================== ============================
Standard cells (no fill, tap or decap)          12,112
Flops and clock gates                           1,879
Cell area                                       127,840 um2
Worst setup slack, slow and fast                -9.41 and +0.15 ns
Worst hold slack, slow and fast                 0.17 and 0.12 ns
Detailed-route DRC and antenna violations       0
Power: flops, logic, clock tree                 2.99, 2.25 and 3.35 mW
Power, total                                    8.60 mW
=============================================== ============================

Setup misses at slow on the path from Q through the count of ones, the
selection of a registered KP product and the four-term sum into FINE, and on
sums in the residue split, monitor, modulus, lock detector and sequencer. The case for each fault of the design review's
DR-42 to DR-47 is named in the USTIX design review, section 1.

7.4 SYNC one-shot
-----------------

The SYNC bench (``signoff sim signoff/ustix.toml sync``, schematic) gives the
figures below at the three corners and both crossings. The worst pause takes
one run's pause with both waits at their longest.

================= ============ =========== ================= ========
Corner            Worst pause  Seen pause  Reference to DIV  Restarts
================= ============ =========== ================= ========
typical           0.921 Tref   0.500 Tref  2.77 to 3.47 ns   1
slow              0.954 Tref   0.500 Tref  2.80 to 3.50 ns   1
fast              0.900 Tref   0.333 Tref  2.75 to 3.45 ns   1
slow, 1.71 V, -40 0.953 Tref   0.667 Tref  2.79 to 3.49 ns   1
fast, 1.71 V, 125 0.916 Tref   0.834 Tref  2.78 to 3.48 ns   1
================= ============ =========== ================= ========

7.5 Noise
---------

The noise bench (``signoff sim benches/model.toml noise --corner typical``,
commit 9ac2697, schematic, ISF and ``.noise``) gives the figures below at
599.9 MHz (band 9, FINE 523), with the DCO's bias filters in place. The
budget of that commit used the single-cycle z^-2 loop at the normalised
gains, whose noise bandwidth of 7.36 MHz falls to 7.09 MHz with the integral
a cycle behind.

=============================================== ============================
Figure                                          Value
=============================================== ============================
L(1 MHz), ring and bias                         -91.3 dBc/Hz
Ring's own devices at 1 MHz                     -101.2 dBc/Hz
Bias and mirrors at 1 MHz                       -91.8 dBc/Hz
Ring less bias, least from 1 to 10 MHz          -9.4 dB
TDC, input-referred                             0.20 ps rms
Reference receiver and 50 ohm source            0.07 ps rms
Jitter budget, 10 kHz to 50 MHz                 7.9 ps (DCO term 6.9 ps)
=============================================== ============================

Before the filters the same bench gave -76.2 dBc/Hz at 1 MHz and a budget of
32.3 ps.

7.6 Model and spur
------------------

The model and spur benches run in CI, each with its own transistor pass. The
whole CI run of commit ddbc53e (model fitted to the schematic) gave the
figures below.

=============================================== ======== ======== ========
Figure                                          Typical  Slow     Fast
=============================================== ======== ======== ========
Bandwidth after normalisation (MHz)             5.31     4.55     4.43
Peaking after normalisation (dB)                1.57     1.70     1.70
Lock time, worst of 6.0, 6.01 and 8.0 (us)      15.9     18.2     16.5
Monitor error (%)                               0.0006   0.0026   0.0026
Integrated jitter, worst channel (ps)           8.1
Lock losses over -40 to 125 C and back          19       9        18
Failed assertions                               2        1        7
Worst fractional spur (dBc)                     -52.5    -46.7    -52.6
Channel 0.6 at the offsets reached (dBc)        -73.9    -75.6    -71.1
=============================================== ======== ======== ========

The jitter is 9.8 ps with the dither off. The spur channels are 2^-10,
1 - 2^-10, 0.5 + 2^-10, 0.3, 0.15, 0.6 + 2^-10 and 0.85, and each spur's
offsets come from the 20-bit word that is written. The channel 0.6 is
written as 629146 x 2^-20, whose fifth harmonic lies at 190.7 Hz, beyond
what the 110 us record resolves, so it is printed at the offsets it reaches
and held out of the row. Under the five typical mismatch samples the worst
spur is -38.8 and -44.2 dBc in samples 3 and 4 and -29.3 dBc in sample 5,
whose DCO phase spacing error is 20.4 ps, while the band sets of samples 1
and 2 top out at 690.2 and 718.5 MHz and reach none and two of the seven
channels. With the planted half-size MSB load the worst spur lies between
-23.8 and -22.2 dBc over the three corners (fault run of the same CI run),
and sign-off catches the fault.

8. Known limits
===============

The limits below are not met or not built yet, and each stands on the
pending list (``signoff/pending``) with its reason.

Temperature
   With the temperature-flat bias and six band bits the band rows are met
   at both crossings, but the model loses lock twice at fast while the die
   moves from -40 to 125 C and back, because the band step while locked is
   measured near mid-range and taken at 85% of a bowed FINE curve (CI run of
   commit 61eaf27, design note on the model's temperature drift).

DCO band set
   The band set spans 2.94 and 2.80 to 1 at fast and at fast, 1.71 V, 125 C
   against the plan's 3.3, its largest step is 4.29% at slow and cold
   against 4%, FINE is not monotonic in the one mismatch sample run at slow
   and cold, and the crossings' band-end rows run without mismatch samples.

Bias noise
   The bias and mirrors' noise lies 6.8 dB above the ring's own at 1 MHz,
   against 6 dB under (noise bench at typical on the six-bit DCO, section
   7.5 gives the earlier DCO's figures).

Closed loop
   The model twin's phase-step response is 28.0% off the transistors' at
   typical against 20%, and within it at slow and fast (0.03 and 14.1%), in
   the CI run of commit 61eaf27 on the six-bit DCO (schematic). The CI run
   of commit a851062 with the four-bit DCO gave 12.3, 15.1 and 35.9%. The
   cause is not yet traced.

CI time
   The whole CI run of commit bbfbe2e took 52.7 minutes against 45 (47.8 at
   commit 61eaf27), with the logic's layout, built beside sign-off under a
   full load, the DCO bench's slow-cold run and the planted faults as its
   tail. In that run the model and spur benches took 8.1 and 4.1 CPU minutes
   against their budgets of 8 and 4.

Spur
   Under mismatch two samples cannot reach the upper channels and one gives
   -29.3 dBc. The channel 0.6 stands as a listed miss until a record or a
   method reaches its 190.7 Hz harmonic.

Logic timing
   The routed logic misses a 7.5 ns CKFB at slow by 9.41 ns. A count of
   the TDC code's 14 bits alone takes longer than the 4 ns that Q leaves
   before the next edge, so the proportional path needs an architecture
   change (design note on the proportional path at the slow corner). The
   TDC bench gives Q's latest move 4.58 ns after FB at slow, later than the
   window that the flow assumes. The flow bench takes about 81 CPU minutes
   against 30.

Start-up
   RESETB must be held low until the bias has settled after the supply
   ramp. With RESETB released 50 ns after the supply the ring is still
   7.7% off its settled frequency 1.1 us after the release (start-up bench
   at typical, commit 8fd92a9, schematic), and no release delay that
   settles the DCO has been measured.

Power
   The analog blocks at 730 MHz (7.47 mW, loop bench at typical, CI run of
   commit 61eaf27, schematic) and the logic (9.14 mW, flow bench in the
   same run, routed netlist) already sum to 16.61 mW against the
   specification's 16 mW, so the power row is missed before the frequency
   rises to 800 MHz and before the DTC is drawn (design note on the power of
   the analog blocks and the logic).

Other parts
   The DTC layout, the power at 800 MHz with the extracted DTC and the
   duty-cycle monitor are not built. At the slow corner the
   DTC's coarse paths 2, 6 and 10 fire late at 800 and 880 MHz. The TDC
   flops remember their last decision by 10 to 20 ps. The loop, DTC and
   divider benches take 30.4, 6.7 and 4.0 minutes at their worst corners in
   the CI run of ddbc53e against budgets of 25, 5 and 4.
