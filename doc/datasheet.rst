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
and the logic closes a type-II loop with z^-2 latency.

The logic runs on CKFB, the DTC output buffered. The pipeline is fixed as
given in the table below, and the model will wrap the same RTL.

======================== ===================================================
Registered at CKFB edge k Governs
======================== ===================================================
M                        the divider cycle from DIV k+1 to DIV k+2
CSEL, FSEL               FB edge k+1, from the residue through DIV k+1
FINE, BAND               from the TDC code of FB edge k-1 (z^-2)
======================== ===================================================

2. Ports
========

The analog top level (``blocks/ustix_top.spice``) has the ports listed below.
Every code enters, and the TDC code and feedback clock leave, through
``sky130_fd_sc_hd__buf_2`` cells on the VDDL supply.

============ ========= =====================================================
Port         Direction Function
============ ========= =====================================================
VDD          supply    1.8 V for the analog blocks
VDDL         supply    1.8 V for the code buffers
VSS          supply    ground
REF          in        100 MHz reference, driven through 50 ohm
OUTP, OUTN   out       differential clock, 100 fF per side
CKFB_D       out       logic clock (DTC output, buffered)
BAND*_D      in        DCO band, 4 bits
FINE*_D      in        DCO fine code, 10 bits
M*_D         in        divider modulus, 4 bits, 5 to 10
CSEL*_D      in        DTC coarse code, 4 bits
FSEL*_D      in        DTC fine code, 8 bits
SYNC_D       in        divider restart
Q*_D         out       TDC thermometer code, 14 bits, retimed
============ ========= =====================================================

3. Blocks
=========

Each block is one SPICE subcircuit in ``blocks/`` above xschem leaf cells in
``xschem/``. The figures of every block at the three corners are given once,
in the README's results, with the run that made them. The list below gives
what each block is. Its two measured figures (the TDC retiming and the DTC
step) come from the schematics in the whole sign-off run of commit d9b8830
(``bash .ci/run`` in a clean clone), benches ``tdc`` and ``dtc`` at the
typical corner.

``dco``
   Four pseudo-differential current-starved stages with cross-coupled
   latches, so that P[k] rises k*T/8 after P0. A binary bank of MIM
   capacitors on every stage node sets 16 bands. A 10-bit current-steering
   DAC (15 thermometer cells for the four MSBs, six binary cells) adds to a
   200 uA base current in the master bias of the starve devices. Every
   cell's current always flows and is steered to the master or to VDD,
   which keeps the master node free of the kicks that on-off cells gave.
   Dummy receivers load every phase equally.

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

``bias``
   A beta multiplier with a poly resistor, a start-up that pulls both the
   mirror and cascode gates, and two cascoded 40 uA outputs.

``outbuf``
   Two tapered chains from P0 and P4 into 100 fF each, with cross-coupled
   pairs at the midpoints and at the outputs.

4. Closed loop
==============

The transistor loop runs the analog top level with the logic in d_cosim
(``benches/loop.py``, bench ``loop``). At the corner it first measures the DCO
in every band and at three FINE codes, and the DTC fine step, then sets the
preset band, FINE, the fine gain G and the gains KP and KI from the
normalisation Kp*(T/step)*K*Tr = 0.17 and Ki*(T/step)*K*Tr = 0.008. Each
run of the top level starts from one saved state, held during its operating
point: the latches as a 10 ns power-up left them, the bias and DCO from their
own operating point with the ring on one side. A short probe run places the reference so that the first free feedback edge trails it
by 200 ps, and the closed loop then runs 120 reference cycles after RESETB.
Its figures at the three corners are in the README's results.

In the whole sign-off run of commit d9b8830 (``bash .ci/run`` in a clean
clone; schematics, bench ``loop``) the loop locked at the
typical, slow and fast corners, and the bench took 3,167 s of CPU at the
typical corner, 2,736 s at the slow one and 4,158 s at the fast one, where a
time point costs most, against the 30 minutes that CI aims at. The cause is
that the loop holds about 2,600 kit transistors (counted from the cell netlist
that the bench reads) against the 1,100 that the plan estimated. Every block
in it is a transistor schematic.

5. Parts not yet built
======================

The parts below are planned in the architecture and stand on the pending list
(``signoff/pending``). Each carries the rules that reviews of the plan bound
into it.

``calibration``
   Binary band search over 64-cycle windows with FINE at mid-scale, then one
   band step if the FINE preset falls outside 10 to 90% of its range. DCO gain
   K from the integral path's mean over 128 cycles at two words. For words
   below 6.0625 the two words are FCW and FCW + 2^-3, otherwise FCW - 2^-4
   and FCW + 2^-4, so N never falls below 6 and M never leaves 5 to 10. The
   TDC step is measured with the loop closed and the estimated dither
   subtracted before the loop filter, so that drift cannot clip the codes.

``lms``
   Sign-sign update of G from the TDC code and the residue less 1/2, filtered
   by the loop's error transfer and delayed by the TDC code's latency. G is
   held while the filtered residue stays below a small threshold, so that an
   integer word cannot walk G to its clamp.

``monitor`` and ``lock_detect``
   Moduli summed over each 4,096-reference-cycle window. A new window starts
   at LOCK and at each word change, and the partial window is discarded, so
   that a band search or a word change never reads as a frequency error. LOL
   must stay low for two full windows after both events.

``sequencer`` and ``regs``
   Start-up from the preset codes, restart at band search on LOL, hold of
   FINE while the reference is lost. Register port on HCLK, refusing words
   outside 6.0 to 8.0.

Temperature drift
   The FINE range must keep the drift over temperature and supply on both
   sides of the preset. With the present bias and DCO the drift over -40 to
   125 C is about 3.4 FINE ranges (design review, case R2-3; schematic, bias
   and DCO alone at the typical process, band 13, from a scratch deck built
   from the loop bench's functions, not a bench that CI runs; design note on
   DCO temperature drift), so this rule is not met yet.
