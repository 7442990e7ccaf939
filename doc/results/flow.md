# Logic through the kit's OpenROAD flow

## 1. Flow

The flow bench (`benches/flow.py`, run by `make flow` or `signoff sim signoff/ustix.toml flow --corner typical`) takes `ustix_logic`, without the d_cosim wrapper, through the stock OpenROAD-flow-scripts flow for sky130hd with the design configuration and constraints in `flow/`. The flow's results, logs and reports are written under the bench's run folder. Every figure below comes from the routed layout with the parasitics that the flow extracts (OpenRCX), timed in a separate OpenROAD session at the slow and fast Liberty with a 5% derate. The kit has no 125 °C Liberty, so ss_100C_1v60 (1.60 V, 100 °C) stands in for the specification's slow corner of 1.71 V and 125 °C, and ff_n40C_1v95 is the fast corner.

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

Power is taken at the typical Liberty (tt_025C_1v80) from the logic's own switching. The routed netlist (`6_final.v`) runs in Icarus with the kit's functional cell models (no cell delay and 1 ps on every flop) around the block models at their typical parameters, from loop closure at FCW 8.0 with LMS and dither on. The loop locks before 3 µs, and the VCD of the logic over the 5 µs that follow (500 CKFB edges, lock held throughout) is read by OpenROAD with the routed design and its SPEF. The power of clock pins follows the SDC's period, so CKFB is set to its lock rate of 10 ns for the power report. The flow's `make lvs` fails as installed, so no figure depends on it.

## 2. Figures

The figures of two runs are given in the table below. The first ran the bench of commit 2ba3148 on the RTL of commit a9e0e84, and its power was read again with the power script of commit 149e88c on the same layout (`benches/flow.py --reuse`). The second ran the bench at commit 666a23d, which is that bench with the datapath branch merged (its head cc9fe51, which holds the commit "Registered datapath", c770118). Both were `build/venv/bin/python benches/flow.py` with a run folder under `build/`, four threads, on a machine shared with two other users' runs.

| Figure | RTL of a9e0e84 | Registered datapath (666a23d) | Row (limit) |
|---|---|---|---|
| Worst setup slack, slow | -22.867 ns | -9.476 ns | `setup_slack` (at least 0) |
| Worst setup slack, fast | -4.411 ns | -0.154 ns | `setup_slack` |
| Worst hold slack, slow | 0.604 ns | 0.590 ns | `hold_slack` (at least 0) |
| Worst hold slack, fast | 0.159 ns | 0.181 ns | `hold_slack` |
| Worst setup slack from Q | -22.867 ns | -9.476 ns | |
| Detailed-route DRC violations | 0 | 0 | `route_violations` (none) |
| Antenna violations after repair | 0 | 0 | `route_violations` |
| Standard cells (fill, tap and decap left out) | 13,636 | 13,192 | |
| Flops | 1,576 | 1,765 | |
| Cell area | 133,136 µm² | 134,939 µm² | |
| Power, sequential | 5.891 mW | 6.769 mW | |
| Power, combinational | 3.586 mW | 2.458 mW | |
| Power, clock tree | 6.324 mW | 7.151 mW | |
| Power, total | 15.801 mW | 16.378 mW | `power_logic` (at most 16 mW) |
| Pins annotated from the VCD | 45,544 (13 not) | 45,343 (13 not) | |
| Bench CPU time | 66.6 min | 59.0 min | budget 30 min |

The counted cells include the flow's buffers, the clock tree, hold buffers, antenna diodes and tie cells. The 13 pins without activity are the inputs of the 13 antenna diodes, which draw no switching power.

## 3. Worst paths

The worst setup path of each corner is given in the table below, from the same runs.

| RTL | Corner | Slack | Startpoint | Endpoint | Module |
|---|---|---|---|---|---|
| a9e0e84 | slow | -22.867 ns | Q[0] | u_filter.fine[6] | `loop_filter` |
| a9e0e84 | fast | -4.411 ns | Q[0] | u_filter.fine[6] | `loop_filter` |
| 666a23d | slow | -9.476 ns | Q[9] | u_filter.fine[9] | `loop_filter` |
| 666a23d | fast | -0.154 ns | Q[0] | u_filter.fine[9] | `loop_filter` |

On the registered datapath the slow path from Q[9] arrives at FINE 14.7 ns after the pin: the count of ones of Q takes four full adders and two carries (5.4 ns), the selection of the registered KP product 2.5 ns and the sum of the product, the dither's product, the integral and the ΔΣ residue with its clamp 6.8 ns. The clock tree's latency of 1.42 ns at the capturing flop is in the slack.

The datapath run misses setup at 233 endpoints at slow and 10 at fast (all of them into FINE at fast). The worst endpoint of each module at slow is given in the table below (same run, `find_timing_paths` with one path an endpoint).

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

| Step | RTL of a9e0e84 | Registered datapath |
|---|---|---|
| Synthesis | 0.51 min | 0.45 min |
| Floorplan with its repair | 2.16 min | 1.30 min |
| Placement | 3.05 min | 3.19 min |
| Clock tree with the repair after it | 4.60 min | 2.86 min |
| Global route with its repair | 20.0 min | 12.3 min |
| Detailed route with the antenna repair | 34.4 min | 37.4 min |
| Final report and extraction | 0.74 min | 0.72 min |
| Timing report | 0.41 min | 0.27 min |
| Gate-level simulation | 0.24 min | 0.11 min |
| Power report | 0.08 min | 0.08 min |
| Bench | 66.6 min | 59.0 min |

Detailed routing of about 357 mm of wire takes most of the time, in two passes because the antenna repair routes again. The global route step's time is mostly its timing repair on the failing paths.
