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
| `dco`    | Four-stage pseudo-differential current-starved ring, 4-bit band bank, 10-bit current-steering DAC |
| `tdc`    | Receiver, 14-tap complementary delay line, sense-amplifier flops, second rank retimed after FB |
| `dtc`    | Coarse retiming onto phase edge 4 + CSEL, 8-bit switched-load fine stage |
| `mmd`    | TSPC divider, moduli 5 to 10, modulus latched at its own output edge    |
| `sync`   | One-shot of kit flops: SYNC halts the divider at its next edge, the next reference edge restarts it |
| `bias`   | Constant-gm reference with start-up, two outputs of 40 uA by design      |
| `outbuf` | Tapered differential buffer with cross-coupled pairs, 100 fF per side    |

## 2. Ports and instantiation

The analog top level `ustix_top` and the logic `ustix_logic` are instantiated side by side and joined net for net. Each code bus of the logic drives the analog pin of the same name with the suffix `_D`, and the TDC code and CKFB come back. The joined nets are given in the table below, and the datasheet (`doc/datasheet.rst`, sections 2 and 3) gives every port and the register map.

| Logic port | Analog top pin | Direction | Function |
|---|---|---|---|
| CKFB | CKFB_D | analog to logic | logic clock, the DTC output buffered |
| CKR | CKR_D | analog to logic | received reference from the TDC's input receiver, buffered; times the monitor's window |
| Q[13:0] | Q13_D .. Q0_D | analog to logic | TDC thermometer code, retimed |
| BAND[3:0], FINE[9:0] | BAND*_D, FINE*_D | logic to analog | DCO band and fine code |
| M[3:0] | M*_D | logic to analog | divider modulus, 5 to 10 |
| CSEL[3:0], FSEL[7:0] | CSEL*_D, FSEL*_D | logic to analog | DTC coarse and fine codes |
| SYNC | SYNC_D | logic to analog | arms the divider's one-shot restart |
| RESETB | RESETB_D | host to both | reset, active low; clears the SYNC one-shot |

The host drives RESETB, HRESETB (register port reset), HCLK, HWRITE, HADDR[4:0] and HWDATA[15:0], and reads HRDATA[15:0], LOCK and LOL. The supplies are VDD (analog blocks), VDDL (code buffers) and VSS, the reference enters at REF through 50 ohm, and the clock leaves at OUTP and OUTN into 100 fF each.

## 3. Results

Every figure below comes from the schematics with junction areas and estimated wire loads, or from the model where it says so; nothing is drawn or extracted yet. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.71 V, 125 C) and fast (ff, 1.89 V, -40 C). Each figure names the run that made it, as `signoff sim signoff/ustix.toml BENCH --corner C` at a commit unless it says otherwise.

### 3.1 Block rows

The block rows at the three corners are given in the table below.

| Row (limit) | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| `tdc_levels` (at least 15) | 15 | 15 | 15 | `tdc`, commits c67012a and c298459 |
| `static_phase_error` (within 60 ps, mean and 3 sigma of 20 samples) | -19.3 to 27.9 ps | -43.7 to 25.3 ps | -2.5 to 13.8 ps | `tdc --samples 20`: typical on the CI run of 81d7e2a, slow on c67012a, fast on c298459 |
| `dtc_fine_range` (at least 250 ps) | 315.5 ps | 344.2 ps | 272.4 ps | `dtc`, commit fe1a39b |
| `mmd_moduli` (no wrong cycle) | 0 | 0 | 0 | typical: `mmd` on cde9ca9; slow and fast: CI run of 81d7e2a |
| `mmd_moduli_fast_hot` (fast, 1.71 V, 125 C) | | | 0 at 1322.5 MHz | `mmd --corner fast --at vdd=1.71 --at temp=125` |
| `dco_low_end` (at most 600 MHz) | 395.2 MHz | 369.9 MHz | 434.6 MHz | `dco`, commit 844b603 (bias filters in the DCO) |
| `dco_high_end` (at least 800 MHz) | 861.5 MHz | 832.5 MHz | 879.3 MHz | as above |
| `dco_band_overlap` (at least 10%) | 66.4% | 45.9% | 76.3% | as above |
| `dco_fine_step` (at most 200 kHz) | 139.7 kHz | 108.4 kHz | 155.3 kHz | as above |
| `sync_pause` (at most 1 reference period) | 0.921 | 0.954 | 0.900 | `sync` at each corner |

