# Logic bench around the block models

## 1. Design

The logic bench (`benches/logic.py`, bench `logic`) closes the loop around the real `ustix_logic` with the model's real-number reference, DCO, divider, DTC and TDC models in Icarus, and drives the host port as firmware would. Each case is one run at the model's default parameters for its corner, noise off and seed 7, and checks its own outcome.

The DCO table of every case is a stand-in for the DCO bench's measured table of 64 bands, written by the bench over the model's. It is a linear bank, f = top · g(FINE) / (1 + (63 - band) · unit), whose parameters are given in the table below, with g bending as the ring's rate does with its starve current (to the power 0.58). The presets of a start at closure (band, FINE, KP and KI) are taken from the same table.

| Corner | Highest band at mid FINE | C_max / C_min | FINE range | Band step near 700 MHz |
|---|---|---|---|---|
| typical | 1350 MHz | 3.4 | 13% | about 160 codes |
| slow | 1150 MHz | 3.3 | 9% | about 260 codes |
| fast | 1500 MHz | 3.6 | 18% | about 110 codes | The bench first runs the reset test (`tb/reset_tb.sv`), in which both resets fall from unknown with every clock still, the clocks then run with reset held, and the logic is released. It prints `cases`, `failures` and `reset_unknowns`, and every failed check as a `miss:` line. A case that fails is kept and counted, never dropped.

## 2. Cases

The cases and their checks are given in the table below. A cold start writes the word with DITHER_EN and LMS_EN and releases RESETB, and a start at closure also sets CLOSE on the presets that the model computes for the channel.

| Case | Corner | Start and stimulus | Checks |
|---|---|---|---|
| cold_6p0, cold_8p0 | typical | Cold start at 6.0 and 8.0 | LOCK within 25 µs of release, no CAL_FAIL, LOCK held 5 µs, M within 5 to 10 |
| cold_6p01 | typical | Cold start at 6.01 | As above, M asserted within 5 to 10 at every change |
| lms_0p3, lms_2m10 | typical | Closure at 7.3 and 7 + 2^-10, G preset 8% low | G within 3% of the model's after 60 µs, no LMS_FAIL, LOCK held |
| lms_integer | typical | Closure at 7.0, G preset 330 (clamp at 320) | G unchanged after 60 µs, no LMS_FAIL |
| cal_fail | typical | Cold start at 8.0 with every band at 0.5 of its frequency, so that no band reaches 800 MHz | CAL_FAIL set, no LOCK |
| ref_loss | typical | Closure at 7.3, reference stopped for 3 µs | LOL without LOCK, FINE held, relock within 10 µs of return, LOL cleared, REF_LOSS sticky |
| ref_flag | typical | Closure at 7.3, reference stopped | REF_LOSS and LOL read over HCLK with the reference stopped, and set again after a clear |
| word_change | typical | Closure at 7.3, word 7.35 while locked | Relock within 10 µs, no LOL, word taken |
| word_refused | typical | Closure at 7.3, word 8.5 written | Old word kept, FCW_ERROR set with LOCK held, cleared by a one |
| lol_quiet | typical | Closure at 7.3, then word 7.31 | No LOL over two full monitor windows after LOCK and after the word change, monitor reading within 0.1% |
| fine_latency | typical | Closure at 7.0, dither and LMS off, reference step of 90 ps | FINE moves at the second CKFB edge after the FB edge whose code first shows the step |
| close_bit | typical | CLOSE set | No band search (state 8 or 9), LOCK within 5 µs on the preset band |
| tdc_fast | fast | Cold start at 6.0, die from -40 to -37 °C over 30 µs | Coarse step in TDC steps within 5% of the model's, no LOL |
| word_temp | typical | Closure at 7.3, word 7.38, die from 27 to 42 °C over 52 µs | Relock, no LOL through the ramp, FINE off its rails |
| fast_retune | fast | Closure at 7.00, word 7.10 | Relock within 10 µs, no LOL |
| band_0, band_1, band_2 | typical | Cold start half-way between the mid-scale frequencies of adjacent bands | LOCK within 25 µs, FINE within 30 to 70%, LOCK held 3 µs |
| band_slow_0 to band_slow_7, band_fast_0 to band_fast_7 | slow, fast | Cold start at 28% and 72% of FINE in three bands spread over 600 to 800 MHz, just outside the band check's window, and at 6.0 and 8.0 (DR-37) | As band_0 |
| temp_bands | slow | Cold start at 7.3 at -40 °C, die heated to 125 °C from 28 to 118 µs with the flat bias's stand-in drift (0.97, 1.0 and 1.04 at -40, 27 and 125 °C) (DR-38) | Both band steps measured, at least two band steps while locked, no LOL, LOCK held, the integral's FINE within 14 to 86% through the ramp |
| temp_cool | slow | Cold start at 7.25 at 125 °C, die cooled to -40 °C from 28 to 118 µs with the same drift, so the band steps upwards | As temp_bands |
| word_bands | slow | Cold start at 6.2, word 7.8 once locked | Relock within 20 µs, no LOL, three bands or more without a band search, FINE within 30 to 70% |
| word_span | typical | Closure at 6.0, word 8.0, then 6.0 again | Each relocks with FINE within 20 to 80%, no LOL |
| word_retune | typical | Closure at 6.0, word 8.0, then 7.0 during the pull-in in the new band | One band search, LOCK at 7.0 with FINE within 20 to 80%, LOCK held, no LOL, closure gains kept |
| lock_timeout | typical | Closure at 7.3 with every band at 1.15 of its frequency, so the preset band cannot reach the word | LOL from the locking state without LOCK, one band search, then LOCK with no CAL_FAIL |
| ref_loss | typical | As above, then 3 µs more | One relock, no band search, state 9, KP and KI still the closure presets |
| hreset_odd, hreset_even | typical | Closure at 7.35, HRESETB alone for 100 ns with the configuration toggle at 1 and at 0 | The loop's word, KP, KI, TDC step, G, DITHER_EN and LMS_EN equal the registers read back, relock at the reset word 7.3, no LOL, M within 5 to 10 |
| cold_7p4, cold_7p9 | typical | Cold start at 7.4 and 7.9 | As cold_6p0, and the calibration that the next cases are held to |
| cal_search, cal_pullin, cal_check, cal_gain | typical | Cold start at 7.3, word 7.4 written so that the sequencer meets it in state 2, 3, 4 or 5 (in state 5 between the two sums) | The word met that state, a further band search and LOCK on 7.4, KP, KI and CAL_SPAN within 5% of cold_7p4's times the model table's gain ratio of the two operating points, CAL_STEP within 5%, CAL_FAIL never set |
| cal_tdc, cal_rescale | typical | As above, word 7.9 in state 6 or 7 | As above against cold_7p9 |
| loss_60ns | typical | Closure at 7.3, four 60 ns reference stops at host clock phases a quarter period apart, HCLK at 20 ns | Each loss raises LOL, REF_LOSS reads 1 on two reads after each loss and 0 after a clear |
| loss_300ns | typical | As above with 300 ns stops and HCLK at 1 µs | As above |
| window_stop | typical | Closure at 7.3, reference stopped for 60 µs from 1 µs before the end of the first whole monitor window | That window is not counted, and the next reading is within 0.1% |

