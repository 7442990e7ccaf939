# Registered datapath: loop response, timing estimates and bench results

The loop filter now takes only the proportional path from Q to FINE in one edge. The count of ones picks a multiple of KP from registers that are refilled the edge after KP changes (the end codes hold the doubling while the TDC saturates), and that multiple is added to the registered products of the dithers, the integral and the delta-sigma residue. The integral takes the registered error of the code before, so it runs an edge behind. The LMS shadow loop, the monitor's running statistics, the calibration arithmetic and the sequential multiplier and divider were cut so that no edge carries more than one carry chain. The commits are a9e0e84 (before), c770118 (registered filter, integral a cycle behind, model and bench case) and cc9fe51 (the remaining arithmetic).

## 1. Loop response

The normalised loop is L(z) = g (Kp z^-2 + Ki z^-3/(1 - z^-1))/(1 - z^-1) with Kp 0.17 and Ki 0.008. Its response was computed with `model.analysis.loop_gain` and `bandwidth_peaking` on 200,000 points from 10 kHz to 49.9 MHz (z-domain, no simulation). The table below gives it beside the form before (both paths at z^-2) and the architecture's fallback (whole filter at z^-3, Kp 0.14, Ki 0.0065).

| g | Before, z^-2 | Now, integral at z^-3 | Fallback, z^-3 |
|---|---|---|---|
| 1.00 | 4.82 MHz, 1.66 dB, 60.2° | 4.59 MHz, 1.79 dB, 59.6° | 4.73 MHz, 2.24 dB, 51.7° |
| 0.79 | 3.66 MHz, 1.92 dB | 3.52 MHz, 2.06 dB | 3.48 MHz, 2.50 dB |
| 1.30 | 6.92 MHz, 1.42 dB | 6.49 MHz, 1.53 dB | 6.86 MHz, 2.06 dB |
| 0.40 | 1.94 MHz, 2.95 dB | 1.90 MHz, 3.14 dB | 1.76 MHz, 3.62 dB |

The noise bandwidth of L/(1 + L) over 10 kHz to 50 MHz falls from 7.36 to 7.09 MHz (`model.budget.noise_bandwidth`), so the budget's TDC quantization term at a 30 ps step falls from 3.3 to 3.2 ps.

## 2. Timing estimates before layout

These estimates are scratch runs outside the repository. Yosys 0.69 read the RTL with `read_slang`, ran `synth -top ustix_logic -flatten` with the stock flow's Kogge-Stone carry map, and mapped with `dfflibmap` and `abc` (the stock flow's speed script, `-D 7500`, buf_1 driver) to `sky130_fd_sc_hd__ss_100C_1v60.lib`. OpenROAD then read the netlist with the kit's LEF, ran `repair_design` (fanout at most 12, no wires) and timed it with CKFB 7.5 ns, CKR 10 ns and HCLK 20 ns as ideal clocks, a late derate of 1.05, Q 3.5 ns after CKFB and the host inputs 5 ns after HCLK. The three clocks were declared asynchronous, so the crossings are not timed here.

The whole logic is given in the table below.

| Commit | Cells | Flops | Area (µm²) | Worst CKFB slack |
|---|---|---|---|---|
| a9e0e84 | 12,456 | 1,574 | 107,713 | -16.79 ns, Q to FINE |
| c770118 | 12,503 | 1,745 | 111,387 | -11.07 ns, Q to FINE |
| cc9fe51 | 11,956 | 1,754 | 107,793 | -11.53 ns, Q to FINE |

With OpenROAD's `repair_timing` added after `repair_design` (no wires, the flow's own repair without placement), the worst CKFB slack was -15.51 ns at a9e0e84 and -9.30 ns at cc9fe51, both on the path from Q to FINE.

The worst slack at each group of registers in the runs without `repair_timing` is given in the table below.

| Registers | a9e0e84 | cc9fe51 |
|---|---|---|
| Loop filter state | -16.79 ns | -11.53 ns |
| LMS shadow loop | -13.86 ns | -9.30 ns |
| Monitor mean and mean square | -15.90 ns | -8.17 ns |
| Calibration steps | -10.46 ns | -8.42 ns |
| MASH | -11.69 ns | -7.68 ns |
| Residue split outputs | -9.34 ns | -5.63 ns |
| Sequential multiplier | -10.41 ns | -5.16 ns |
| Sequential divider | -2.46 ns | -1.80 ns |

With the whole logic flattened, ABC is held to a period that the path from Q cannot meet, and it then maps every other path to that longer delay, with carry chains of up to 17 majority cells at about 0.9 ns each. Each module was therefore also mapped alone with the same script, its inputs at the clock edge and its outputs unloaded by timing, which gives the figures below.

| Module | Cells and flops, a9e0e84 | Worst slack, a9e0e84 | Cells and flops, cc9fe51 | Worst slack, cc9fe51 |
|---|---|---|---|---|
| `loop_filter` | 2,046 and 41 | -12.62 ns | 2,818 and 196 | -7.81 ns |
| `lms` | 1,803 and 126 | -10.10 ns | 1,209 and 113 | -0.01 ns |
| `monitor` | 1,704 and 94 | -3.97 ns | 1,391 and 154 | -0.05 ns (window sum) |
| `residue_split` | 1,111 and 41 | -3.77 ns | 984 and 49 | -0.92 ns |
| `mash2` | 413 and 41 | -0.39 ns | 498 and 41 | 0.57 ns |
| `calibration` | 2,842 and 388 | 0.49 ns | 2,554 and 382 | 0.24 ns |
| `multiplier` | 610 and 75 | 2.02 ns | 418 and 59 | 2.24 ns |
| `divider` | 355 and 54 | 1.09 ns | 299 and 48 | 2.40 ns |

