# USTIX

USTIX is a fractional-N digital PLL with a ring DCO on SKY130 at 1.8 V. It makes the 600 to 800 MHz sampling clock for data converters from a 100 MHz reference and a frequency word from 6.0 to 8.0. A second-order MASH sets the divider's modulus, and a digital-to-time converter (DTC) retimes the divider edge onto one of the ring's eight phases and adds a fine delay, so that the TDC sees only what the cancellation leaves. The logic closes a type-II loop designed for a bandwidth near 5 MHz; the model that would measure it is not built yet.

Every analog block is designed at transistor level on the kit: xschem schematics for leaf cells (`xschem/`) and one SPICE subcircuit for each block above them (`blocks/`). The loop logic is synthesisable SystemVerilog (`rtl/`), co-simulated in ngspice through d_cosim and Verilator.

## 1. Block diagram

The diagram below shows the signal flow. Codes from the logic reach each block through kit buffer cells (`blocks/ustix_top.spice`).

```
 REF 100 MHz --50 ohm--> TDC (receiver, 14-tap line, flop bank, retime) --Q[13:0]--> logic (CKFB)
                          ^ FB                                                    | BAND FINE
                          |                                                       v
        DTC (phase select + 8-bit fine) <-- DIV -- MMD <-- P0 <-- DCO (ring, band bank, current DAC) --P0,P4--> OUTBUF --> CLKP, CLKN
          ^ P[7:0], CSEL, FSEL                ^ M, SYNC                 ^ IBIAS, IDAC
          +------------------ logic ----------+                         BIAS
```

| Block    | Function                                                                 |
|----------|--------------------------------------------------------------------------|
| `dco`    | Four-stage pseudo-differential current-starved ring, 4-bit band bank, 10-bit current-steering DAC |
| `tdc`    | Receiver, 14-tap complementary delay line, sense-amplifier flops, second rank retimed after FB |
| `dtc`    | Coarse retiming onto phase edge 4 + CSEL, 8-bit switched-load fine stage |
| `mmd`    | TSPC divider, moduli 5 to 10, modulus latched at its own output edge    |
| `bias`   | Constant-gm reference with start-up, two outputs of 40 uA by design      |
| `outbuf` | Tapered differential buffer with cross-coupled pairs, 100 fF per side    |

## 2. Results

Every figure below comes from the schematics, with junction areas and estimated wire loads; nothing is drawn or extracted yet. Every figure comes from one whole sign-off run (`signoff run signoff/ustix.toml` under `bash .ci/run`, in a clean clone of commit d9b8830) at the corner named. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.71 V, 125 C) and fast (ff, 1.89 V, -40 C).

The closed loop on transistors locks at the typical, slow and fast corners (rows `lock_typical` and `lock_corners`). It runs every analog block as transistors, the logic in d_cosim through Verilator, the reference through 50 ohm with 150 ps edges, and 100 fF on each output, at FCW = 7 + round(0.3 * 2^20) / 2^20 (730 MHz).

| Loop figure (schematic, bench `loop`) | Typical | Slow | Fast |
|---|---|---|---|
| `locked` (lock flag rose and stayed, error within 3 TDC steps over the last 100 cycles) | 1 | 1 | 1 |
| Phase error at the first steady feedback cycle after the reset cycles | 186 ps | 197 ps | 208 ps |
| Settling to within 3 TDC steps (90 ps) after RESETB | 0.165 us | 0.147 us | 0.105 us |
| Lock flag rises after RESETB | 0.525 us | 0.477 us | 0.455 us |
| Mean phase error over the last 100 cycles, at the TDC pins | -8.5 ps | -33.1 ps | -4.1 ps |
| Largest TDC code over the last 100 cycles | 2 steps | 1 step | 1 step |
| Preset band, FINE, fine gain G, KP, KI (measured at the corner) | 13, 560, 138.75, 52, 39 | 14, 301, 129.25, 70, 53 | 13, 398, 158, 45, 34 |
| DCO gain fitted in the preset band | 114.4 kHz per FINE step | 85.4 kHz per FINE step | 132.0 kHz per FINE step |
| DTC fine step measured in the loop | 1.23 ps | 1.32 ps | 1.08 ps |
| Analog power at 730 MHz (VDD, every block) | 5.72 mW | 5.42 mW | 6.13 mW |
| CPU time of the bench (all its ngspice runs) | 3,167 s | 2,736 s | 4,158 s |

The lock transient (`doc/plots/lock_transient.png`, bench `loop`) and the DCO tuning curves (`doc/plots/dco_tuning.png`, bench `dco`) are drawn from the typical-corner run folders of that whole run, schematic; `benches/loop_plot.py` and `benches/dco_plot.py` redraw them byte for byte from it.

