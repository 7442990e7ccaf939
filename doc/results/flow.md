# Logic through the kit's OpenROAD flow

## 1. Flow

The flow bench (`benches/flow.py`, run by `make flow` or `signoff sim signoff/ustix.toml flow --corner typical`) takes `ustix_logic`, without the d_cosim wrapper, through the stock OpenROAD-flow-scripts flow for sky130hd with the design configuration and constraints in `flow/`. The flow's results, logs and reports are written under the bench's run folder. Every figure below comes from the routed layout with the parasitics that the flow extracts (OpenRCX), timed in a separate OpenROAD run at the slow and fast Liberty with a 5% derate. The kit has no 125 °C Liberty, so ss_100C_1v60 (1.60 V, 100 °C) stands in for the specification's slow corner of 1.71 V and 125 °C, and ff_n40C_1v95 is the fast corner.

The settings that differ from the stock flow are given in the table below.

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | reads every SystemVerilog construct of the logic |
| `SYNTH_ARGS` | `-noabc` | synthesised worst slack at slow -26.7 ns against -35.3 ns with yosys' own ABC pass on the first logic |
| `SYNTH_HIERARCHICAL` | 0 | hierarchical synthesis gave -33.7 ns on the first logic |
| `CORNERS` | slow fast | the flow repairs both corners |
| `HOLD_SLACK_MARGIN` | 0.10 ns | |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40%, 0.60 | |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | the SDC that the clock tree step writes has lost the derate, so the hook reads the constraints again and then repairs timing |
| `CTS_ARGS` | the stock arguments with `-dont_use_dummy_load` and clkbuf_4 and clkbuf_8 only | the tree's leaves drive about ten flops, and the step's own choice of clkbuf_16 with dummy loads drew 1.75 mW more (section 5) |
| `ABC_CLOCK_PERIOD_IN_PS` | 7500 | the stock flow reads it from a literal period in the SDC |
| `NUM_CORES` | 4 unless set | |

The constraints (`flow/constraint.sdc`) are given in the table below.

