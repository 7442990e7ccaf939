# Logic power with clock gating

## 1. Runs

Every figure below comes from the flow bench (`benches/flow.py`, run as `build/venv/bin/python benches/flow.py` with `SIGNOFF_DIR` set to a run folder under `build/` and `NUM_CORES=4`) on a machine shared with two other users' runs. Slack is timed on the routed layout with its extracted parasitics at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty with a 5% derate. Power is taken at the typical Liberty from a simulation of the routed netlist around the block models at FCW 8.0 in lock (500 CKFB edges at 100 MHz, LMS and dither on), as described in the flow results (section 1).

The runs are given in the table below.

| Run | Tree | What ran |
|---|---|---|
| Before | commit 666a23d | registered datapath without clock gates, from the flow results (section 2) |
| Gated | flow files of commit c026193 on the RTL of 63d23b2 | yosys clock gates on every enabled bank of at least eight flops, stock clock tree buffers |
| Gated, tables held | commit 857afdb | as above, with the gain tables, monitor limits, last word and word step loaded only when they move, and the clock tree built of clkbuf_2 and clkbuf_4 (not kept) |

## 2. Figures

The figures of the three runs are given in the table below. The flop count of the report includes the integrated clock gates (`sky130_fd_sc_hd__dlclkp_1`), which it counts as sequential cells.

| Figure | Before | Gated | Gated, tables held | Row (limit) |
|---|---|---|---|---|
| Flops and clock gates | 1,765 | 1,867 (1,810 flops, 57 gates) | 1,879 (1,816 flops, 63 gates) | |
| Flops behind a clock gate | 0 | 1,111 | 1,264 | |
| Standard cells (fill, tap and decap left out) | 13,192 | 11,993 | 12,533 | |
| Cell area | 134,939 µm² | 130,358 µm² | 128,854 µm² | |
| Power, sequential | 6.769 mW | 3.621 mW | 2.990 mW | |
| Power, combinational | 2.458 mW | 2.191 mW | 2.254 mW | |
| Power, clock tree | 7.151 mW | 5.507 mW | 3.709 mW | |
| Power, total | 16.378 mW | 11.318 mW | 8.953 mW | `power_logic` (at most 16 mW) |
| Worst setup slack, slow | -9.476 ns | -9.444 ns | -9.502 ns | `setup_slack` (at least 0) |
| Worst setup slack, fast | -0.154 ns | -0.024 ns | 0.462 ns | `setup_slack` |
| Worst hold slack, slow | 0.590 ns | 0.517 ns | -0.542 ns | `hold_slack` (at least 0) |
| Worst hold slack, fast | 0.181 ns | 0.112 ns | 0.098 ns | `hold_slack` |
| Setup endpoints missed, slow | 233 | 239 (one clock gate's enable) | 268 (one clock gate's enable) | |
| Setup endpoints missed, fast | 10 | 5 | 0 | |
| Hold endpoints missed, slow and fast | 0 | 0 | 7 at slow, all from Q, 0 at fast | |
| Detailed-route DRC and antenna violations | 0 | 0 | 0 | `route_violations` (none) |
| Pins annotated from the VCD | 45,343 (13 not) | 40,400 (8 not) | 41,728 (28 not) | |
| Bench CPU time | 59.0 min | 69.9 min | 73.6 min | |

With the tree of clkbuf_2 and clkbuf_4 the clock reached the flops at slow 3.30 ns after the CKFB pin (u_filter.saturated) against 2.28 ns on the stock tree (u_lock.history), so the paths from Q, whose earliest arrival is 1.0 ns after the pin, missed hold at slow by up to 0.542 ns (Q[2] to u_filter.saturated). The flow's hold repair left them, since the same inputs start the paths that miss setup. For that reason the tree of the last run was not kept, and the logic as committed (the gates and the held tables with the stock tree) has not been through the flow. The missed clock gate enable of the last run is that of the monitor's low limit (-2.736 ns at slow from loop_config[54]), on the cone of the expected count that missed by 4.216 ns into the monitor before gating.

The counts of missed endpoints and the slack of the clock gates' enables come from the routed design of each run, timed again in OpenROAD with the bench's own reading of the design and constraints and `find_timing_paths` with one path an endpoint. The worst path of every run is still the one from Q to FINE in `loop_filter`.

## 3. Clock gates

The gated run's 57 clock gates are given by the toggle rate of their gated clock over the power bench's window in the table below (from the VCD, read by OpenROAD with the routed design in a scratch OpenROAD run). CKFB toggles at 2 x 10^8 per second in lock and HCLK at 10^8.

| Toggles of the gated clock per second | Gates | Flops |
|---|---|---|
| 0 | 46 | 693 |
| 2 x 10^5 (one edge in the window) | 1 | 9 |
| 2.5 x 10^7 (the two status snapshots) | 2 | 269 |
| 10^8 | 4 | 86 |
| 2 x 10^8 | 4 | 54 |

In the same window 517 of the 649 flops that take CKFB without a gate held their output. They include the shadow loop and the delta-sigma, which hold at the integer word FCW 8.0 but move on a fractional word, so the window understates their power on a fractional channel.

## 4. Clock tree buffers

The buffer choice was compared on the gated run's placed design at the clock tree step, with the clock activity of the SDC on every clock pin (gated or not) and placement parasitics, in a scratch OpenROAD run. The table below gives the power of the clock group at the typical Liberty.

| Buffers | Clock group | Worst setup slack after the step's repair |
|---|---|---|
| clkbuf_16 (the stock choice) | 7.92 mW | -9.242 ns |
| clkbuf_4 and clkbuf_8 | 6.70 mW | -9.571 ns |
| clkbuf_2 and clkbuf_4 | 5.51 mW | -9.305 ns |

## 5. Benches on the held tables

The RTL of commit 857afdb was run through the logic bench (`signoff sim signoff/ustix.toml logic --corner typical`), which gave 37 cases, 0 failures and no unknown output after reset. The same bench on a copy of that tree with the LMS sign fault (`tests/faults/lms_sign.patch`) applied gave 3 failures of 37, so the fault is still caught. The model bench at typical (`signoff sim signoff/ustix.toml model --corner typical`, model fitted to the schematic) gave the rows in the table below on the same RTL. It was not run on the tree before the change, so the figures are not compared with one.

| Row | Commit 857afdb |
|---|---|
| `bandwidth` | 5.07 MHz (met) |
| `peaking` | 1.68 dB (met) |
| `jitter` | 8.28 ps (met) |
| `lock_time` | 16.1 us (met) |
| `monitor` | 0.0006% (met) |
| `temperature_drift` | 13 (missed) |
| `model_assertions` | 8 (missed) |

`make cosim` built the d_cosim library from this RTL, and the unit tests (483) passed.
