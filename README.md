# USTIX

USTIX is a fractional-N digital PLL with a ring DCO on SKY130 at 1.8 V. It makes the 600 to 800 MHz sampling clock for data converters from a 100 MHz reference and a frequency word from 6.0 to 8.0. A second-order MASH sets the divider's modulus, and a digital-to-time converter (DTC) retimes the divider edge onto one of the ring's eight phases and adds a fine delay, so that the TDC sees only what the cancellation leaves. The logic closes a type-II loop designed for a bandwidth near 5 MHz, calibrates its band, DCO gain, TDC step and fine gain by itself, and reports lock and a frequency monitor over a host register port.

Every analog block is designed at transistor level on the kit: xschem schematics for leaf cells (`xschem/`) and one SPICE subcircuit for each block above them (`blocks/`). The loop logic is synthesisable SystemVerilog (`rtl/`), co-simulated in ngspice through d_cosim and Verilator. A real-number model of the blocks around the same RTL (`model/`) runs in Icarus for cold starts, calibration, the loop's response, jitter and spurs.

## 1. Block diagram

The diagram below shows the signal flow. Codes from the logic reach each block through kit buffer cells (`blocks/ustix_top.spice`).

```
 REF 100 MHz --50 ohm--> TDC (receiver, 14-tap line, flop bank, retime) --Q[13:0]--> logic (CKFB) <-- HCLK register port
                          ^ FB                      | CKR (monitor window)          | BAND FINE
                          |                                                         v
        DTC (phase select + 8-bit fine) <-- DIV -- MMD <-- P0 <-- DCO (ring, band bank, current DAC) --P0,P4--> OUTBUF --> CLKP, CLKN
          ^ P[7:0], CSEL, FSEL                ^ M, HOLD <-- SYNC one-shot <-- SYNC     ^ IBIAS, IDAC
          +------------------ logic ----------+                                        BIAS
```

| Block    | Function                                                                 |
|----------|--------------------------------------------------------------------------|
| `dco`    | Four-stage pseudo-differential current-starved ring, 6-bit band bank, 10-bit current-steering DAC |
| `tdc`    | Receiver, 14-tap complementary delay line, sense-amplifier flops, second rank retimed after FB |
| `dtc`    | Coarse retiming onto phase edge 4 + CSEL, 8-bit switched-load fine stage |
| `mmd`    | TSPC divider, moduli 5 to 10, modulus latched at its own output edge    |
| `sync`   | One-shot of kit flops: SYNC halts the divider at its next edge, the next reference edge restarts it |
| `bias`   | Beta multiplier with a poly and triode-nfet resistor, flat over temperature through the ring, two outputs of 40 uA |
| `outbuf` | Tapered differential buffer with cross-coupled pairs, 100 fF per side    |

## 2. Ports and instantiation

The analog top level `ustix_top` and the logic `ustix_logic` are instantiated side by side and joined net for net. Each code bus of the logic drives the analog pin of the same name with the suffix `_D`, and the TDC code and CKFB come back. The joined nets are given in the table below, and the datasheet (`doc/datasheet.rst`, sections 2 and 3) gives every port and the register map.

| Logic port | Analog top pin | Direction | Function |
|---|---|---|---|
| CKFB | CKFB_D | analog to logic | logic clock, the DTC output buffered |
| CKR | CKR_D | analog to logic | received reference from the TDC's input receiver, buffered; times the monitor's window |
| Q[13:0] | Q13_D .. Q0_D | analog to logic | TDC thermometer code, retimed |
| BAND[5:0], FINE[9:0] | BAND*_D, FINE*_D | logic to analog | DCO band and fine code |
| M[3:0] | M*_D | logic to analog | divider modulus, 5 to 10 |
| CSEL[3:0], FSEL[7:0] | CSEL*_D, FSEL*_D | logic to analog | DTC coarse and fine codes |
| SYNC | SYNC_D | logic to analog | arms the divider's one-shot restart |
| RESETB | RESETB_D | host to both | reset, active low; clears the SYNC one-shot |

