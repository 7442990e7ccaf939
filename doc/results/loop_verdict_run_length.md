# Loop bench: residue verdict and shorter runs

## 1. Bench

The loop bench's block pass now runs the analog top level once with the logic in it. BAND and FINE come from sources that follow the logic's own reset and preset, so the run matches the run in lock up to its first steady FB edge. The preset is held for eight reference cycles after release, and the DCO's rate over that hold gives the FINE that the run in lock starts from, so the separate probe run is gone. FINE then steps once a reference period through the seven-code sequence while the logic drives the divider and the DTC, and the divider's cycles are checked against the moduli that the logic set. The TDC sweep reads the middle thresholds (±110 ps) on a ramp of 4 ps a cycle with a largest time step of 25 ps, and the outer thresholds on the 15 ps grid as before.

The run in lock holds FCW 7 + 315341·2^-20 (0.3 + 3·2^-12), follows 16 edges after the six-step reference step, and is judged on the residue of the phase error at the TDC pins about the loop's linear response fitted to the same run. That response applies the DCO gain and the share of a FINE step in its own cycle, both from the loop fit that gives the loop gain and bandwidth, to the FINE codes that the logic wrote, and fits the start error, the start frequency offset and the size of the step. The residue is also regressed on each edge's fine delay (FSEL read after the edge before, times the DTC's measured fine step), and the slope is the fine-gain error. The bounds are given in the table below.

| Check | Bound |
|---|---|
| Residue, rms | 0.7 TDC steps |
| Residue, peak | 2 TDC steps |
| Fine-gain error | ±25% |
| Output against the word times the reference's mean rate over the run | ±0.1% |
| FSEL and CSEL codes over the run | at least 3 and 2 |
| Divider cycles off the modulus, first correction of the wrong sign | none |

The reference step lies inside the judged run, so the output is compared with the word times the reference's own mean rate over the same span, read from its edges at the TDC pins.

The pairing of FSEL with edges was checked in the runs of section 2. The DTC's delay from each DIV edge to its FB edge followed CSEL·T/8 plus FSEL times the fine step, with the codes read after the edge before, at a slope of 1.000 (typical) and 1.002 (slow) with 5.0 and 4.2 ps rms left. With the codes read after the same edge or two edges before, about 450 ps rms was left.

## 2. Runs

The runs behind the figures are given in the table below. All are schematic with estimated wire loads.

| Run | Command | Commit | Corners |
|---|---|---|---|
| Before | `signoff sim signoff/ustix.toml loop --corner typical,slow,fast -j 3` | a1be12f | typical, slow, fast |
| After | `signoff sim signoff/ustix.toml loop --corner typical,slow,fast -j 1` | 7a1867f | typical, slow, fast |
| After, plot | `make loop` (the plot drawn by hand, see section 4) | 157e23c | typical |

The bench code of 7a1867f and 157e23c is the same, and the two typical runs printed the same figures.

## 3. Figures

The figures are given in the table below, before and after the cut at each corner. A dash marks a figure that the bench did not print before.

| Figure | Typical before | Typical after | Slow before | Slow after | Fast before | Fast after |
|---|---|---|---|---|---|---|
| `locked` | 1 | 1 | 1 | 1 | 0 | 1 |
| Raw rms error over the judged edges (ps) | 14.9 | 96.4 | 9.7 | 114.8 | 24.0 | 78.7 |
| Residue rms (ps, TDC steps) | - | 5.95, 0.18 | - | 4.81, 0.12 | - | 6.34, 0.24 |
| Residue peak (ps, TDC steps) | - | 11.10, 0.34 | - | 10.28, 0.25 | - | 14.79, 0.56 |
| Fine-gain error | - | -4.2% | - | -1.7% | - | +2.2% |
| FSEL codes seen | - | 18 | - | 18 | 5 (DR-50) | 18 |
| CSEL codes seen | - | 12 | - | 12 | - | 12 |
| Output against the word | +39 ppm | +159 ppm | +6 ppm | +268 ppm | -25 ppm | +68 ppm |
| Divider cycles, wrong | 29, 0 | 17, 0 | 29, 0 | 17, 0 | 29, 0 | 17, 0 |
| First correction of the right sign | 1 | 1 | 1 | 1 | 1 | 1 |
| Model settle to LOCK (us) | 1.37 | 1.37 | 1.30 | 1.30 | 1.34 | 1.31 |
| `step_error_pct` | 6.1 | 12.3 | 14.7 | 11.6 | 25.4 | 24.5 |
| Loop gain, transistors | 1.06 | 0.89 | 1.10 | 0.97 | 1.17 | 1.15 |
| Loop gain, model | 1.01 | 0.99 | 0.97 | 0.88 | 0.94 | 0.92 |
| Bandwidth, transistors (MHz) | 5.19 | 4.22 | 5.43 | 4.68 | 5.96 | 5.77 |
| Bandwidth, model (MHz) | 4.87 | 4.74 | 4.63 | 4.13 | 4.45 | 4.36 |
| TDC step of the pass (ps) | 33.3 | 32.9 | 43.8 | 41.6 | 26.0 | 26.3 |
| TDC step fitted to the run in lock (ps) | - | 32.1 | - | 41.8 | - | 26.2 |
| Realised FINE gain | 0.89 | 0.97 | 0.89 | 0.84 | 0.95 | 1.02 |
| Analog power at 730 MHz (mW) | 5.73 | 5.73 | 5.42 | 5.43 | 6.14 | 6.15 |

The raw error, the output against the word and the loop fit moved because the judged edges moved: before, the last 16 of 31 edges, from 12 edges after the step, and now every edge from the first steady one, the step included. The raw rms now holds the step itself and is printed for reference only. The TDC step moved by 0.3 to 2.2 ps because the 15 ps grid read on 50 ps time steps placed the middle thresholds several picoseconds off (DR-49). A 50 ps time step on the new ramp put threshold 7 at -24.1 ps against -14.3 ps at 25 ps (scratch run of the pass's sweep on the typical run's netlist), so the time step matters and stays at 25 ps. The realised FINE gain now comes from the top level with the logic driving the divider, where it came from the divider stepped through moduli 10, 9, 5 and 6. The power is read over the whole run in lock and did not move.

## 4. CPU time

The CPU time of each corner is given in the table below, from the bench's own count of itself and every ngspice run that it waited for.

| Corner | Before: pass, transistor runs, total (min) | After: pass, transistor run, total (min) |
|---|---|---|
| Typical | 25.1, 35.7, 60.8 | 13.4, 10.2, 23.6 |
| Slow | 22.0, 31.1, 53.0 | 11.3, 7.3, 18.6 |
| Fast | 29.7, 44.8, 74.6 | 15.3, 11.4, 26.7 |

The ngspice runs of the corners after the cut took the CPU seconds in the table below.

| Run | Typical | Slow | Fast |
|---|---|---|---|
| DCO operating point | 3.4 | 2.7 | 3.3 |
| Band sweep | 42.0 | 39.1 | 49.0 |
| FINE in the loop's band | 13.6 | 13.5 | 16.0 |
| Power-up | 24.2 | 22.6 | 27.1 |
| DTC | 132.6 | 104.2 | 152.0 |
| TDC sweep | 182.3 | 162.0 | 189.3 |
| Top level with the logic | 404.5 | 330.6 | 481.3 |
| Run in lock | 614.4 | 438.5 | 682.7 |

The runs before the cut were made beside CI runs and other benches, with 8 to 13 runs on the machine, and the runs after it beside three to six runs of other work, so part of the difference is load. `make loop` stopped after the bench because `signoff sim` exits non-zero while the `power_analog` row has no value, so the plot was drawn from that run's folder with `benches/loop_plot.py`.

The fast corner took 26.7 CPU minutes against the bench's budget of 25, and the typical and slow corners 23.6 and 18.6. The run in lock and the top-level run with the logic are two thirds of it.

## 5. Model agreement at the fast corner

At the fast corner `step_error_pct` is 24.5% against the row's 20%. The transistors' loop gain is 1.15 of the design's against the model's 0.92, and the share of a FINE step that reaches the next FB edge is fitted at 1.11 in the transistors against 0.72 in the model. The pass's TDC step (26.3 ps) now agrees with the one fitted to the run in lock (26.2 ps), so the remaining difference lies in the DCO's response to FINE, not in the TDC. No attempt on it was made in this work, and `model_agreement` stays on the pending list.

