# USTIX

USTIX is a fractional-N digital PLL with a ring DCO on SKY130 at 1.8 V. It makes the 600 to 800 MHz sampling clock for data converters from a 100 MHz reference and a frequency word from 6.0 to 8.0. A second-order MASH sets the divider's modulus, and a digital-to-time converter (DTC) retimes the divider edge onto one of the ring's eight phases and adds a fine delay, so that the TDC sees only what the cancellation leaves. The logic closes a type-II loop with a bandwidth near 5 MHz.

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
| `bias`   | Constant-gm reference with start-up, two 40 uA outputs                   |
| `outbuf` | Tapered differential buffer with cross-coupled pairs, 100 fF per side    |

## 2. Results

RESULTS_TABLE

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