The path from Q to FINE at cc9fe51 is split in the table below (flattened run, times after CKFB). The stage ends are read from the cells along the path, so they hold to about one cell.

| Stage | Arrival |
|---|---|
| Q at the input | 3.50 ns |
| Count of ones | 8.9 ns |
| Multiple of KP picked | 10.3 ns |
| Sum, delta-sigma and clamp at the FINE register | 18.73 ns |
| Required at the FINE register | 7.20 ns |

The design note on the proportional path at the slow corner explains why neither this form nor the fallback closes.

## 3. Logic bench

The logic bench was run case by case with its own command (`build/venv/bin/python benches/logic.py CASE`, four at a time), and at cc9fe51 also as `signoff sim signoff/ustix.toml logic --corner typical`. Its figures are given in the table below, with the CI run of ddbc53e (logic of a9e0e84) before.

| Commit | Run | Cases | Checks | Failures | Reset unknowns |
|---|---|---|---|---|---|
| ddbc53e | CI | 20 | | 0 | 0 |
| c770118 | case by case | 21 | 66 | 0 | 0 |
| cc9fe51 | case by case | 21 | 66 | 0 | 0 |
| cc9fe51 | `signoff sim` | 21 | | 0 | 0 |

The new case `integral_latency` steps the reference by 90 ps at a quiet integer channel and finds the first CKFB edge at which the integral moves by more than 2.5 TDC steps of KI. At c770118 it moves at CKFB 591 after the sample at FB 589, the third edge. The same case run on the RTL of a9e0e84 failed with the move at CKFB 590, so it tells the two forms apart. `fine_latency` still finds FINE moving at CKFB 590.

## 4. Planted LMS fault

`tests/faults/lms_sign.patch` was regenerated against the LMS of cc9fe51 and applied with `patch -p1` to an archive of cc9fe51. The logic bench on that copy gave 3 failures in 21 cases (`lms_0p3`: G 320 against 557 with LMS_FAIL set, `lms_2m10`: G 349 against 581).

## 5. Model bench

The rows `bandwidth` and `peaking` from `signoff sim signoff/ustix.toml model --corner typical,slow,fast -j 3` (model fitted to the schematic) are given in the table below. The figures before come from the CI run of ddbc53e, whose logic is that of a9e0e84.

| Row | Commit | Typical | Slow | Fast |
|---|---|---|---|---|
| `bandwidth` (3.5 to 6.5 MHz) | ddbc53e | 5.31 | 4.55 | 4.43 |
| `bandwidth` | c770118 | 5.05 | 4.38 | 4.25 |
| `bandwidth` | cc9fe51 | 5.04 | 4.49 | 4.25 |
| `peaking` (at most 3 dB) | ddbc53e | 1.57 | 1.70 | 1.70 |
| `peaking` | c770118 | 1.68 | 1.82 | 1.82 |
| `peaking` | cc9fe51 | 1.68 | 1.81 | 1.82 |

The other rows of the same run at cc9fe51 are given in the table below. Every failed assertion is G moving away from its ideal in the temperature-drift run, the cause that the pending list already gives for that row.

| Row | Typical | Slow | Fast |
|---|---|---|---|
| `lock_time` (at most 25 µs) | 16.0 | 18.4 | 16.6 |
| `monitor` (at most 0.1%) | 0.0039 | 0.0027 | 0.0041 |
| `jitter` (at most 14 ps, typical) | 8.40 (9.73 without dither) | | |
| `temperature_drift` (no lock loss) | 19 | 7 | 18 |
| `model_assertions` (none failed) | 4 | 1 | 5 |

The loop gains fitted to the response were 1.036, 0.818 and 0.901 at typical, slow and fast, against the measured DCO gain of 109.2, 84.0 and 130.8 kHz a step.

## 6. Loop bench

The loop bench at the typical corner (`signoff sim signoff/ustix.toml loop --corner typical`, schematic with estimated wire loads, logic in d_cosim) is given in the table below beside the CI run of ddbc53e.

| Figure | ddbc53e (CI) | cc9fe51 |
|---|---|---|
| `locked` | 1 | 1 |
| Model settle to LOCK | 1.37 µs | 1.38 µs |
| Residue rms and peak | 5.9 and 11.1 ps (0.18 and 0.34 TDC steps) | 4.87 and 10.03 ps (0.148 and 0.305) |
| Fine-gain error | -4.2% | -3.41% |
| Distinct FSEL and CSEL codes | 18 and 12 | 18 and 12 |
| Divider cycles, wrong | 17, 0 | 17, 0 |
| Output against the word | +159 ppm | +148.3 ppm |
| Loop gain and bandwidth, transistors | 0.89, 4.22 MHz | 0.875, 3.93 MHz |
| Loop gain and bandwidth, model | 0.99, 4.74 MHz | 0.968, 4.42 MHz |
| `step_error_pct` (at most 20) | 12.3 | 12.33 |
| TDC step, pass and fitted to the run | 32.9 and 32.1 ps | 32.90 and 31.22 ps |
| Analog power at 730 MHz | 5.73 mW | 5.73 mW |
| CPU of the bench (pass, transistor runs) | 23.7 min (13.7, 9.9) | 26.8 min (15.6, 11.2) |

The fitted bandwidths are lower by the integral's extra cycle, since the fit now uses the loop with the integral at z^-3. The rows `lock_typical`, `lock_corners` and `model_agreement` are met at this corner.