The host drives RESETB, HRESETB (register port reset), HCLK, HWRITE, HADDR[4:0] and HWDATA[15:0], and reads HRDATA[15:0], LOCK and LOL. The supplies are VDD (analog blocks), VDDL (code buffers) and VSS, the reference enters at REF through 50 ohm (the static phase error holds for edges of 150 ps, 0 to 100%, and a reference with 1 ns edges fails its 60 ps limit at the slow corner, because the REF receiver's delay grows with the edge time, section 3.1), and the clock leaves at OUTP and OUTN into 100 fF each.

## 3. Results

Every figure below comes from the schematics with junction areas and estimated wire loads, or from the model where it says so; nothing is drawn or extracted yet. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.71 V, 125 C) and fast (ff, 1.89 V, -40 C). Unless a figure names another run, it comes from the whole `.ci/run` on a clean clone of commit ddbc53e (section 3.4), and the bench that made it is named as in `signoff/ustix.toml`.

### 3.1 Block rows

The block rows at the three corners are given in the table below. The DCO's rows are those of the six-bit band bank and the temperature-flat bias, from the CI run of commit 61eaf27.

| Row (limit) | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| `tdc_levels` (at least 15) | 15 | 15 | 15 | `tdc` |
| `static_phase_error` (within 60 ps, mean and 3 sigma of 20 samples) | -19.3 to 27.9 ps | -43.7 to 25.3 ps | -2.5 to 13.8 ps | `tdc` with 20 samples |
| `dtc_fine_range` (at least 250 ps) | 315.1 ps | 344.9 ps | 272.1 ps | `dtc` |
| `mmd_moduli` (no wrong cycle) | 0 | 0 | 0 | `mmd` |
| `mmd_moduli_fast_hot` (fast, 1.71 V, 125 C) | | | 0 at 1323.9 MHz | `mmd` at the crossing |
| `dco_low_end` (at most 600 MHz) | 318.7 MHz | 206.8 MHz | 475.3 MHz | `dco`, CI run of commit 61eaf27 |
| `dco_high_end` (at least 800 MHz) | 1104.3 MHz | 846.8 MHz | 1395.5 MHz | `dco`, CI run of commit 61eaf27 |
| `dco_band_overlap` (at least 10%) | 72.8% | 67.3% | 78.6% | `dco`, CI run of commit 61eaf27 |
| `dco_fine_step` (at most 200 kHz) | 140.6 kHz | 134.2 kHz | 151.1 kHz | `dco`, CI run of commit 61eaf27 |
| `sync_pause` (at most 1 reference period) | 0.921 | 0.954 | 0.900 | `sync` |

The TDC step is 32.4, 42.8 and 25.5 ps. The DTC bench now also runs coarse steps at 800 and 880 MHz with DIV at both ends of the divider's clock-to-output (0.18 and 0.26 T). At the typical and fast corners every such step lies within 1.3 ps of T/8, but at the slow corner paths 2, 6 and 10 fire 6.3 ps late at 800 MHz and 11.4 ps late at 880 MHz with DIV late (design note on the DTC coarse steps above 700 MHz at the slow corner). At the crossings the six-bit DCO's band set is 195.7 to 839.4 MHz at slow, 1.71 V, -40 C and 409.9 to 1146.8 MHz at fast, 1.71 V, 125 C, with least overlaps of 64.9 and 77.2% and largest FINE steps of 129.1 and 132.2 kHz, so the band rows are met at both crossings (CI run of commit 61eaf27, schematic).

The static phase error holds for REF driven through 50 ohm with edges of 150 ps (0 to 100%), as in the TDC bench. A reference with 1 ns edges fails the 60 ps limit at the slow corner, because the REF receiver's delay grows with the edge time while FB's edge stays fast: the TDC bench with `ref_edge` at 1 ns gives 36.8 to 103.1 ps over 20 samples at slow (commit c0fdd1b, schematic, results of the TDC bench with slow reference edges).

### 3.2 Closed loop

The loop bench runs the specification's two runs. The first is the settling run in the model fitted at the corner, from the same presets and a 200 ps start error. The second is a transistor run started in lock (CTRL.CLOSE written over the register port while RESETB is low) at FCW 7 + 315341·2^-20 (0.3 + 3·2^-12, so that FSEL visits most fine codes), whose reference steps by six TDC steps and which is followed for 16 edges after the step. The block pass runs the analog top level once with the logic in it, and the DCO's rate over the preset hold gives the FINE that the run in lock starts from. Its TDC sweep reads the middle thresholds on a ramp of 4 ps a cycle.