The band check of state 4 lasts one edge, so cal_check times its write from the pull-in's run of codes and holds HCLK low once for one reference period to set its phase against CKFB. Every case that writes in a calibration state checks the state that the word met, so a write that misses its state fails rather than testing another one. A case that takes a cold start as its reference fails when that cold start fails its own checks. A word lies inside the 30 to 70% windows of one to three bands, so the reference's gains are moved by the ratio of the DCO model's static gain at the cold start's band and FINE to that at the case's.

The model's default DCO moves by 28.6% from 27 to 125 °C at fixed codes, far more than the 5% that the architecture allows the DCO, so tdc_fast and word_temp use drifts of about 1% and 4.4%, and temp_bands and temp_cool set their own drift of 7.2% from -40 to 125 °C. At the slow corner a band step is about 28% of the FINE range, so where the calibrated FINE lies near 30% (7.3 at 125 °C, for example) the band above cannot be measured, and the step below stands in for it. The ramps must be widened once the model carries the temperature coefficient of the DCO bench, and the stand-in table must give way to the bench's measured one.

## 3. Results

The run `signoff sim signoff/ustix.toml logic --corner typical` at commit 615e9fa gave the figures in the table below (RTL with the block models at their default parameters and the stand-in DCO table, no schematic or layout). It took 1.1 CPU minutes. The cold starts one by one, and the start-up step by step, are given in the results on the logic with the 6-bit band.

| Figure | Result | Limit |
|---|---|---|
| cases | 56 | at least 8 |
| failures | 0 | 0 |
| reset_unknowns | 0 | 0 |
| Cold start to LOCK at 6.0, 6.01 and 8.0 | 19.40, 20.88 and 19.42 µs | 25 µs |
| Slowest cold start (band_fast_0, fast corner) | 23.19 µs | 25 µs |
| FINE at LOCK in the 24 band cases | 317 to 598 (31 to 58%) | 30 to 70% |
| Band steps while locked in temp_bands and temp_cool | 2 down and 2 up, no LOL | at least 2, no LOL |
| Relock after a word change from 6.2 to 7.8 (slow) | 6.30 µs, no band search | 20 µs |
| Relock after a word change from 6.0 to 8.0 and back (closure) | 10.94 and 7.92 µs | 20 µs |

The words at the edges of the band check's window at the slow and fast corners all end with FINE inside 30 to 70%, which is the failing case of DR-37. The start-up exceeds the plan's 20.5 µs at the fast corner, where the first pull-in and the pull-in after the band check's move take 3.4 and 2.8 µs against 2.0 µs each.

The planted fault `tests/faults/lms_sign.patch` inverts the sign of the LMS update. With it, G runs to its lower clamp at 7.3 and 7 + 2^-10, LMS_FAIL is set at 7.3 and the bench reports 3 failures (copy of commit a6c013e).
