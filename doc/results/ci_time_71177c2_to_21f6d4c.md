# CI run time from commit 71177c2 to commit 21f6d4c

## 1. Seen

A whole CI run on a clean clone of commit 71177c2 took 6,780 s on this machine, and CI on commit 273a0d7, which changed no bench, did not finish within its limit of 7,200 s. The sign-off run starts its benches in the order of the specification rows on eight workers: the DCO deck at three corners, the TDC deck at three corners and its 60 mismatch samples, the DTC and divider decks, and only then the loop bench. In that run the loop started 29 to 33 minutes in, because the TDC runs took 150 to 270 s each, and its fast corner then took 79 minutes.

## 2. Cause

The loop bench itself cannot be shortened much without changing what it simulates (note on the loop run time). The time before it is set by the TDC runs, 63 of them at about three minutes each, and the DTC and divider runs, queued just ahead of the loop, still hold workers when its fast corner is due to start.

## 3. Tries

The loop and TDC rows are scratch runs of the decks that the whole run of commit 71177c2 wrote, changed only in the setting named; the DTC, divider, DCO and whole-loop rows are `signoff sim signoff/ustix.toml BENCH --corner CORNER` runs of the changed decks. Times are seconds of one ngspice run (its own analysis time for the scratch runs, wall time for the others) with four to eight runs side by side; the DTC and divider times are set against the whole run's, which had eight. All are schematic.

| Deck, run | Setting | Time | Result |
|---|---|---|---|
| Loop, first 100 ns, typical | KLU (as committed) | 278 s, 22,778 iterations | reference |
| | 25 steps a DCO cycle in place of 50 | 259 s | FB edges moved by up to 358 ps in nine cycles, so the ring ran about 0.4% fast |
| | Gear integration | 306 s | slower, more rejected steps |
| | `abstol` 1e-10 or 1e-9 | 327 to 330 s | same iteration count, no gain |
| | device bypass | 237 s | faster, but see below |
| | `.save` of the eight vectors read | 250 s against 258 s side by side | output identical to the byte |
| TDC, typical, mismatch sample 1 | sparse solver (as committed) | 171 s | levels 15, offset 4.41274 ps |
| | KLU | 147 s | same figures |
| | KLU and bypass | 95 s | offset 4.41207 ps; at the fast corner 3 of 20 samples failed their operating point with KLU (`out of range for ^` in a poly resistor) |
| | bypass | 113 s | offset 4.41207 ps |
| | bypass and `.save` | 109 s | identical output to bypass alone |
| DTC, three corners | KLU and bypass | 429, 424, 585 s against 744, 606, 948 s | fine range 315.2, 344.1, 272.3 ps against 315.2, 344.1, 272.2 ps |
| Divider, typical | KLU and bypass | 213 s against 331 s | no count errors, but the DCO's highest frequency moved from 934.7 to 932.8 MHz |
| DCO, typical | bypass in its transients | failed | its own check stopped the run ("FINE 511 to 512 moved the frequency the wrong way") |
| Loop, slow corner, whole bench | bypass | 2,522 s of CPU | `locked` 0: the error swung to -97 ps near cycle 30, where the run without bypass reached -53 ps |

Device bypass skips the evaluation of a device whose terminal voltages moved less than the tolerances. In the TDC and DTC decks that leaves every judged figure within the numerical error already known for these benches, apart from one TDC mismatch sample at the fast corner whose offset moved by 5 ps (one code at one 10 ps skew step flipped). With the ring oscillator it is wrong for this work: one FINE step moves the ring's frequency by about 0.016%, below what bypass resolves, so the DCO deck's monotonicity check failed and the closed loop at the slow corner followed a different, larger swing.

## 4. Fix

The TDC deck runs with device bypass and saves only the vectors that it reads; the DTC deck runs with bypass. The loop bench saves only the vectors that it reads in its band sweep, tuning, probe and closed-loop runs, which leaves its output unchanged. The DCO and divider decks and the loop bench run without bypass. The loop keeps 50 steps a DCO cycle.

The whole CI run on a clean clone of commit d9b8830, which carries these changes, took 5,224 s against the 6,780 s of commit 71177c2. The loop started about 16 minutes in, took 53, 46 and 69 minutes at the typical, slow and fast corners, and gave the same figures as before at all three. The loop's fast corner is still most of the run, so a machine that takes about 38% longer than this one would still reach CI's limit of 7,200 s.

## 5. The two-run loop bench