`locked` needs the model to settle and hold lock, every divider cycle to count right and the first correction to have the right sign. It also needs the residue of the transistor phase error at the TDC pins about the loop's linear response fitted to the same run within 0.7 TDC steps rms and 2 peak, the residue's regression on each edge's fine delay (the fine-gain error) within ±25%, CSEL and FSEL moving, and the output within 0.1% of the word times the reference's mean rate. `step_error_pct` compares the loop gain and bandwidth fitted to the transistors' and the model's responses. The CI run gave the figures below, the same as the bench's run at commit 7a1867f apart from the CPU times.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| `locked` | 1 | 1 | 1 |
| Model settle to LOCK | 1.37 us | 1.30 us | 1.31 us |
| Residue rms and peak | 5.9 and 11.1 ps (0.18 and 0.34 TDC steps) | 4.8 and 10.3 ps (0.12 and 0.25) | 6.3 and 14.8 ps (0.24 and 0.56) |
| Fine-gain error | -4.2% | -1.7% | +2.2% |
| Distinct FSEL and CSEL codes | 18 and 12 | 18 and 12 | 18 and 12 |
| Divider cycles, wrong | 17, 0 | 17, 0 | 17, 0 |
| Output against the word | +159 ppm | +268 ppm | +68 ppm |
| Loop gain and bandwidth, transistors | 0.89, 4.22 MHz | 0.97, 4.68 MHz | 1.15, 5.77 MHz |
| Loop gain and bandwidth, model | 0.99, 4.74 MHz | 0.88, 4.13 MHz | 0.92, 4.36 MHz |
| `step_error_pct` (at most 20) | 12.3 | 11.6 | 24.5 |
| TDC step, pass and fitted to the run | 32.9 and 32.1 ps | 41.6 and 41.8 ps | 26.3 and 26.2 ps |
| Analog power at 730 MHz, four-bit DCO | 5.73 mW | 5.43 mW | 6.15 mW |
| CPU of the bench (pass, transistor runs) | 23.7 min (13.7, 9.9) | 20.1 min (12.3, 7.9) | 30.4 min (16.7, 13.7) |

With the six-bit DCO the loop bench gives an analog power at 730 MHz of 7.47, 5.95 and 9.20 mW at typical, slow and fast (CI run of commit 61eaf27, schematic). `lock_typical` and `lock_corners` are met at the three corners. `model_agreement` is met at typical and slow but not at fast, where the transistors' fitted loop gain is 1.15 against the model's 0.92 and the share of a FINE step that reaches the next edge is 1.11 against 0.72, while the pass's TDC step matches the one fitted to the run. The lock transient of the typical run (`make loop`, commit 157e23c) is drawn in `doc/plots/lock_transient.png`, with the fitted linear response beside the transistor run.

`make loop-full` (the whole transistor settle from 200 ps, commit 9ac2697) ran at the typical corner: it settled from 182.6 ps within 0.05 us to a mean of 4.1 ps, with 23.3 ps rms and 56.7 ps peak over its last 100 edges and no divider error in 119 cycles, but printed `locked` 0 because its 120 edges end before the 128-edge lock detector can assert. It now follows 180 edges and has not been rerun, and its slow and fast corners have not run (`doc/results/loop_full.md`).

### 3.3 Logic, model, spur and noise

The logic bench (`logic`, RTL around the block models) runs 56 cases with 0 failures on the six-bit logic (`signoff sim`, model), among them one for each fault of the design review's DR-42 to DR-47, 16 cold starts across band boundaries with the slow and fast corners' DCO, a heating and a cooling ramp through two band steps while locked, and a word change over ten bands, and the reset test finds no unknown output (rows `logic_bench`, `logic_cases`, `logic_reset`). The proportional path of the loop filter lies alone between the TDC code and FINE, and the integral runs a cycle behind it.

