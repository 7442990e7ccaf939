=====================
USTIX design review
=====================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who were given only the
requirements and the plan. The table below keeps each finding with its failing
case, its severity, the fix now in the design, and the test or run that covers
it. "Now" marks a test or run that exists and passes in the current build.
"Waits" names the later part that brings the covering test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - FINE cannot be updated at the edge of the TDC sample it uses, so the
       loop has z^-2, and the first gains gave 8.7 MHz against 6.5 MHz.
     - high
     - Pipeline fixed edge by edge with z^-2. Normalised gains 0.17 and
       0.008 give 4.8 MHz and 1.7 dB by the review's own analysis; no model
       of this project has measured them yet.
     - Now: the behavioural loop bench checks that FINE moves exactly two
       CKFB edges after the TDC sample. Waits: rows ``bandwidth`` and
       ``peaking`` on the model.
   * - DR-2
     - Counting divider cycles at modulus 10 leaves K uncertain by 20%.
     - high
     - K is measured in closed loop from the integral path's mean.
     - Now: the loop bench prints the DCO gain fitted at the corner
       (``k_khz``). Waits: calibration and row ``bandwidth``.
   * - DR-3
     - The TDC-step calibration overran a 22 ps TDC and was biased by the
       loop.
     - high
     - TDC step 28 to 35 ps typical and at least 17 ps fast. Open-loop
       dither correlation with FINE frozen.
     - Now: the TDC bench prints ``step_ps`` at three corners. Waits:
       calibration, and row ``lock_time`` on the model.
   * - DR-4
     - The DCO wanders far less than a TDC bin, so TDC quantization is not
       white inside the loop's dead zone.
     - medium
     - A one-step pseudo-random dither through FSEL, subtracted before the
       PI filter.
     - Now: ``residue_split`` carries the dither (off in the first loop).
       Waits: rows ``jitter`` and ``jitter_stretch`` on the model.
   * - DR-5
     - A 3-bit integer part cannot hold 8.0.
     - medium
     - 4-bit integer part. The register block refuses words outside 6.0 to
       8.0.
     - Now: the behavioural loop locks at 8.0. Waits: register block and its
       out-of-range case.
   * - DR-6
     - Sign-sign LMS runs the wrong way for residues inside the loop
       bandwidth.
     - high
     - The regressor is filtered by the loop's error transfer.
     - Waits: ``lms`` and rows ``spur`` and ``spur_mismatch``.
   * - DR-7
     - LMS paired a TDC code with the next edge's residue.
     - high
     - The residue is delayed by exactly the TDC code's latency.
     - Waits: ``lms`` and its logic-bench case at a fraction of 0.3.
   * - DR-8
     - The modulus row of the pipeline was one cycle off, so cancellation
       used the previous cycle's residue.
     - medium
     - M registered at CKFB edge k governs DIV k+1 to DIV k+2.
     - Now: the behavioural loop at a fraction of 0.3, and row
       ``lock_typical`` on transistors.
   * - DR-9
     - Band search can keep a band that does not reach the channel.
     - high
     - One band step when the FINE preset falls outside 10 to 90%.
     - Waits: ``calibration`` and row ``lock_time``.
   * - DR-10
     - A frozen integral stops pull-in after a word change.
     - high
     - The integral keeps running, clamped, while the TDC saturates. An FCW
       write preloads it.
     - Now: the clamped integral in ``loop_filter``. Waits: the preload and
       its logic-bench case.
   * - DR-11
     - The reference-loss flag could not be read without the reference.
     - medium
     - Register port on HCLK, sticky flags.
     - Waits: ``regs``, ``monitor`` and their logic-bench case.
   * - DR-12
     - Start-up deadlocked on the logic's own clock.
     - medium
     - Bias, DCO, MMD and DTC start from power. Reset outputs are the
       presets and the modulus is 10. SYNC is a one-shot restart released by
       the reference.
     - Now: the bias bench starts from a supply ramp at three corners, and
       the transistor loop starts from reset; its latches take their state
       from a 10 ns power-up of the whole top level, and it locks from there
       at the three corners (row ``lock_corners``, whole sign-off run of
       commit d9b8830, schematic). Waits: the Icarus reset test (row ``logic_reset``).
   * - DR-13
     - A band set from 480 MHz left 1% margin at the fast corner.
     - medium
     - The typical band set spans 440 to 1100 MHz.
     - Now: rows ``dco_low_end`` and ``dco_high_end`` at three corners, met
       (412 to 936 MHz at typical in the whole sign-off run of commit
       d9b8830, schematic, short
       of the planned 440 to 1100 MHz but inside both rows). Waits: the
       crossings run.
   * - DR-14
     - CI time was undercounted.
     - medium
     - A separate spur bench, and a transistor loop of about 1.2 us.
     - Now: CI prints its wall time and the loop bench its CPU time. The
       whole CI run of commit d9b8830 took 5,224 s, of which the loop bench
       took 53 minutes at typical and 69 at fast, over the 30 minutes CI aims
       at (design notes on the loop bench run time and on CI run time and
       device bypass). CI on commit 273a0d7 did not finish within 7,200 s.
   * - DR-15
     - Unequal phase loads skew the coarse steps.
     - medium
     - Dummy loads equalise all eight phases.
     - Now: the DCO bench prints the phase-spacing error. Waits: the spur
       bench that uses it.
   * - DR-16
     - The TDC code races the logic's clock.
     - medium
     - A second rank in the TDC retimes Q between the logic's edges.
     - Now: the TDC bench prints the retiming delay at three corners, and
       the transistor loop runs with the logic in d_cosim. Waits: the flow's
       slack rows.
   * - DR-17
     - LOCK could wait on LMS.
     - medium
     - LMS runs from loop closure, and LOCK needs no saturation and a
       running mean within one step.
     - Waits: the full lock detector and row ``lock_time``.

