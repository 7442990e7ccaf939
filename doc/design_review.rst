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
     - Now: the logic-bench case ``fine_latency`` checks that FINE moves
       exactly two CKFB edges after the TDC sample; rows ``bandwidth`` and
       ``peaking`` on the model bench in CI (5.40 MHz and 1.59 dB at
       typical, commit fa60df6).
   * - DR-2
     - Counting divider cycles at modulus 10 leaves K uncertain by 20%.
     - high
     - K is measured in closed loop from the integral path's mean.
     - Now: the calibration measures K in closed loop; the loop bench prints
       the DCO gain fitted at the corner; row ``bandwidth`` on the model
       bench in CI.
   * - DR-3
     - The TDC-step calibration overran a 22 ps TDC and was biased by the
       loop.
     - high
     - TDC step 28 to 35 ps typical and at least 17 ps fast. Open-loop
       dither correlation with FINE frozen.
     - Now: the calibration measures the TDC step with the loop closed and the
       dither subtracted; the logic-bench case ``tdc_fast`` lands within
       5% at fast-corner parameters with no LOL; row ``lock_time`` on the
       model bench in CI.
   * - DR-4
     - The DCO wanders far less than a TDC bin, so TDC quantization is not
       white inside the loop's dead zone.
     - medium
     - A one-step pseudo-random dither through FSEL, subtracted before the
       PI filter.
     - Now: the dither is subtracted before the PI filter and the model bench
       prints the jitter with the dither off as well (8.0 and 9.9 ps at
       typical, rows ``jitter`` and ``jitter_stretch`` in CI).
   * - DR-5
     - A 3-bit integer part cannot hold 8.0.
     - medium
     - 4-bit integer part. The register block refuses words outside 6.0 to
       8.0.
     - Now: logic-bench cases ``cold_8p0`` (locks at 8.0) and ``word_refused``
       (8.5 refused, old word kept, FCW_ERROR set).
   * - DR-6
     - Sign-sign LMS runs the wrong way for residues inside the loop
       bandwidth.
     - high
     - The regressor is filtered by the loop's error transfer.
     - Now: the LMS filters its regressor; logic-bench case ``lms_2m10``
       converges within 3%. Waits: rows ``spur`` and ``spur_mismatch``
       (``make model``).
   * - DR-7
     - LMS paired a TDC code with the next edge's residue.
     - high
     - The residue is delayed by exactly the TDC code's latency.
     - Now: logic-bench case ``lms_0p3``, G within 3% of the model's ideal.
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
     - Now: the band check on the settled FINE; logic-bench cases ``band_0`` to
       ``band_2``; row ``lock_time`` on the model in CI.
   * - DR-10
     - A frozen integral stops pull-in after a word change.
     - high
     - The integral keeps running, clamped, while the TDC saturates. An FCW
       write preloads it.
     - Now: logic-bench case ``fast_retune`` (7.00 to 7.10 at fast-corner
       parameters relocks).
   * - DR-11
     - The reference-loss flag could not be read without the reference.
     - medium
     - Register port on HCLK, sticky flags.
     - Now: logic-bench case ``ref_flag`` reads the sticky flag over HCLK with
       the reference stopped.
   * - DR-12
     - Start-up deadlocked on the logic's own clock.
     - medium
     - Bias, DCO, MMD and DTC start from power. Reset outputs are the
       presets and the modulus is 10. SYNC is a one-shot restart released by
       the reference.
     - Now: the Icarus reset test (row ``logic_reset``), the SYNC one-shot's
       bench at three corners (rows ``sync_*``), and the transistor loop
       started from reset.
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
     - Now: LMS runs from loop closure and LOCK needs no saturation for 128
       edges and a running mean within one step; row ``lock_time`` on the
       model bench in CI.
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
     - Now: the calibration measures K at FCW and FCW + 2^-3 below 6.0625; the
       logic-bench case ``cold_6p01`` asserts M within 5 to 10 at every
       change.
   * - R2-2
     - A monitor window that spans a band search or a word change reads far
       off, raises LOL and restarts the search, so lock is never kept.
     - high
     - Start a new window at LOCK and at each word change and discard the
       partial one. Check that LOL stays low for two full windows after both.
     - Now: the monitor restarts its window at LOCK and at every word change;
       the logic-bench case ``lol_quiet`` keeps LOL low for two full
       windows after both.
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
     - Now: the TDC step is measured with the loop closed and the dither
       subtracted (logic-bench case ``tdc_fast``); the bandwidth row with
       noise and several seeds on the model bench in CI.
   * - R2-5
     - On an integer word the residue is constant, so sign-sign LMS walks G
       to its clamp in about a second and sets a false failure flag.
     - medium
     - Hold G while the filtered residue is below a small threshold. Add a
       logic case at 7.0 that starts G near its clamp.
     - Now: logic-bench case ``lms_integer`` (G preset near its clamp at 7.0
       stays put, no LMS_FAIL).