The flow bench (`flow`) takes the logic through the kit's stock OpenROAD flow on sky130hd and times the routed layout with its extracted parasitics at the slow Liberty (ss_100C_1v60, standing in for 1.71 V and 125 C, for which the kit has no Liberty) and the fast one, with a 5% derate. At commit 7377db5 it gave 12,112 cells with 1,879 flops and clock gates on 127,840 um2, a worst setup slack of -9.41 ns at slow and +0.15 ns at fast (row `setup_slack` missed), a worst hold slack of 0.12 ns (`hold_slack` met), no route or antenna violation (`route_violations` met) and 8.60 mW at the typical corner from the routed netlist's own switching at FCW 8.0 in lock (`power_logic` met). The bench took 80.9 CPU minutes against its budget of 30. On the six-bit logic (make logic-layout, then the flow bench) it gave 13,892 cells with 2,022 flops on 142,410 um2, setup -10.01 ns at slow and +0.22 ns at fast, hold 0.11 ns, no violation and 9.14 mW, after the hold repair on the TDC code's paths was allowed to make their setup worse (note on the hold slack of the six-bit logic). CI builds the layout with `make logic-layout` beside sign-off, and the flow bench reads it when its inputs have not changed.

The model bench makes its own short transistor pass. The CI run of commit 61eaf27 gave the figures below on the six-bit DCO (model fitted to the schematic), with the rows' limits.

| Row (limit) | Typical | Slow | Fast |
|---|---|---|---|
| `bandwidth` (3.5 to 6.5 MHz) | 4.34 | 4.03 | 4.61 |
| `peaking` (at most 3 dB) | 1.85 | 1.90 | 1.78 |
| `lock_time` (at most 25 us) | 21.1 | 23.9 | 22.8 |
| `monitor` (at most 0.1%) | 0.0039 | 0.0007 | 0.0039 |
| `jitter` (at most 14 ps, typical) | 6.33 | | |
| `temperature_drift` (no lock loss) | 0 | 0 | 2 |
| `model_assertions` (none failed) | 0 | 0 | 1 |