The loop bench now runs the specification's two runs in place of the whole settle, but its block pass is long: in its first runs on this machine, with a sign-off run and other work beside it, the pass took 35 to 50 minutes a corner, of which the top-level run with FINE stepped once a reference period took 17 to 27 minutes and the DTC run about 12, before the transistor run in lock. The model and spur benches make the same kind of pass and took over 60 and about 17 CPU minutes a run, so they were moved to their own configuration (`make model`) and their rows stand on the pending list. The TDC deck's search cut its reads by a third to a half, but a run still takes about 3 CPU minutes, and it runs 63 times. CI is therefore expected to take 80 to 100 minutes on 8 cores. The next cuts are the top-level run of the pass (shorter FINE sequence), the DTC run (fewer codes), and one TDC run a corner whose mismatch samples read only the brackets around mid code.

## 6. Cuts to the passes and the TDC samples

The loop pass's top-level run now steps FINE through a 7-long maximal-length sequence at the closed-loop runs' largest step and the divider through its four longest moduli (100 ns against 170 ns), and its TDC sweep runs beside the DCO, top-level and DTC runs. The top-level runs' operating point goes straight to gmin stepping, which saved about 4 CPU minutes a run (note on the loop's operating point). The DTC run takes the DTC bench's tolerance and prints its source times in full, which a scratch run put at 411 against 787 CPU seconds (note on the DTC bench time). The TDC deck's mismatch samples search only the middle thresholds and take about 30 s against 180 s, and its corner runs 98 to 127 s against about 205 s (note on the TDC bench time). The model bench makes its own pass and took 17 CPU minutes at typical, so it runs in CI; the spur bench takes 9 to 12 a run and stays out.

The loop bench's first whole runs after these cuts (`signoff sim signoff/ustix.toml loop --corner typical,slow,fast -j 3`, commit cde9ca9, before the DTC run's and TDC sweep's changes, on a machine carrying 8 to 13 runs) took 58.5, 51.8 and 74.7 CPU minutes at typical, slow and fast: 27 to 31 for the pass and 25 to 44 for the probe and the run in lock. Under that load the typical pass took 51 minutes of wall time, of which the band sweep took 9.5, the top-level run 20.5 and the DTC run 11. The transistor run in lock, 31 edges after a 10 ns release and a few start cycles, stays the largest single run.

## 7. The DTC run beside the DCO runs

The loop pass's DTC run took the divider's clock-to-output from the top-level run, so it waited for it. The coarse stage retimes DIV on a DCO phase, so FB's time after P0 does not move with DIV while DIV stays inside the retiming window. The DTC run now places DIV a quarter DCO period after P0, as the DTC bench does, runs beside the DCO runs from the start of the pass, and its offset is moved by the difference to the divider's measured clock-to-output. Scratch runs of the DTC run at both placements (commit 7bd5f67 with the header and netlist of the loop bench's run folders of commit cde9ca9, schematic) gave the figures below.

| Corner | DIV after P0 | Fine step | Offset from DIV at the clock-to-output | Largest difference in the fine table | Largest difference in the coarse errors |
|---|---|---|---|---|---|
| Typical | 342.5 ps (a quarter period) | 1.2360 ps | 1367.5 ps | | |
| Typical | 240.4 ps (clock-to-output) | 1.2357 ps | 1367.8 ps | 0.92 ps | 0.65 ps |
| Fast | 342.5 ps | 1.06832 ps | 1206.13 ps | | |
| Fast | 195.4 ps | 1.06796 ps | 1206.13 ps | 0.55 ps | 0.48 ps |

In the loop bench's run of commit f052428 (`signoff sim signoff/ustix.toml loop --corner typical,slow,fast -j 3`, with a model bench, two DTC benches and a helper's DCO runs beside it, load 6 to 12 on 8 cores) the pass took 856, 790 and 1,015 s of wall time at typical, slow and fast against 2,500 to 3,000 s before, and 1,385, 1,222 and 1,656 CPU s. The probe and the run in lock then took 2,304, 1,941 and 3,025 CPU s (3,224, 2,640 and 3,935 s of wall time), so the transistor runs are now about two thirds of the bench, and the bench took 68, 57 and 83 minutes of wall time. The run of commit a1be12f, on a machine less loaded, took 53, 47 and 65 minutes.

The whole CI run on a clean clone of commit 21f6d4c, which carries this change, took 4,709 s (`bash .ci/run` with an empty HOME, alone on the machine for its first 50 minutes and beside a model and a loop bench run after that). The loop bench took 60, 51 and 75 minutes of wall time at typical, slow and fast, of which the passes took 26, 22 and 30 CPU minutes and the probe and the run in lock 39, 32 and 49. The benches took about 455 CPU minutes in all, so the run cannot reach 45 minutes on eight cores by packing alone. The next cuts must come from the transistor runs in lock, the model bench's pass (28.8 CPU minutes at typical) and the DTC, DCO and divider benches, each two to three times its budget.