2. Second review of the plan
============================

A second review worked five cases by hand on the plan and the specification,
with no simulation. Each case is kept below with the shortest run made for it
here, where one could show it, and its state. The rules named in the last
column are bound into the descriptions of the parts in the datasheet, section
5, and the parts stand on the pending list until they are built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix or rule
     - State
   * - R2-1
     - A DCO-gain measurement at FCW - 2^-4 for a word just above 6.0 runs
       the loop below 6.0, where the MASH can ask for modulus 4, outside the
       divider's 5 to 10.
     - high
     - For words below 6.0625, measure K between FCW and FCW + 2^-3, so N
       never falls below 6. Assert that M stays within 5 to 10.
     - Not built yet (calibration). The behavioural loop bench already checks
       that M stays within 5 to 10 at 6.0, 7.3 and 8.0.
   * - R2-2
     - A monitor window that spans a band search or a word change reads far
       off, raises LOL and restarts the search, so lock is never kept.
     - high
     - Start a new window at LOCK and at each word change and discard the
       partial one. Check that LOL stays low for two full windows after both.
     - Not built yet (monitor, lock detector, sequencer).
   * - R2-3
     - The band check leaves as little as 1.2% of tuning on one side, which
       temperature drift after lock uses up, so FINE rails and LOL restarts
       the band search.
     - high
     - Leave the simulated drift over temperature and supply on both sides
       of the FINE range, and add a row that locks at one temperature extreme
       and drifts to the other.
     - Still open. A DCO run at the typical process, band 13, FINE 0, 512
       and 1023 (bias and DCO schematics, scratch deck, not a bench) gave
       498, 549 and 597 MHz at -40 C, 660, 720 and 775 MHz at 27 C, and 871,
       926 and 971 MHz at 125 C. The drift over the specified range is about
       3.4 times a band's FINE range, so FINE alone cannot hold lock from one
       extreme to the other. The bias or the DCO needs a temperature
       coefficient far below the present one before the rule can be met.
   * - R2-4
     - With FINE frozen for the TDC-step measurement, DCO phase noise and
       the frozen integral's frequency error drift the phase enough to clip
       the codes, so the step reads 33% high.
     - medium
     - Keep the loop closed during the measurement and subtract the
       estimated dither before the loop filter. Run the bandwidth row with
       noise and several seeds.
     - Not built yet (calibration, model).
   * - R2-5
     - On an integer word the residue is constant, so sign-sign LMS walks G
       to its clamp in about a second and sets a false failure flag.
     - medium
     - Hold G while the filtered residue is below a small threshold. Add a
       logic case at 7.0 that starts G near its clamp.
     - Not built yet (LMS).
