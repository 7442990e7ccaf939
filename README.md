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

Every figure below comes from the schematics with junction areas and estimated wire loads, or from the model where it says so; nothing is drawn or extracted yet. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.71 V, 125 C) and fast (ff, 1.89 V, -40 C). "CI run" below is `bash .ci/run` on a clean clone of commit 81d7e2a on this machine, with other runs beside it; its loop bench was stopped by hand to give its cores to the loop bench's own runs, and the configuration changed after it only in limits, in moving the DCO's fast-hot rows to the pending list, and in the pending list itself.

### 3.1 Block rows

The block rows at the three corners are given in the table below, each with the run that made it.

| Row (limit) | Bench figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| `tdc_levels` (at least 15) | `tdc.levels` | 15 | 15 | 15 | CI run |
| `static_phase_error` (within 60 ps, mean and 3 sigma of 20 samples) | `tdc.offset_ps` | -19.3 to 27.9 | -41.1 to 23.7 | -2.7 to 13.2 (17 of 20 samples at the time of writing) | CI run |
| `dtc_fine_range` (at least 250 ps) | `dtc.fine_range_ps` | 315.5 | 344.2 | 272.4 | CI run |
| `mmd_moduli` (no wrong cycle) | `mmd.count_errors` | 0 | 0 | 0 | CI run |
| `mmd_moduli_fast_hot` (no wrong cycle, fast, 1.71 V, 125 C) | `mmd.count_errors` | | | 0 at 1322.5 MHz | `signoff sim ... mmd --corner fast --at vdd=1.71 --at temp=125` |
| `dco_low_end` (at most 600 MHz) | `dco.f_lowest_mhz` | 394.8 | 369.5 | 434.7 | typical and slow: CI run; fast: `signoff sim ... dco` at commit 363252d (the same DCO bench on the top level's own phase load) |
| `dco_high_end` (at least 800 MHz) | `dco.f_highest_mhz` | 860.6 | 831.7 | 878.8 | as above |
| `dco_band_overlap` (at least 10%) | `dco.overlap_min_pct` | 66.3 | 45.9 | 76.3 | as above |
| `dco_fine_step` (at most 200 kHz) | `dco.fine_step_max_khz` | 139.8 | 108.3 | 155.1 | as above |
| `sync_pause` (at most 1 reference period) | `sync.pause_ref_periods` | 0.921 | 0.954 | 0.900 | `signoff sim ... sync` at each corner |
| `sync_restarts` (exactly one) | `sync.restarts` | 1 | 1 | 1 | as above |

The DCO's band rows at slow, 1.71 V, -40 C are not met (top of the band set 507.7 MHz, DCO bench, schematic); section 4 gives the cause.

### 3.2 Closed loop

The CI loop bench was rebuilt as the specification's two runs: the settling run in the model fitted at the corner, from the same presets and a 200 ps start error, and a transistor run started in lock at FCW 7.3 (CTRL.CLOSE written over the register port while RESETB is low) whose reference steps by six TDC steps, followed for 31 edges. `locked` needs the model to settle and hold lock, every divider cycle to count right, the first correction to have the right sign, and the rms and peak phase error at the TDC pins within 0.7 and 2 TDC steps over the last 16 edges with CSEL and FSEL moving and the output within 0.1% of the word. `step_error_pct` compares the loop gain and bandwidth fitted to the two responses.

No whole run of the new bench had finished when this was written, so the lock rows and the model's agreement stand on the pending list. Its functions, run on the typical corner's pass figures with an assumed DTC step, gave `locked` 1, 15.5 ps rms and 28.1 ps peak phase error, 33 divider cycles with no error, a first correction of the right sign, FINE 578 at lock, the model's settle to lock in 1.36 us, `step_error_pct` 12.1 (transistors: loop gain 1.11 and 5.55 MHz; model: 1.01 and 4.88 MHz) and 5.72 mW of analog power at 730 MHz (schematic; a run of the bench's own functions, not a sign-off run). The first bench runs on this machine stopped at the slow corner in the pass's TDC sweep, which did not reach the TDC's outer thresholds and has since been widened.

The first loop, whose whole transistor settle now runs as `make loop-full`, locked at all three corners in the whole run of commit d9b8830 on the earlier logic. `make loop-full` was started on these blocks and stopped for time before its settle began, so no figure of it on the present blocks is recorded yet.

### 3.3 Logic, model and noise