At the crossings the DCO's band set is 199.5 to 510.0 MHz at slow, 1.71 V, -40 C and 717.4 to 1228.7 MHz at fast, 1.71 V, 125 C (`dco` at 844b603 with `--at`), so both miss 600 to 800 MHz; section 4 gives the cause.

### 3.2 Closed loop

The loop bench runs the specification's two runs: the settling run in the model fitted at the corner, from the same presets and a 200 ps start error, and a transistor run started in lock at FCW 7.3 (CTRL.CLOSE written over the register port while RESETB is low) whose reference steps by six TDC steps and is followed for 31 edges. `locked` needs the model to settle and hold lock, every divider cycle to count right, the first correction to have the right sign, and the rms and peak phase error at the TDC pins within 0.7 and 2 TDC steps over the last 16 edges with CSEL and FSEL moving and the output within 0.1% of the word. `step_error_pct` compares the loop gain and bandwidth fitted to the transistors' and the model's responses. The bench run at commit a1be12f (`signoff sim signoff/ustix.toml loop --corner typical,slow,fast -j 3`, schematic) gave the figures below, and the CI run of 21f6d4c gave the same figures apart from the CPU times.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| `locked` | 1 | 1 | 0 |
| Model settle to LOCK | 1.37 us | 1.30 us | 1.34 us |
| Transistor rms and peak phase error | 14.9 and 23.4 ps (0.45 TDC steps) | 9.7 and 12.8 ps (0.22) | 24.0 and 43.2 ps (0.92) |
| Divider cycles, wrong | 29, 0 | 29, 0 | 29, 0 |
| Output frequency against the word | +39 ppm | +6 ppm | -25 ppm |
| Loop gain and bandwidth, transistors | 1.06, 5.19 MHz | 1.10, 5.43 MHz | 1.17, 5.96 MHz |
| Loop gain and bandwidth, model | 1.01, 4.87 MHz | 0.97, 4.63 MHz | 0.94, 4.45 MHz |
| `step_error_pct` (at most 20) | 6.1 | 14.7 | 25.4 |
| TDC step measured by the pass | 33.3 ps | 43.8 ps | 26.0 ps |
| Realised FINE gain (top level, FINE at the reference rate) | 0.89 | 0.89 | 0.95 |
| Analog power at 730 MHz | 5.73 mW | 5.42 mW | 6.14 mW |
| CPU time of the bench (pass, transistor runs) | 60.8 min (25.1, 35.7) | 53.0 min (22.0, 31.1) | 74.6 min (29.7, 44.8) |

The model twin now starts four edges before the transistor run's first judged edge, its DCO's slow anchor starts at the preset FINE, and its DCO carries the part of a FINE step that arrives one reference period later. Those changes brought `step_error_pct` from 37.4, 48.9 and 42.4% (CI run of a417cfd) to 4.2, 21.2 and 9.1% in the bench run of commit f052428, and the run in lock now starts at the FINE that the DCO's rate at the preset asks for, which brought the output to within 39 ppm of the word. At the fast corner the transistor run still fails the verdict, and the model twin started from the same state fails it too (34.4 ps rms): the judged window, 12 to 27 cycles after the six-step reference step, lies in the type-II loop's integral overshoot, which decays over about 22 cycles, and the fast corner's TDC step is the smallest. `lock_corners` and `model_agreement` stay on the pending list with these figures (design notes on the loop's fast-corner offset and on the model's agreement).