The table below gives the block rows at the three corners. Every row shown is met.

| Row (limit) | Bench figure | Typical | Slow | Fast |
|---|---|---|---|---|
| `dco_low_end` (at most 600 MHz) | `dco.f_lowest_mhz` | 412.4 | 383.7 | 456.3 |
| `dco_high_end` (at least 800 MHz) | `dco.f_highest_mhz` | 935.6 | 898.6 | 959.4 |
| `dco_band_overlap` (at least 10%) | `dco.overlap_min_pct` | 62.5 | 40.6 | 73.7 |
| `dco_fine_step` (at most 200 kHz) | `dco.fine_step_max_khz` | 142.8 | 110.8 | 161.4 |
| `tdc_levels` (at least 15) | `tdc.levels` | 15 | 15 | 15 |
| `static_phase_error` (within 60 ps, mean and 3 sigma of 20 samples) | `tdc.offset_ps` | -19.3 to 27.9 | -40.7 to 23.8 | -2.3 to 14.2 |
| `dtc_fine_range` (at least 250 ps) | `dtc.fine_range_ps` | 315.2 | 344.1 | 272.3 |
| `mmd_moduli` (no wrong cycle) | `mmd.count_errors` | 0 | 0 | 0 |

Further figures of the same run, for the design, are given below.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| TDC step (`tdc.step_ps`) | 32.4 ps | 42.8 ps | 25.5 ps |
| TDC retiming after FB (`tdc.retime_ns`) | 2.58 ns | 3.06 ns | 2.08 ns |
| DCO phase-spacing error (`dco.phase_spacing_error_ps`) | -1.06 ps | -1.01 ps | -0.97 ps |
| DCO power near 800 MHz (`dco.power_800_mw`) | 2.60 mW | 2.63 mW | 2.73 mW |
| DTC worst coarse-step error against T/8 (`dtc.coarse_step_error_ps`) | 0.78 ps | 2.41 ps | 0.40 ps |
| DTC fine INL (`dtc.fine_inl_lsb`) | 1.31 LSB | 1.34 LSB | 0.83 LSB |
| Divider clock-to-output over T (`mmd.clk_to_div_frac`) | 0.22 | 0.26 | 0.18 |

The rows that are not met or not built yet, with their reasons, are listed in `signoff/pending`, which CI prints. Among them are every model row (bandwidth, peaking, jitter, spurs, lock time, monitor, model agreement), the logic bench and flow rows, and the analog power at 800 MHz with an extracted DTC.

The whole CI run that gave these figures (`bash .ci/run` in a clean clone of commit d9b8830, 8 cores, empty HOME) took 5,224 s and ended `SIGNOFF OPEN` with every failing item on the pending list. Most of it is the transistor loop, which started about 16 minutes in, once the block benches ahead of it in the order of the specification rows had their workers, and ran 53 minutes at the typical corner and 69 at the fast one. The whole run before it (commit 71177c2) took 6,780 s, and CI on commit 273a0d7, which changed no bench, did not finish within its limit of 7,200 s. Between the two whole runs the TDC and DTC decks took device bypass and the TDC deck and the loop bench save only the vectors that they read (note on CI run time and device bypass); the loop's figures came out identical, and the TDC and DTC figures in the tables above moved by at most 0.4 ps (0.04 LSB for the DTC's INL).

## 3. Running it

The project needs the tools of the machine image (ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Yosys, the sky130A kit under `$PDK_ROOT`) and the `signoff` command. `signoff` judges the project: only its last line, `SIGNOFF PASS`, is a sign-off. While rows of the specification are not yet met or built, the run ends `SIGNOFF OPEN` and prints the pending list (`signoff/pending`).

On a fresh machine, from the repository root:

| Command | What it does |
|---------|--------------|
| `make loop` | Builds everything and runs the closed transistor loop at the typical corner, then draws the lock transient into `doc/plots/lock_transient.png` |
| `make test` | Builds everything and runs the unit tests (`pytest`) |

`make` alone builds the Python environment (`build/venv`, from `requirements.txt`), the xschem leaf netlists and the Verilator library of the logic for d_cosim. `make signoff` runs the whole sign-off, and `bash .ci/run` is what CI runs.

## 4. Repository

| Folder | Contents |
|--------|----------|
| `xschem/` | Leaf-cell schematics |
| `blocks/` | Block subcircuits and the analog top level |
| `benches/` | ngspice decks, their post scripts and the loop bench |
| `rtl/`, `tb/` | Loop logic, d_cosim wrapper, behavioural loop testbench |
| `ustix/` | Measurement and co-simulation modules used by the benches |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table, design notes, plots |
| `tests/` | Unit tests; `tests/cases/` holds inputs they write, `tests/fixtures/` files taken from elsewhere |