3. Review of the first closed loop and of the changed plan
==========================================================

The first transistor loop was reviewed by reading its netlists, benches,
logic and tests, with scratch decks of the DCO and bias at the crossings and
under ``.noise``, and the changed plan was reviewed once more with small
numpy models of the z^-2 loop. The table below keeps each finding with the
test or run that covers it and its state at the last whole run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-18
     - The DCO misses 600 to 800 MHz at the crossings (555.6 MHz at the top
       at slow, 1.71 V, -40 C; 756.2 MHz at the bottom at fast, 1.71 V,
       125 C), hidden by corners that pair slow with hot.
     - high
     - A starve current whose temperature coefficient keeps the ring flat
       at fixed codes.
     - Rows ``dco_*_slow_cold`` (the project's configuration) and the
       model's ``temperature_drift`` row, now in CI. Waits: two
       temperature-flat biases were built and withdrawn, one for the fast
       corner's low end and one, with a 3 to 1 band set, for gaps between
       bands (design note on the bias current's slope over temperature),
       so the crossing rows stand on the pending list. The DCO bench now
       finishes at the fast-hot crossing (717.4 to 1228.7 MHz).
   * - DR-19
     - Bias noise in the starve current gives about -77 dBc/Hz at 1 MHz,
       against the -95 dBc/Hz budget.
     - high
     - RC filters on the bias gate lines, shorted during reset.
     - Now: RC filters inside the DCO, shorted during reset and for about
       0.8 us after (commit 844b603). The noise bench gives -91.3 dBc/Hz at
       1 MHz and a budget of 7.9 ps (typical, schematic), and the model
       bench's ``jitter`` row gives 8.0 ps at typical, met. Waits: the
       bias and mirrors still lie 9.4 dB above the ring's own.
   * - DR-20
     - The DAC's thermometer sources had 57 mV across them at the slow-cold
       crossing.
     - medium
     - Cascoded sources with at least 200 mV at the slow-cold crossing.
     - Waits: three cascode biases were tried (design note on the DAC
       headroom); the one that gave 264 to 405 mV put the DCO bench's DC
       sweep into gmin stepping. The least source voltage is 54.8 mV at
       the slow-cold crossing.
   * - DR-21
     - A dead fine DTC, a stuck FSEL or a fine gain off by two passed the
       lock verdict.
     - high
     - The verdict judges rms and peak error against the measured TDC step,
       requires CSEL and FSEL to move, and checks the output frequency.
     - Now: unit tests in which a coarse-only residue and fine gains of 0.5 and
       1.5 fail the verdict at each corner's TDC step over several seeds; the
       loop bench locks at the three corners in the whole CI run of commit
       ddbc53e (schematic), with 18 FSEL and 12 CSEL codes, fine-gain errors of
       -4.2, -1.7 and +2.2% and the output within 268 ppm of the word.
   * - DR-22
     - One TDC step (30 ps) set the gains and the bound at every corner.
     - medium
     - The TDC step measured at the corner.
     - Now: the loop bench's pass measures the TDC step at the corner and
       prints it beside the one it uses.
   * - DR-23
     - CI took 5,000 to 5,224 s, and a 128-cycle lock detector needs more
       cycles than the transistor run had.
     - high
     - Loop rows first; the model's settling run and a short transistor run
       started in lock stand in for the whole settle, which stays a make
       target.
     - Now: loop rows first; the two runs of the specification in CI and the
       whole settle as ``make loop-full``; the whole CI run of commit ddbc53e
       (schematic) took 2,111 s, within 45 minutes, and prints each bench's
       worst corner against its budget (design note on CI run time). Waits: the
       whole settle has not run at 180 edges.
   * - DR-24
     - The DTC bench tried neither retiming margin at 800 MHz or at the
       DCO's top, nor with the divider's real clock-to-output.
     - medium
     - Cases at 800 MHz and at the DCO's top, DIV at both clock-to-output
       extremes, one schedule list.
     - Now: one schedule list feeds the DTC deck's generator, its post script
       and its test, with cases at 800 and 880 MHz (above the DCO's top at
       every corner) and DIV at 0.18 and 0.26 T; the whole CI run of commit
       ddbc53e (schematic) gives coarse steps within 1.3 ps of T/8 at typical
       and fast, and at slow paths 2, 6 and 10 6.3 and 11.4 ps late at 800 and
       880 MHz, which stand on the pending list (design note on the DTC coarse
       steps above 700 MHz at the slow corner).
   * - DR-25
     - A transistor run would pass through 15 us of calibration before the
       loop closes.
     - medium
     - A control bit closes the loop at once on the presets.
     - Now: CTRL.CLOSE; the logic-bench case ``close_bit`` and the loop bench's
       transistor run.
   * - DR-26
     - The divider was never run at the DCO's top at the fast-hot crossing.
     - low
     - A divider row at that crossing.
     - Now: row ``mmd_moduli_fast_hot`` (divider at the DCO's highest setting,
       1322.5 MHz at fast, 1.71 V, 125 C, no wrong cycle in the
       crossings run).
   * - DR-27
     - A two-step phase step cannot tell a model 30% off from a correct one.
     - high
     - A step of about six TDC steps followed for 30 to 40 cycles, compared
       on the fitted loop gain and bandwidth.
     - Now: a six-step reference step followed for 31 edges, compared on fitted
       loop gain and bandwidth (``loop.step_error_pct``); unit tests in
       which models at gain 0.72 and 1.22 fail over several seeds. The
       comparison caught a real model fault: 34.6 to 48.5% in the first
       whole runs, traced to the twin's start, the DCO model's anchor and
       its missing next-cycle FINE gain (design note on the loop's model
       agreement). With those mended the loop bench gave 4.2, 21.2 and
       9.1% at f052428 and 6.1, 14.7 and 25.4% at a1be12f. Waits: one
       corner still over 20% in each run.
   * - DR-28
     - A 64-cycle count cannot centre FINE (76.5% at 765.2 MHz).
     - high
     - The settled FINE after pull-in decides the band (30 to 70%).
     - Now: the sequencer's band check; logic-bench cases ``band_0`` to
       ``band_2``; row ``lock_time`` on the model in CI (16.0 us at
       typical).
   * - DR-29
     - A word change can preload FINE to 99.2%, spending the temperature
       margin.
     - medium
     - A band step and a new pull-in where the preload leaves 30 to 70%.
     - Now: logic-bench case ``word_temp`` (a word change then a temperature
       ramp of 15 C, narrower than the specified range because the
       model's DCO drifts with the present bias).
   * - DR-30
     - A filter in the bias block leaves the mirrors' noise (-84 dBc/Hz).
     - high
     - Filters inside the DCO on the base mirror's gate and on VNR.
     - As DR-19: with the DCO's filters the bias and mirrors lie 9.4 dB above
       the ring's own (noise bench, typical, schematic) against 6 dB below.
       Waits: longer VBN and base mirror devices.
   * - DR-31
     - Benches that share no results each measure the blocks again, about
       470 CPU-minutes.
     - high
     - One trimmed pass a bench, short TDC mismatch runs.
     - Now: one trimmed pass a bench (``ustix/blocks.py`` for the loop,
       ``model/corner_pass.py`` for the model and spur benches), operating
       points by gmin stepping, a TDC deck whose mismatch samples search
       only the middle thresholds (about 30 s a sample), and the model
       bench in CI (17 CPU minutes at typical). Waits: the spur bench (9 to
       12 CPU minutes a run) runs by ``make model``.
   * - DR-32
     - The transistor loop realises about 0.7 of the gain that the static K
       predicts.
     - high
     - Measure the gain as the loop uses it and fit the model to it.
     - Now: the loop bench measures the gain with FINE stepped once a reference
       period in the top level and prints ``realised_gain`` (0.89, 0.89
       and 0.95 with seven codes at typical, slow and fast); most of the
       0.7 is timing, which the model carries by itself (design note on
       the loop's realised gain). The part of a FINE step that arrives one
       reference period later (0.07 to 0.12 of the table slope) is now a
       parameter of the DCO model, measured by both passes.
   * - DR-33
     - The DCO bench ran 7.7% faster than the loop's band sweep, without
       the top level's wire loads.
     - medium
     - The DCO bench loads each phase with the top level's own load
       subcircuit.
     - Now: the phase loads are one subcircuit that the DCO bench and the top
       level both include; the loop bench prints the loop band's
       frequency at FINE 512.

4. Review of the logic, model and corners
=========================================

The logic, model and corners were reviewed at their third landing by reading
the notes, netlists and results, by running the loop bench again at the fast
corner and reading it edge by edge, by driving the logic through cases at its
limits in a copy of the logic bench, by a trial of the logic through the kit's
stock OpenROAD flow outside the project, and by small numpy models of the
changed plan. The table below keeps each finding with the test or run that
covers it. "Now" names the test or run that covers a finding, with its
result. "Waits" names the later part that brings the covering test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-34
     - After the six-step reference step the type-II loop's overshoot decays
       over KP/KI, about 22 cycles, so the judged window (12 to 27 cycles
       after the step) holds 20.6, 20.6 and 34.4 ps rms in the model twin at
       typical, slow and fast (0.62, 0.47 and 1.32 TDC steps). A correct
       loop fails at fast, and ``lock_corners`` went back to the pending
       list.
     - high
     - The verdict judges the residue about the linear step response fitted
       to the transistor run, together with the fine-gain test of DR-39.
     - Now: unit tests of the verdict on a correct loop's tail after the six-
       step reference step at 33.3, 43.8 and 26.0 ps over several seeds; row
       ``lock_corners`` met at the three corners in the whole CI run of commit
       ddbc53e (schematic), with the residue at 0.18, 0.12 and 0.24 TDC steps
       rms.
   * - DR-35
     - CI took 4,273 to 6,403 s on its last three landings. The loop bench
       took 53 to 75 CPU minutes a corner, the TDC deck's 63 runs 60, the
       DCO deck 56 (mostly gmin stepping in its DC sweep), the DTC 44 and
       the divider 40, so the spur bench and its planted fault run out of CI.
     - high
     - A CPU budget for every bench. The run in lock held to about 16 edges,
       the probe folded into the pass, the pass's DTC run cut to bit
       weights, and the DCO's DC sweep made to converge without gmin
       stepping.
     - Now: the whole CI run of commit ddbc53e (schematic) took 2,111 s with
       the spur rows and the planted fault on the fine MSB load in sign-off,
       the fault caught at three corners. Its CPU table shows the loop bench at
       30.4 minutes at fast against 25, the DTC bench at 6.7 against 5 and the
       divider at 4.0 against 4, each on the pending list, and every other
       bench within its budget.
   * - DR-36
     - A temperature-flat core left the ring's process spread of about 2.2
       to 1 against a 2.1 to 1 band set (fast corner's low end at 741.9
       MHz). A 4-bit binary bank over 3 to 1 stepped by 5.2 to 13.5%
       against a least FINE range of 9.2% and left gaps (overlap -46.9% at
       slow and cold).
     - high
     - The flat core with a 6-bit binary bank of at least 3.3 to 1 whose
       steps are at most 4%.
     - Now: the DCO's band rows at the three corners and at both crossings,
       the fast-hot ones new rows of the configuration. The DCO bench on the
       six-bit DCO (schematic) gave band sets from 195.7 to 839.4 MHz at
       slow, 1.71 V, -40 C and 409.9 to 1146.8 MHz at fast, 1.71 V, 125 C,
       with at least 64.9% overlap in every run. The span is 2.80 to 4.29
       and the largest step 4.29%, so the plan's 3.3 to 1 at the fast
       corners and 4% at the slow ones stay open (pending list).
   * - DR-37
     - With 16 graded bands over 3 to 1 (7.6% steps) and a 9.5% FINE range,
       each band's 30 to 70% window covers 3.8%. At 770 MHz the band check
       steps from band k to k+1, FINE rails, LOL restarts the search, and
       the search returns to band k.
     - high
     - A FINE range of at least 2.5 band steps, so that the windows tile,
       which needs band steps of at most 4% and six band bits.
     - Now: 16 logic-bench cold starts with the slow and fast corners'
       parameters, at 28 and 72% of a band's FINE range and at 6.0 and 8.0,
       each locked with FINE within 30 to 70% (model). The DCO bench gives a
       FINE range of 2.81 to 4.61 band steps over the corners and crossings
       (schematic).
   * - DR-38
     - Calibrated at -40 C with FINE at 30% of a 9.5% range, heating to
       125 C at the slow process asks for a 6% move (63% of the range), so
       FINE rails and LOL restarts the search, losing about 15 us.
     - high
     - While locked, FINE leaving 15 to 85% steps the band by one and moves
       the integral by that pair's band step, measured at calibration
       (1.5 us, start-up 20.5 us).
     - Now: logic-bench cases ``temp_bands`` and ``temp_cool``, two band
       steps each way while locked with no LOL (model). The model's
       ``temperature_drift`` gave 0, 0 and 2 unlocks at typical, slow and
       fast (model bench at commit 41b252a), so the row stays open at fast,
       where the step is taken at 85% of a bowed FINE curve but measured
       near mid-range.
   * - DR-39
     - At 730 MHz a fine gain of 0.5 leaves 24.7 ps rms uncancelled, 0.56
       TDC steps at the slow corner's 43.8 ps step, under the 0.7 bound,
       while typical and fast fail.
     - high
     - The residue is regressed on each edge's fine residue, and the fitted
       fine-gain error must lie within 25% either way.
     - Now: unit tests at 43.8 ps with half the fine gain, and the coarse-only,
       1.5 times and clean cases at each corner's step; the loop bench prints
       the fine-gain error, -4.2, -1.7 and +2.2% in the whole CI run of commit
       ddbc53e (schematic).
   * - DR-40
     - The per-corner budgets, the spur bench's eight runs, the crossing
       rows and the faults' reruns add to 232 to 237 CPU minutes, not the
       220 stated, and the loop's own runs already take 20.4 minutes at
       typical.
     - medium
     - The loop bench's budget is 25 CPU minutes a corner with its DTC run
       cut, the TDC's 8, and the budget table states its sum.
     - Now: the CI log's table of each bench's worst corner against the
       architecture's budgets, in the whole CI run of commit ddbc53e
       (schematic); the loop bench's three corners took 74.2 CPU minutes in
       all.
   * - DR-41
     - One typical mismatch sample cut the DCO's top by 11.2% (861.5 to
       764.8 MHz). Applied to the 3 to 1 set's 869.9 MHz top at slow and
       cold it leaves 772 MHz, short of 799.9 MHz.
     - medium
     - A band set of at least 3.3 to 1, a bias core and base mirror sized for
       a 3-sigma shift of at most 3%, and mismatch samples of the DCO bench
       at both crossings.
     - Partly: the bias core and mirrors were sized for 1.1% current sigma
       (20 samples, typical), and ``spur_mismatch`` was met at -42.4 dBc
       with every channel reached in its five samples (CI run of commit
       61eaf27, schematic).
       The crossings' band-end rows have no mismatch samples yet, and one
       sample at slow and cold sat 4.0% low at fixed codes (pending list).
   * - DR-42
     - Locked at 6.0, a write of 8.0 (or 8.0 to 6.0) needs five bands and the
       retune steps one, so FINE rails and the sequencer waits in its
       locking state with LOCK and LOL both low.
     - high
     - A word change steps the band by as many bands as the preload asks
       for. A timeout on the locking state raises LOL and restarts the
       search.
     - Now: logic-bench cases ``word_span`` (6.0 to 8.0 and back, relocks
       5.16 and 3.94 us after the writes), ``word_retune`` (a second word
       during the retune's pull-in) and ``lock_timeout`` (LOL at 9.74 us,
       one band search, lock at 25.59 us). The band moves by a fixed typical
       step of 355 FINE codes, and the cases run at typical only.
   * - DR-43
     - After a 3 us reference stop the loop relocks 1.7 us after the
       reference returns and 30 ns later restarts the band search, because
       the LOL run counter is still full. Lock returns at 24.6 us and the
       host's closure presets are replaced.
     - high
     - The LOL run counter is cleared in every state other than locked.
     - Now: logic-bench case ``ref_loss`` checks one relock, no band search
       after it, the locked state and the closure presets kept.
   * - DR-44
     - With the configuration toggle odd, HRESETB alone resets the sending
       side of the handshake to a zero image, and the loop takes it as a new
       word (FCW, KP, KI, G and the TDC step at 0).
     - high
     - The sending side resets to the registers' own reset image and marks
       it pending, so the loop receives what the host reads back.
     - Now: logic-bench cases ``hreset_odd`` and ``hreset_even``, in which
       the loop then runs on exactly the word and presets that the host
       reads back.
   * - DR-45
     - 7.3 to 7.4 during the DCO-gain step locks with KP and KI a third
       high (CAL_SPAN 4583 against 3475), and 7.3 to 7.9 during the TDC-step
       measurement sets CAL_FAIL and never locks.
     - high
     - A word written during calibration is held and restarts the
       calibration, so no measurement spans a word change.
     - Now: logic-bench cases ``cal_search``, ``cal_pullin``, ``cal_check``,
       ``cal_gain``, ``cal_tdc`` and ``cal_rescale``, a write in each
       calibration state, each checked against a cold start at the new word
       (``cold_7p4``, ``cold_7p9``) with no CAL_FAIL.
   * - DR-46
     - A 60 ns reference stop with HCLK at 20 ns (or 300 ns with HCLK at
       1 us) raises reference loss and LOL in the loop, but STATUS reads
       REF_LOSS 0.
     - medium
     - The cause stays sticky in the CKFB domain until a snapshot that
       carries it is acknowledged, or crosses as a toggle event.
     - Now: logic-bench cases ``loss_60ns`` (HCLK 20 ns) and ``loss_300ns``
       (HCLK 1 us) read REF_LOSS after each of four losses.
   * - DR-47
     - A 60 us reference stop 1 us before a window boundary gives a window of
       8069 against 29900, read as 197 MHz at 730 MHz, because the window
       is not restarted and the 16-bit sum wraps.
     - medium
     - Reference loss restarts the window, and the sum saturates.
     - Now: logic-bench case ``window_stop`` (the next reading 730.00 MHz
       against 730.11 MHz) and a unit check of the saturating sum.
   * - DR-48
     - With the DCO's RC filters the bias and mirrors still lie 9.4 dB above
       the ring's own at 1 MHz (-91.3 dBc/Hz at typical), from the base
       mirror's and the VBN diode's own flicker noise. The DCO term is 6.9
       ps of 7.85.
     - medium
     - Those devices grow in area or are source-degenerated with kit
       resistors until the bias's share lies 6 dB under the ring's (about
       4.5 ps in all).
     - Partly: the base mirror is now 8/4. The noise bench at typical puts
       the bias and mirrors 6.8 dB above the ring's own at 1 MHz (-94.4
       dBc/Hz at 600 MHz, jitter budget 5.84 ps), so the share stays on the
       pending list. A longer VBN diode reached -98.6 dBc/Hz but moved the
       slow corner's drift to 8.4% and was withdrawn. Row ``jitter`` is met.
   * - DR-49
     - The pass's 15 ps skew grid with crossings on 50 ps time steps put
       threshold 7 at -29.6 ps against -17.4 ps in a 4 ps sweep at typical,
       and the model's loop gain at fast was 0.94 against the transistors'
       1.17 (``step_error_pct`` 25.4%).
     - medium
     - The pass measures the middle thresholds on a skew ramp of a few ps a
       cycle, with time steps to match.
     - Now: the loop pass reads the middle thresholds on a 4 ps ramp, and its
       TDC step matches the one fitted to the transistor run within 0.8 ps at
       the three corners in the whole CI run of commit ddbc53e (schematic);
       ``model_agreement`` is met at typical and slow (12.3 and 11.6%) and
       missed at fast (24.5%), on the pending list. Waits: the model bench's
       own pass still sweeps on the 15 ps grid.
   * - DR-50
     - At FCW 7.3 the fast corner's run in lock saw ten residue values over
       its 38 edges and FSEL only 0, 32, 64, 96 and 128, so the fine stage's
       five low bits never switched on transistors.
     - medium
     - The run in lock takes a fraction near 0.3 whose residue visits most
       fine codes within its window (for example 0.3 + 3 x 2^-12), and the
       bench prints how many distinct FSEL codes it saw.
     - Now: the run in lock holds 0.3 + 3 x 2^-12 and the loop bench prints 18
       distinct FSEL codes at each of the three corners in the whole CI run of
       commit ddbc53e (schematic).
   * - DR-51
     - In the flow trial (sky130hd, CKFB 7.5 ns, 5% derate, ss_100C_1v60
       standing in for the slow corner) the logic routed cleanly but with a
       worst setup slack of -26.5 ns at slow and -3.8 ns at fast, from Q
       through the whole filter into FINE in one cycle. The monitor, LMS and
       calibration miss too.
     - high
     - Only the proportional path stays between Q and the next edge, as a
       selection among 15 registered products of KP. The integral runs a
       cycle later (4.59 MHz, 1.79 dB, 60 degrees), and LMS, monitor and
       calibration arithmetic is registered. The whole filter a cycle later
       with Kp 0.14 and Ki 0.0065 is the fallback.
     - Now: the flow bench (routed logic, extracted parasitics, commit
       7377db5) meets hold (0.12 ns at fast) and setup at fast (+0.15 ns),
       and the model meets ``bandwidth`` and ``peaking`` at three corners
       with the integral a cycle behind (5.07, 4.26 and 4.13 MHz; 1.68,
       1.86 and 1.89 dB, commit 342fbe1), with logic-bench case
       ``integral_latency``. Setup misses at slow by 9.41 ns: the count of
       ones of Q alone takes longer than the 4 ns that Q leaves, and the
       fallback does not close either (note on the proportional path at the
       slow corner); ``setup_slack`` stays on the pending list.
   * - DR-52
     - The same trial synthesised 10,479 cells with 1,574 flops against
       about 3,000 cells planned. Their clock tree alone would take about
       2.5 mW at 100 MHz, and the flow's power figure comes from its default
       activity.
     - medium
     - Registers only where the loop, calibration and host need them, and
       operands no wider than their ranges. The power row comes from the
       logic's own switching around the model at 800 MHz.
     - Now: ``power_logic`` 8.60 mW from the routed netlist's own switching
       at FCW 8.0 in lock, with clock gates on its enabled register banks, and 12,112
       cells with 1,879 flops and gates printed by the flow bench (commit
       7377db5). The cells stay four times the plan, and the power is four
       times the architecture's 2.0 mW.
   * - DR-53
     - An SDC that declares the three clocks asynchronous with
       ``set_clock_groups`` removes every path between them, so a late
       handshake passes timing unseen.
     - medium
     - Each crossing keeps a bound with ``set_max_delay
       -ignore_clock_latency`` and ``set_false_path -hold``.
     - Now: the flow bench's SDC bounds every crossing with
       ``set_max_delay -ignore_clock_latency`` and ``set_false_path -hold``,
       with no clock groups, and rows ``setup_slack`` and ``hold_slack`` read
       its timing.