With the temperature-flat bias the DCO moves by at most 4.1% at fixed codes from -40 to 125 C, and the logic steps the band while locked. At fast the loop still loses lock twice, because the band step is measured near mid-range but taken at 85% of a bowed FINE curve (note on the model's temperature drift), and the one failed assertion is the LMS check in that run.

The spur bench runs in CI with its own pass over the DCO's phase spacing and the DTC's bit weights and INL. Its offsets come from the 20-bit word actually written, and a record too short to reach an offset fails. Its channels are 2^-10, 1 - 2^-10, 0.5 + 2^-10, 0.3, 0.15, 0.6 + 2^-10 and 0.85. The worst spur is -52.2, -45.5 and -50.0 dBc at typical, slow and fast (row `spur` met, model fitted to the schematic, CI run of commit 61eaf27). The channel 0.6 itself, written as 629146·2^-20, puts its fifth harmonic at 190.7 Hz, which the 110 us record cannot resolve, so it is run and printed at the offsets it reaches (-73.9, -75.6 and -71.1 dBc) but held out of the row as a listed miss. Under the five typical mismatch samples every channel is reached and the worst spur is -42.4 dBc in sample 3 (row `spur_mismatch` met in the same run); with the four-bit DCO two samples could not reach the upper channels (note on the spur under mismatch). With the planted fault on the fine stage's MSB load the worst spur lies between -23.8 and -22.2 dBc over the three corners, so sign-off catches it (fault run of the same CI run, model).

The noise bench (`make noise`, typical, ISF and `.noise`, on the six-bit DCO) gives -94.4 dBc/Hz at 1 MHz at 600.3 MHz (ring's own devices -102.0 dBc/Hz, bias and mirrors -95.2 dBc/Hz) and a jitter budget of 5.84 ps, of which the DCO gives 4.50 ps (`model/noise_results.md`, `doc/plots/phase_noise.png`). The model's default noise is generated from that run (`model/noise_defaults.py`).

### 3.4 CI time

The whole `.ci/run` on a clean clone of commit bbfbe2e with an empty HOME took 3,164 s (52.7 minutes) and 309 CPU minutes on 8 cores, against 45 minutes. 527 unit tests passed and one stands as a listed miss, and the three planted faults took 425 s and were all caught. Sign-off ended `SIGNOFF OPEN` with 36 of 41 rows met and every failing row on the pending list, and the row figures repeat those of commit 61eaf27. Its bench times against their budgets were: flow 77.3 CPU minutes (30), loop 31.3 at fast (25), DCO 15.9 minutes of run span at fast (5; five runs, 61.3 in all), TDC 9.0 (8), DTC 7.7 (5), divider 5.3 (4), model 8.1 (8) and spur 4.1 (4). The model and spur benches, within their budgets in the CI run of commit 61eaf27, were over them in this one.

The whole `.ci/run` on a clean clone of commit 61eaf27 with an empty HOME took 2,868 s (47.8 minutes) and 291 CPU minutes on 8 cores, against 45 minutes: 527 unit tests passed and one stands as a listed miss, the logic's layout was built beside sign-off by `make logic-layout` and finished 36.3 minutes into the run, and the three planted faults took 382 s and were all caught. Sign-off failed on one row that was not on the pending list, `model_assertions` (one LMS assertion at fast in the temperature-drift run), which stands on the list again; every other failing row was on it. Its bench times were: flow 71.8 CPU minutes, loop 28.9 at fast, DCO 13.6 minutes of run span at fast (five runs, 52.7 in all), TDC 9.1, DTC 8.4, divider 5.3, model 7.1 and spur 3.6 (note on CI time, section 6).

The whole `.ci/run` on a clean clone of commit a851062 with an empty HOME took 3,384 s (56.4 minutes) and 294.5 CPU minutes on 8 cores, against 45 minutes: 483 unit tests in 45 s, then the sign-off run, whose rows took 2,815 s and whose three planted faults took 477 s and were all caught. It ended `SIGNOFF OPEN` with 27 of 37 rows met and every failing row on the pending list. Sign-off starts the flow bench 24 minutes into the run, in the order of the locked rows, and the flow's 23.7 minutes of wall time (68.5 CPU minutes on 4 threads) and the faults then form the tail. With the flow's threads beside the other benches the loop bench took 37.4 CPU minutes at fast and the TDC bench's run span 11.5 minutes at typical. The step error of the model against the transistors (`model_agreement`, model fitted to the schematic against the schematic's transistor run) was 12.3, 15.1 and 35.9% at typical, slow and fast in that run, with the integral a cycle behind the proportional path. The earlier runs below predate the flow bench.

The whole `.ci/run` on a clean clone of commit ddbc53e with an empty HOME took 2,111 s (35.2 minutes) on 8 cores: 432 unit tests in 32 s, then the sign-off run, whose rows took 1,647 s and whose three planted faults (TDC taps swapped, LMS sign, fine MSB load at half size) took 401 s and were all caught. It ended `SIGNOFF OPEN` with 24 of 37 rows met and every failing row on the pending list. CI prints each bench's worst corner against its budget in CPU minutes. The loop bench took 30.4 CPU minutes at fast against 25, the DTC bench 6.7 minutes against 5 and the divider bench 4.0 against 4, and every other bench was within its budget (note on CI time). A second whole run on a clean clone of commit d7ccf3e, whose benches are those of ddbc53e, took 2,107 s and 186 CPU minutes in all and gave every row's figure again to the last digit. In that run the loop bench took 30.5 CPU minutes at fast, the DTC bench 7.0 minutes, the divider bench 3.9 and the spur bench's longest run 4.1 against 4, and these bench times stand on the pending list.

## 4. What is not met

The rows and parts below are not met or not built, and each stands on the pending list (`signoff/pending`), which CI prints, with its reason.

- Temperature: with the temperature-flat bias and six band bits the DCO's band rows are met at the three corners and both crossings, but the model still loses lock twice at fast while the die moves from -40 to 125 C, because a band step taken at 85% of the bowed FINE curve needs about a third more codes than the step measured near mid-range; its LMS assertion fails in the same run.
- DCO plan figures: the band set spans 2.94 and 2.80 to 1 at fast and at fast, 1.71 V, 125 C against 3.3, the largest band step is 4.02 and 4.29% at slow and at slow and cold against 4%, FINE is not monotonic in the one mismatch sample run at slow and cold, the crossings' band-end rows have no mismatch samples, and the DCO's start-up takes 1098.8 ns against 1000 ns.
- Model agreement: 28.0% at typical against 20% (0.03 and 14.1% at slow and fast) in the CI run of commit 61eaf27, from the DCO's response to FINE stepped at the reference rate.
- DTC: the slow corner's coarse paths 2, 6 and 10 fire late at 800 and 880 MHz, and the bench's top case stays at 880 MHz, under the six-bit DCO's tops.
- Bias noise: the bias and mirrors' noise lies 6.8 dB above the ring's own at 1 MHz (noise bench, typical); the design review asks for 6 dB under. The jitter row itself is met in the model.
- Run time: the whole CI run took 52.7 minutes against 45, and every bench but the logic bench and the small benches (SYNC, bias, output buffer) is over its budget by the figures of section 3.4.
- Logic timing: setup misses a 7.5 ns CKFB at slow by 10.01 ns, because a count of the TDC code's 14 bits alone takes longer than the 4 ns that Q leaves (design note on the proportional path at the slow corner); the flow bench takes 71.8 CPU minutes against 30, and the TDC moves Q later at slow than the window that the flow assumes.
- Power: the analog blocks at 730 MHz (7.47 mW, loop bench at typical, schematic) and the logic (9.14 mW, flow bench, routed netlist) already sum to 16.61 mW against the specification's 16 mW (CI run of commit 61eaf27), so the power row is missed before the frequency rises to 800 MHz and before the DTC is drawn (note on the power of the analog blocks and the logic).
- Not built: the DTC layout, the power at 800 MHz with the extracted DTC, and the duty-cycle monitor.

## 5. Running it

The project needs the tools of the machine image (ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`) and the `signoff` command. `signoff` judges the project: only its last line, `SIGNOFF PASS`, is a sign-off. While rows of the specification are not yet met or built, the run ends `SIGNOFF OPEN` and prints the pending list (`signoff/pending`).

On a fresh machine, from the repository root:

| Command | What it does |
|---------|--------------|
| `make loop` | Builds everything, runs the CI loop bench at the typical corner (the block pass, the model's settle from 200 ps and the transistor run started in lock with its phase step), then draws the lock transient of both runs into `doc/plots/lock_transient.png` |
| `make test` | Builds everything and runs the unit tests (`pytest`) |
| `make flow` | Takes the logic through the kit's OpenROAD flow (`$FLOW_HOME`) and prints its slack, violations, cells and power; `NUM_CORES` sets its threads |

`make` alone builds the Python environment (`build/venv`, from `requirements.txt`), the xschem leaf netlists and the Verilator library of the logic for d_cosim. `make signoff` runs the whole sign-off, and `bash .ci/run` is what CI runs. The longer runs are make targets outside CI: `make loop-full` (the whole transistor settle from a 200 ps error at the three corners side by side, which writes `doc/results/loop_full.md`), `make model` (the model and spur benches at the three corners, which writes `doc/results/model.md`) and `make noise` (the noise bench at the typical corner, which writes `model/noise_results.md` and `doc/plots/phase_noise.png`).

## 6. Repository

| Folder | Contents |
|--------|----------|
| `xschem/` | Leaf-cell schematics |
| `blocks/` | Block subcircuits and the analog top level |
| `rtl/` | Loop logic and its d_cosim wrapper |
| `flow/` | Settings, constraints and scripts of the logic's OpenROAD flow and its power simulation |
| `model/` | Real-number block models around the RTL, their runner and parameters, the noise estimate and the jitter budget |
| `benches/` | ngspice decks and their post scripts, the loop, model, logic and noise benches, and the configurations of the runs outside CI |
| `tb/` | Behavioural loop and reset testbenches |
| `ustix/` | Measurement, block-pass and co-simulation modules used by the benches |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review table, design notes, plots |
| `tests/` | Unit tests and planted faults; `tests/cases/` holds inputs they write, `tests/fixtures/` files taken from elsewhere |
