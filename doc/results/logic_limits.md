# Logic at its limits: word span, timeouts, resets, writes during calibration, short losses

## 1. Design changes

The sequencer now moves the band by as many bands as a word change asks for. The preload ΔFCW × 100 MHz / K is saturated into FINE codes a cycle after its product, added to FINE on 15 bits, and the band then steps by one an edge (state 13) while the FINE target lies outside 30 to 70%, moving the target by 355 codes, the typical band step. A moved band goes through pull-in and the band check on the settled FINE before the locking state. The locking state times out after 1,023 edges, which raises LOL and restarts the band search, and the LOL run counter counts only in the locked state. A word written in states 2 to 7 aborts the calibration task in hand (the calibration's new restart input) and starts the search again on the new word (state 12). A word written during a retune starts a band search that keeps the gains, because the first word's preload no longer holds once the loop has pulled in on the second (commit ef11d61).

HRESETB alone marks the registers' reset image pending, and the handshake's image register has no reset, so the loop never takes a cleared image. CLOSE and the band and FINE presets act only while the loop does not track, so they no longer cross. The causes of REF_LOSS, LMS_FAIL and CAL_FAIL are kept in the CKFB domain until a snapshot takes them and travel beside the snapshot, and each snapshot that carries a cause sets its flag once. The monitor's window restarts on reference loss with the partial window discarded, its sum saturates at 0xFFFF, its error limits are registered, and the lock detector takes the TDC code a cycle late.

## 2. Logic bench cases

Each new case was run on the RTL of commit a9e0e84 (before) and of commit ef11d61 (after), both with the bench of commit a6c013e, by `build/venv/bin/python benches/logic.py CASE ...` in Icarus around the block models at their default parameters (model, no schematic or layout). Commit a9e0e84 has no `word_written`, so its copy of the bench watched `word_change` in its place for the state that a word met. The figures are given in the table below.

| Case | Before (a9e0e84) | After (ef11d61) |
|---|---|---|
| word_span, 6.0 to 8.0 | no LOCK 20.3 us after the write, BAND 11, FINE 1023 | LOCK 5.16 us after the write, BAND 15, FINE 450 |
| word_span, 8.0 to 6.0 | LOCK 2.64 us after the write, BAND 10, FINE 371 | LOCK 3.94 us after the write, BAND 10, FINE 362 |
| word_retune, 6.0 to 8.0, then 7.0 during the pull-in | no pull-in, no search, BAND 10, FINE 1023, no LOCK at 7.0 | one search, LOCK at 7.0 in BAND 12 at FINE 637, closure gains kept |
| lock_timeout | LOCK and LOL both low 15 us after release, no search, still in state 8 without LOCK at 40.2 us | LOL 9.74 us after release, one search, LOCK 25.59 us after release |
| ref_loss | relock, then a band search (2 LOCK rises, state 3) | relock, no search, state 9, KP 57 and KI 43 kept |
| hreset_odd | loop word 0x000000, KP/KI 0x2C3A, TDC 105, G 0, 8 moduli outside 5 to 10, no LOCK | loop word 0x74CCCD, KP/KI 0x2734, TDC 98, G 555 as read back, LOCK, no LOL |
| hreset_even | loop word 0x75999A, KP/KI 0x2C3A against 0x2734 read back | as read back, LOCK, no LOL |
| cal_search (7.3 to 7.4) | no further search, KP 51, KI 39, CAL_SPAN 3137 in band 14 | a second search, KP 51, KI 38, CAL_SPAN 3136 in band 14 |
| cal_pullin (7.3 to 7.4) | no further search, KP 58, KI 43, CAL_SPAN 3476 in band 13 | a second search, KP 51, KI 39, CAL_SPAN 3136 in band 14 |
| cal_check (7.3 to 7.4) | no further search, KP 57, KI 43, CAL_SPAN 3476 in band 13 | a second search, KP 51, KI 38, CAL_SPAN 3136 in band 14 |
| cal_gain (7.3 to 7.4, between the two sums) | no further search, KP 105, KI 79, CAL_SPAN 6245 | a second search, KP 57, KI 43, CAL_SPAN 3478 in band 13 |
| cal_tdc (7.3 to 7.9) | CAL_FAIL, no LOCK in 45 us, FINE 1023 in band 13 | a second search, KP 53, KI 40, CAL_SPAN 2975, CAL_STEP 77 in band 15 |
| cal_rescale (7.3 to 7.9) | no LOCK in 45 us, FINE 1023 in band 13 | a second search, KP 53, KI 40, CAL_SPAN 2974, CAL_STEP 77 in band 15 |
| loss_60ns, HCLK 20 ns | REF_LOSS read after 2 of 4 losses | after 4 of 4, on two reads, cleared by a one |
| loss_300ns, HCLK 1 us | REF_LOSS read after 1 of 4 losses | after 4 of 4, on two reads, cleared by a one |
| window_stop | window across the stop counted as 8076, 197.2 MHz | not counted, next reading 29901 (730.00 MHz against 730.11 MHz) |

The cold starts at the new words, against which the cal cases are held, gave KP 50 and 53, KI 38 and 40, CAL_SPAN 3135 and 2973 and CAL_STEP 85 and 77 at 7.4 and 7.9, in bands 14 and 15. At 7.4 FINE settles at 31% of band 14 or 63% of band 13, both inside the band check's window, and which band a search finds depends on the loop's state when it starts. The gains of a case in another band are therefore held to the cold start's times the ratio of the model table's DCO gain at the two bands and FINE codes (1.099 from band 14 at FINE 313 to band 13 at FINE 648), which the measured CAL_SPAN ratio (3478 against 3135, 1.109) follows within 1%. The window sum's saturation is checked by `tb/window_tb.sv` in `tests/test_logic.py`: 7,000 cycles at modulus 10 read 65535 where a 16-bit sum would wrap to 4464.

## 3. Bench time, size and timing

The whole logic bench, run by `signoff sim signoff/ustix.toml logic --corner typical` and timed with `time` on this machine, is given in the table below (user and system CPU time of the runner and its Icarus runs). The budget is 5 CPU minutes. The CPU time moved by about 20% between runs of one commit with the machine's load (45.7 and 54.3 s at commit f3c34e0).

| Commit | Cases | Failures | CPU time |
|---|---|---|---|
| a9e0e84 | 20 | 0 | 18.9 s |
| f3c34e0 | 35 | 0 | 45.7 s |
| a6c013e | 36 | 0 | 47.0 s |

The size from `yosys -p "read_slang ...; synth -top ustix_logic; stat"` (the synthesis of `tests/test_rtl.py`, generic cells) is given in the table below.

| Commit | Cells | Flops |
|---|---|---|
| a9e0e84 | 10,759 | 1,574 |
| 4be1840 | 11,142 | 1,585 |
| df1d1a9 | 11,056 | 1,630 |

The sequencer's change of commit ef11d61 adds no register.

Dropping CLOSE and the band and FINE presets from the crossing image saved 28 flops. The band arithmetic, the locking timeout, the kept causes, the registered monitor limits (32) and the lock detector's registered code (12) added the rest.

A scratch estimate of the worst setup slack at endpoints in these files was made with yosys (Kogge-Stone adders, `abc -D 7125`, `sky130_fd_sc_hd__ss_100C_1v60`) and OpenSTA at a 7.5 ns CKFB with a 5% late derate and Q 3.5 ns after CKFB. It has ideal clocks and no buffering or resizing, so high-fanout nets dominate it, and the flow bench is the judge. Its figures are given in the table below.

| Endpoints | 47dead0 | df1d1a9 | Worst path at df1d1a9 |
|---|---|---|---|
| sequencer | -10.73 ns | -6.61 ns | state decode on an unbuffered net into the load register |
| monitor sum | -3.02 ns | 0.86 ns | |
| monitor count and error | -6.07 ns | 0.70 ns | |
| monitor windows | -0.86 ns | -0.67 ns | run flag on an unbuffered net |
| lock detector | -12.06 ns | -10.27 ns | Q through the filter's error into the lock detector's first register |
| kept causes and status image | -1.90 ns | -1.90 ns | handshake busy into about 160 enables |

Before the change the sequencer's worst path was the 36-bit sum of the integral and the preload, 17.9 ns, and the monitor's was the word offset, the deviation and its compare into the window error.

## 4. Model and loop benches

The model bench at typical (`signoff sim signoff/ustix.toml model --corner typical`, model fitted to the schematic) gave the rows in the table below at commit df1d1a9 (7.6 CPU minutes), and the same figures to the digits printed at commit a6c013e (8.4 CPU minutes), beside the CI run of commit ddbc53e, whose RTL and model are those of a9e0e84.

| Row | ddbc53e | df1d1a9 |
|---|---|---|
| `bandwidth` | 5.31 MHz | 5.31 MHz |
| `peaking` | 1.57 dB | 1.57 dB |
| `lock_time` | 15.9 us | 15.9 us |
| `monitor` | 0.0006% | 0.0039% |
| `jitter` | 8.1 ps | 8.25 ps |
| `temperature_drift` | 19 | 15 |
| `model_assertions` | 2 | 6 |

The model bench at slow and fast (`signoff sim signoff/ustix.toml model --corner slow,fast -j 2`, model fitted to the schematic) was run on a copy of commit a9e0e84 and on commit 416bc3a, whose RTL is that of df1d1a9. It gave the rows in the table below.

| Row | Slow, a9e0e84 | Slow, 416bc3a | Fast, a9e0e84 | Fast, 416bc3a |
|---|---|---|---|---|
| `bandwidth` | 4.55 MHz | 4.83 MHz | 4.43 MHz | 4.34 MHz |
| `peaking` | 1.71 dB | 1.66 dB | 1.70 dB | 1.76 dB |
| `lock_time` | 18.2 us | 18.1 us | 16.5 us | 16.6 us |
| `monitor` | 0.0026% | 0.0040% | 0.0026% | 0.0007% |
| `temperature_drift` | 9 | 11 | 18 | 16 |
| `model_assertions` | 1 | 2 | 7 | 7 |

The bandwidth at slow moved because the cold start that sets the response run's codes measured a TDC step of 153 against 148 (FSEL LSB times 4), 3.4% apart and within the calibration's 5%, which gave KP 112 and KI 84 against 108 and 81. The DCO gain it measured was the same (84.12 kHz). The preload of the gain measurement's word moves is now a whole number of FINE codes and comes a cycle later, the only change that acts during a calibration without a host write, but its path to the TDC-step measurement was not traced.

The six failed assertions at typical all come from the temperature-drift run, where G moves away from its ideal while the loop is out of lock. That run starts at -40 °C, where the calibration fails and the loop now leaves its locking state after 1,023 edges instead of waiting in it.

The loop bench at typical (`signoff sim signoff/ustix.toml loop --corner typical`, commit df1d1a9 with the d_cosim library built from it, schematic, 27.4 CPU minutes) gave `locked` 1, model settle to LOCK 1.38 us, residue 5.95 ps rms and 11.1 ps peak (0.18 and 0.34 TDC steps), fine-gain error -4.2% and `step_error_pct` 12.33%, the figures of the CI run of commit ddbc53e.