`make loop-full` (the whole transistor settle from 200 ps, commit 9ac2697) ran at the typical corner: it settled from 182.6 ps within 0.05 us to a mean of 4.1 ps, with 23.3 ps rms and 56.7 ps peak over its last 100 edges and no divider error in 119 cycles, but printed `locked` 0 because its 120 edges end before the 128-edge lock detector can assert. It now follows 180 edges and has not been rerun. Its slow and fast corners were stopped by hand to give their cores to the CI run (`doc/results/loop_full.md`, note on the whole settle's length).

### 3.3 Logic, model and noise

The logic bench (`logic`, RTL around the block models) runs 20 cases with 0 failures, and the reset test finds no unknown output (rows `logic_bench`, `logic_cases`, `logic_reset`).

The model bench makes its own short transistor pass and runs in CI. Its DCO model now carries the part of a FINE step that arrives one reference period later. The CI run of 21f6d4c gave the figures below (model fitted to the schematic), with the rows' limits.

| Row (limit) | Typical | Slow | Fast |
|---|---|---|---|
| `bandwidth` (3.5 to 6.5 MHz) | 5.31 | 4.55 | 4.43 |
| `peaking` (at most 3 dB) | 1.57 | 1.71 | 1.70 |
| `lock_time` (at most 25 us) | 15.9 | 18.2 | 16.5 |
| `monitor` (at most 0.1%) | 0.0006 | 0.0026 | 0.0026 |
| `jitter` (at most 14 ps, typical) | 8.1 (9.9 without dither) | | |
| `temperature_drift` (no lock loss) | 19 | 9 | 18 |
| `model_assertions` (none failed) | 2 | 1 | 7 |

The temperature-drift run still loses lock because the DCO drifts with temperature, and its assertions fail where G moves away from its ideal during the drift. The spur bench runs out of CI: it gave -52.8, -47.9 and -54.8 dBc at typical, slow and fast (`make model` benches, commit d9ad353, before the DCO's bias filters), and under mismatch sample 1 at typical the DCO's band set topped out at 764.8 MHz, short of the 799.9 MHz channel.

The noise bench (`signoff sim benches/model.toml noise --corner typical`, commit 9ac2697, ISF and `.noise`) gives -91.3 dBc/Hz at 1 MHz at 599.9 MHz with the DCO's bias filters (ring's own devices -101.2 dBc/Hz, bias and mirrors -91.8 dBc/Hz) and a jitter budget of 7.9 ps, of which the DCO gives 6.9 ps (`model/noise_results.md`, `doc/plots/phase_noise.png`).

### 3.4 CI time

The whole `.ci/run` on a clean clone of commit 21f6d4c with an empty HOME took 4,709 s (78.5 minutes) on this machine, alone for its first 50 minutes and beside a model and a loop bench run after that: 379 unit tests in 83 s, then the sign-off run, which ended `SIGNOFF OPEN` with every failing row on the pending list and gave the loop and model figures of sections 3.2 and 3.3 exactly. The loop bench's fast corner set the wall time (74.6 minutes, of which 30.5 CPU minutes were its pass and 49.0 its probe and run in lock). CI prints the run time of each bench against its budget in CPU minutes; in that run the benches took 186.2 CPU minutes in all for the loop, 63.8 for the model bench, 60.3 for the TDC deck's 63 runs, 56.0 for the DCO's four runs, 43.9 for the DTC's three and 40.3 for the divider's four, about 455 CPU minutes, so even a perfect packing on eight cores needs 57 minutes. The run is therefore over the 45 minutes aimed at and the 60 never to be passed, and under CI's limit of 120; the loop bench's limit is 120 minutes.

## 4. What is not met

The rows and parts below are not met or not built, and each stands on the pending list (`signoff/pending`), which CI prints, with its reason.

- Temperature: the DCO's bias current still rises about 2.3 times from -40 to 125 C. The three sign-off corners pair the slow process with the hot end and the fast process with the cold end, which hides it, but at the crossings the band set misses 600 to 800 MHz. Two temperature-flat biases were built and withdrawn: one missed the fast corner's low end, and one with a 3 to 1 band set left gaps between bands (design note on the bias current's slope over temperature). The model's temperature-drift row fails for the same reason.
- Bias noise: the DCO's filters brought the bias and mirrors' noise from 24.8 to 9.4 dB above the ring's own at 1 MHz; the design review asks for 6 dB under. The jitter row itself is met in the model.
- Loop: at the fast corner the lock verdict's window lies in the loop's integral overshoot after the phase step, so a correct loop fails it there (24.0 ps rms against 18.2 ps), and the model's agreement with the transistors' phase step is within 20% at two corners of each run but not at the third (25.4% at fast); both from the loop bench at commit a1be12f and the CI run of 21f6d4c, schematic.
- Spur: the spur bench runs out of CI, and under one mismatch sample the DCO does not reach 800 MHz.
- DAC headroom: the DCO's DAC sources have 54.8 mV across them at slow, 1.71 V, -40 C against 200 mV.
- CI time: the loop bench takes 55 to 80 CPU minutes a corner against the 30 aimed at, and the benches about 455 CPU minutes in all, so the whole CI run of 21f6d4c took 78.5 minutes against the 45 aimed at.
- Not built: the DTC layout, the logic's flow and its slack, the power at 800 MHz with the extracted DTC, the duty-cycle monitor, and the DTC bench's cases at 800 MHz and at the DCO's top.

## 5. Running it

The project needs the tools of the machine image (ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Yosys, the sky130A kit under `$PDK_ROOT`) and the `signoff` command. `signoff` judges the project: only its last line, `SIGNOFF PASS`, is a sign-off. While rows of the specification are not yet met or built, the run ends `SIGNOFF OPEN` and prints the pending list (`signoff/pending`).

On a fresh machine, from the repository root:

| Command | What it does |
|---------|--------------|
| `make loop` | Builds everything, runs the CI loop bench at the typical corner (the block pass, the model's settle from 200 ps and the transistor run started in lock with its phase step), then draws the lock transient of both runs into `doc/plots/lock_transient.png` |
| `make test` | Builds everything and runs the unit tests (`pytest`) |

`make` alone builds the Python environment (`build/venv`, from `requirements.txt`), the xschem leaf netlists and the Verilator library of the logic for d_cosim. `make signoff` runs the whole sign-off, and `bash .ci/run` is what CI runs. The longer runs are make targets outside CI: `make loop-full` (the whole transistor settle from a 200 ps error at the three corners side by side, which writes `doc/results/loop_full.md`), `make model` (the model bench from the project's configuration and the spur bench from `benches/model.toml`, at the three corners, which writes `doc/results/model.md`) and `make noise` (the noise bench at the typical corner, which writes `model/noise_results.md` and `doc/plots/phase_noise.png`).

`make loop` took about 83 minutes of wall time and 58.5 CPU minutes at the typical corner in its first whole run here, on a machine shared with other runs: 27 CPU minutes for the block pass and 31 for the transistor runs (commit cde9ca9). `make loop-full` adds the 120-cycle settle to the same pass. The model bench took 17.4 CPU minutes at the typical corner (`model --corner typical`, commit fa60df6) and the spur bench 9 to 12 a run (`make model` benches, commit d9ad353).

## 6. Repository

| Folder | Contents |
|--------|----------|
| `xschem/` | Leaf-cell schematics |
| `blocks/` | Block subcircuits and the analog top level |
| `rtl/` | Loop logic and its d_cosim wrapper |
| `model/` | Real-number block models around the RTL, their runner and parameters, the noise estimate and the jitter budget |
| `benches/` | ngspice decks and their post scripts, the loop, model, logic and noise benches, and the configurations of the runs outside CI |
| `tb/` | Behavioural loop and reset testbenches |
| `ustix/` | Measurement, block-pass and co-simulation modules used by the benches |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review table, design notes, plots |
| `tests/` | Unit tests and planted faults; `tests/cases/` holds inputs they write, `tests/fixtures/` files taken from elsewhere |