The logic bench (`signoff sim signoff/ustix.toml logic`, RTL around the block models) runs 20 cases with 0 failures, and the reset test finds no unknown output (rows `logic_bench`, `logic_cases`, `logic_reset`). Cold starts lock in 20.28, 20.21 and 16.90 us at 6.0, 6.01 and 8.0 (model). The SYNC one-shot's worst pause is 0.954 reference periods at the slow corner (SYNC bench, schematic).

The noise bench (`make noise`, typical, schematic, ISF and `.noise`) gives -76.2 dBc/Hz at 1 MHz at 599.9 MHz, of which the ring's own devices give -101.1 dBc/Hz and the bias and mirrors the rest, and a jitter budget of 32.3 ps. The spur bench gave -52.3 dBc at the typical corner (`signoff sim benches/model.toml spur --corner typical --samples 0`, model on the schematic's DTC and DCO figures), and -22.6 dBc with the planted half-size MSB load. The datasheet, section 7, gives these figures in full.

### 3.4 CI time

The whole `.ci/run` on a clean clone of commit 81d7e2a with an empty HOME ran on this machine beside the loop bench's own runs and other work, so its wall time is not the CI's own. Its block benches gave the figures above. The TDC deck's 63 runs took about 3 to 4 minutes each, and the loop bench's block pass 35 to 50 minutes a corner, so CI is expected to take 80 to 100 minutes on 8 cores, over the 45 minutes aimed at; the loop bench's limit is 100 minutes. CI prints its wall time and each bench's run time against its budget.

## 4. What is not met

The rows and parts below are not met or not built, and each stands on the pending list (`signoff/pending`), which CI prints, with its reason.

- Temperature: the DCO's bias current still rises about 2.3 times from -40 to 125 C. The three sign-off corners pair the slow process with the hot end and the fast process with the cold end, which hides it, but at the crossings the band set misses 600 to 800 MHz (its top is 507.7 MHz at slow, 1.71 V, -40 C). A temperature-flat bias with filters and cascoded DAC sources was built and withdrawn because it missed the fast corner's low end. Until it is mended, a loop locked at one temperature extreme cannot follow the die to the other, and the model's temperature-drift row fails.
- Jitter: the bias and mirrors' noise sets the DCO's phase noise at -76.2 dBc/Hz at 1 MHz (600 MHz, typical), 24.8 dB above the ring's own, so the jitter budget is 32.3 ps against the specification's 14 ps.
- Model rows: the model and spur benches measure their blocks again on transistors before they run the model, which takes over 60 CPU minutes a corner, so they run by `make model`, out of CI, and the bandwidth, peaking, jitter, spur, lock-time and monitor rows are not judged in CI.
- CI time: the whole CI run is over the 45 minutes aimed at (section 3).
- Not built: the DTC layout, the logic's flow and its slack, the power at 800 MHz with the extracted DTC, the duty-cycle monitor, and the DTC bench's cases at 800 MHz and at the DCO's top.

## 5. Running it

The project needs the tools of the machine image (ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Yosys, the sky130A kit under `$PDK_ROOT`) and the `signoff` command. `signoff` judges the project: only its last line, `SIGNOFF PASS`, is a sign-off. While rows of the specification are not yet met or built, the run ends `SIGNOFF OPEN` and prints the pending list (`signoff/pending`).

On a fresh machine, from the repository root:

| Command | What it does |
|---------|--------------|
| `make loop` | Builds everything, runs the CI loop bench at the typical corner (the block pass, the model's settle from 200 ps and the transistor run started in lock with its phase step), then draws the lock transient of both runs into `doc/plots/lock_transient.png` |
| `make test` | Builds everything and runs the unit tests (`pytest`) |

`make` alone builds the Python environment (`build/venv`, from `requirements.txt`), the xschem leaf netlists and the Verilator library of the logic for d_cosim. `make signoff` runs the whole sign-off, and `bash .ci/run` is what CI runs. The longer runs are make targets outside CI: `make loop-full` (the whole transistor settle from a 200 ps error at the three corners side by side, which writes `doc/results/loop_full.md`), `make model` (the model and spur benches at the three corners, from `benches/model.toml`) and `make noise` (the noise bench at the typical corner, which writes `model/noise_results.md` and `doc/plots/phase_noise.png`).

`make loop` is expected to take 60 to 90 minutes of one core at the typical corner, most of it the block pass (35 to 50 minutes a corner in its first runs here). `make loop-full` adds the 120-cycle settle, which took 46 to 69 minutes a corner in the first loop, to the same pass. `make model` needs over an hour a corner.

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