| Item | Constraint | Reason |
|---|---|---|
| CKFB, CKR, HCLK | 7.5, 10 and 20 ns | architecture, section 2 |
| Derate | late 1.05, early 0.95 on every cell and wire | architecture, section 2 |
| Crossings | `set_max_delay -ignore_clock_latency` of the faster clock's period and `set_false_path -hold` in every direction | DR-53 |
| Q[13:0] | input delay 3.5 ns max and 1.0 ns min from the CKFB pin | the TDC's retiming window, pessimistic by the clock tree's latency |
| M, CSEL, FSEL, SYNC | output delay 4.5 ns max, 0 min | DIV k+1 can come 3.25 ns after FB k (M of 5 at 600 MHz less the DTC's longest delay), so the codes must settle within 3 ns |
| BAND, FINE, LOCK, LOL | output delay 0 | taken at any time by the DCO, or through the host's synchronisers |
| HWRITE, HADDR, HWDATA, HRDATA | 6 ns (30% of HCLK) at each end, 0 min | the host's own delay and wiring |
| RESETB, HRESETB | no input delay, `set_max_delay` 7.5 ns from the port | asynchronous, the tree is bounded to one CKFB period |

The TDC bench measures when Q moves after FB: its latest move (`tdc.q_settle_ns`) was 2.89, 4.58 and 2.61 ns at typical, slow and fast (TDC bench at commit b4fafbc, schematic, in the results on the TDC bench with the last read cycle cut short). At slow that leaves 2.92 ns before a 7.5 ns CKFB edge, against the 4 ns that the architecture gives, although CKFB reaches the logic after the DTC's output buffer, which adds to that. The input delay follows the architecture, and the bench prints the worst slack of the paths from Q (`q_setup_slack_ns`), which must be at least 1.08 ns for the window that the TDC bench measured to hold as well. The bench's earliest move of Q (`tdc.q_first_ns`) stands in no recorded table, so the minimum delay of 1 ns rests on the architecture alone.

Power is taken at the typical Liberty (tt_025C_1v80) from the logic's own switching. The routed netlist (`6_final.v`) runs in Icarus with the kit's functional cell models (no cell delay and 1 ps on every flop) around the block models at their typical parameters, from loop closure at FCW 8.0 with LMS and dither on. The loop locks before 3 µs, and the VCD of the logic over the 5 µs that follow (500 CKFB edges, lock held throughout) is read by OpenROAD with the routed design and its SPEF. The power of clock pins follows the SDC's period, so CKFB is set to its lock rate of 10 ns for the power report. The flow's `make lvs` fails as installed, so no figure depends on it.

## 2. Figures

The figures of three runs are given in the table below. The first ran the bench of commit 2ba3148 on the RTL of commit a9e0e84, and its power was read again with the power script of commit 149e88c on the same layout (`benches/flow.py --reuse`). The second ran the bench at commit 666a23d, which is that bench with the datapath branch merged (its head cc9fe51, which holds the commit "Registered datapath", c770118), with the clock tree step's own buffers. These two were `build/venv/bin/python benches/flow.py` with a run folder under `build/`. The third ran the final flow settings of commit 023e603 on the same RTL as `signoff sim signoff/ustix.toml flow --corner typical`. Commit e239058 merges the datapath branch again, whose RTL since cc9fe51 differs by one comment. The same `signoff sim` run on it gave every figure of the third column to the last digit, in 70.3 CPU minutes. Every run used four threads on a machine shared with two other users' runs.

| Figure | RTL of a9e0e84 | Registered datapath, 666a23d | Registered datapath, 023e603 | Row (limit) |
|---|---|---|---|---|
| Worst setup slack, slow | -22.867 ns | -9.476 ns | -9.383 ns | `setup_slack` (at least 0) |
| Worst setup slack, fast | -4.411 ns | -0.154 ns | -0.133 ns | `setup_slack` |
| Worst hold slack, slow | 0.604 ns | 0.590 ns | 0.591 ns | `hold_slack` (at least 0) |
| Worst hold slack, fast | 0.159 ns | 0.181 ns | 0.176 ns | `hold_slack` |
| Worst setup slack from Q | -22.867 ns | -9.476 ns | -9.383 ns | |
| Detailed-route DRC violations | 0 | 0 | 0 | `route_violations` (none) |
| Antenna violations after repair | 0 | 0 | 0 | `route_violations` |
| Standard cells (fill, tap and decap left out) | 13,636 | 13,192 | 13,138 | |
| Flops | 1,576 | 1,765 | 1,765 | |
| Cell area | 133,136 µm² | 134,939 µm² | 132,920 µm² | |
| Power, sequential | 5.891 mW | 6.769 mW | 6.778 mW | |
| Power, combinational | 3.586 mW | 2.458 mW | 2.472 mW | |
| Power, clock tree | 6.324 mW | 7.151 mW | 5.397 mW | |
| Power, total | 15.801 mW | 16.378 mW | 14.646 mW | `power_logic` (at most 16 mW) |
| Pins annotated from the VCD | 45,544 (13 not) | 45,343 (13 not) | 45,241 (10 not) | |
| Bench CPU time | 66.6 min | 59.0 min | 72.2 min | budget 30 min |

The counted cells include the flow's buffers, the clock tree, hold buffers, antenna diodes and tie cells. The pins without activity are the inputs of the antenna diodes, which the flow leaves out of the routed netlist and which draw no switching power. The hold slack at slow is that of the fast corner's repair, so it lies well above the 0.10 ns margin.

## 3. Worst paths

The worst setup path of each corner is given in the table below, from the same runs.

| RTL | Corner | Slack | Startpoint | Endpoint | Module |
|---|---|---|---|---|---|
| a9e0e84 | slow | -22.867 ns | Q[0] | u_filter.fine[6] | `loop_filter` |
| a9e0e84 | fast | -4.411 ns | Q[0] | u_filter.fine[6] | `loop_filter` |
| 666a23d | slow | -9.476 ns | Q[9] | u_filter.fine[9] | `loop_filter` |
| 666a23d | fast | -0.154 ns | Q[0] | u_filter.fine[9] | `loop_filter` |
| 023e603 | slow | -9.383 ns | Q[9] | u_filter.fine[7] | `loop_filter` |
| 023e603 | fast | -0.133 ns | Q[0] | u_filter.fine[7] | `loop_filter` |

On the registered datapath (run of 666a23d) the slow path from Q[9] arrives at FINE 14.7 ns after the pin: the count of ones of Q takes four full adders and two carries (5.6 ns with the input buffer), the selection of the registered KP product 2.5 ns and the sum of the product, the dither's product, the integral and the ΔΣ residue with its clamp 6.6 ns. The clock tree's latency of 1.42 ns at the capturing flop is in the slack.

The run of 666a23d misses setup at 233 endpoints at slow and 10 at fast (all of them into FINE at fast). The worst endpoint of each module at slow is given in the table below (that run's layout, `find_timing_paths` with one path an endpoint).

| Module or port | Worst slack at slow | Startpoint | Endpoint |
|---|---|---|---|
| `loop_filter` | -9.476 ns | Q[9] | u_filter.fine[9] |
| `residue_split` | -6.353 ns | u_lms.gain_state[7] | u_split.fsel[7] |
| `monitor` | -4.216 ns | loop_config[69] | u_monitor.count_error |
| `ustix_logic` (modulus) | -4.152 ns | u_mash.stage1[0] | modulus_q[3] |
| `lock_detect` | -2.680 ns | u_lock.history[0] | u_lock.run_length[5] |
| `mash2` | -1.431 ns | u_mash.stage1[0] | u_mash.carry2 |
| `sequencer` | -1.351 ns | u_filter.integral[14] | u_sequencer.load_register[9] |
| outputs M, CSEL, FSEL, SYNC | -1.061 ns | start[1] | M[0] |
| `ustix_logic` (word step) | -1.036 ns | u_calibration.offset[2] | word_step[22] |
| `calibration` | -0.755 ns | u_calibration.u_divider.quotient[31] | u_calibration.u_divider.remainder[7] |
| `lms` | -0.753 ns | u_lms.filtered[6] | u_lms.control[19] |

The outputs miss through the select on `run` (start[1]), which is static once the loop runs but which the flow times like any other path.

## 4. CPU time

The CPU time of each step is given in the table below, from the flow's own logs and the bench's accounting of its children.

| Step | RTL of a9e0e84 | Registered datapath, 666a23d | Registered datapath, 023e603 |
|---|---|---|---|
| Synthesis | 0.51 min | 0.45 min | 0.48 min |
| Floorplan with its repair | 2.16 min | 1.30 min | 1.45 min |
| Placement | 3.05 min | 3.19 min | 6.04 min |
| Clock tree with the repair after it | 4.60 min | 2.86 min | 3.26 min |
| Global route with its repair | 20.0 min | 12.3 min | 15.0 min |
| Detailed route with the antenna repair | 34.4 min | 37.4 min | 44.4 min |
| Final report and extraction | 0.74 min | 0.72 min | 0.64 min |
| Timing report | 0.41 min | 0.27 min | 0.28 min |
| Gate-level simulation | 0.24 min | 0.11 min | 0.12 min |
| Power report | 0.08 min | 0.08 min | 0.08 min |
| Bench | 66.6 min | 59.0 min | 72.2 min |

Detailed routing of about 357 mm of wire takes most of the time, in two passes because the antenna repair routes again. The global route step's time is mostly its timing repair on the failing paths. The same step took up to a fifth longer from run to run with the load of the machine.

## 5. Flow settings tried on the registered datapath

The settings that were tried on the RTL of cc9fe51 are given in the table below. Each was a whole run of the bench: the first two with `build/venv/bin/python benches/flow.py` at commit 666a23d (the second with `CORE_UTILIZATION=55 PLACE_DENSITY=0.70` in the environment), the last two with `signoff sim signoff/ustix.toml flow --corner typical` at commit 684c83c with the clock tree setting in the design configuration, the last of which was committed as 023e603.

| Setting | Setup slow | Setup fast | Hold fast | Violations | Clock tree | Power | CPU |
|---|---|---|---|---|---|---|---|
| Stock clock tree, 40% utilisation | -9.476 ns | -0.154 ns | 0.181 ns | 0 | 7.151 mW | 16.378 mW | 59.0 min |
| 55% utilisation, density 0.70 | -9.705 ns | -0.203 ns | 0.152 ns | 0 | 7.244 mW | 16.474 mW | 61.8 min |
| clkbuf_4 and clkbuf_8 only | -9.239 ns | -0.079 ns | 0.145 ns | 0 | 6.743 mW | 16.014 mW | 69.8 min |
| clkbuf_4 and clkbuf_8, no dummy loads | -9.383 ns | -0.133 ns | 0.176 ns | 0 | 5.397 mW | 14.646 mW | 72.2 min |

With the stock tree every buffer of the tree was a clkbuf_16, and its 154 CKFB and 35 HCLK leaves drew 4.97 mW (2.98 mW of it internal), its 173 dummy loads 0.65 mW and its 29 trunk buffers 1.53 mW. With clkbuf_4 and clkbuf_8 the 291 leaves drew 4.33 mW and the 270 dummy loads 0.91 mW, so the dummy loads were left out. These splits come from `report_power -instances` on each run's routed design with the same VCD and SPEF as its power figure.
