# Logic in d_cosim: port width

## 1. Design

The loop logic enters the transistor decks through `ustix_cosim`, a wrapper built into a shared library by ngspice's vlnggen script (`make cosim`, which writes `build/cosim/ustix_cosim.so`). The wrapper was planned with one 87-bit input vector and one 36-bit output vector, so that the port order chosen by Verilator could not matter.

## 2. What was seen

vlnggen failed to compile a wrapper with an 87-bit input. Its shim expands each port of the generated header through a macro with four arguments, and Verilator declares a port wider than 64 bits with five. The shim's source also sets and reads bits with `1 << bit` on an `int`, so a port of 33 to 64 bits, which the macro accepts, would be wrong above bit 31.

## 3. Cause

The shim shipped with ngspice handles ports of at most 32 bits. It also takes the ports in the order of the generated header, and that header lists ports by storage size (8, 16, 32 bits) before declaration order.

## 4. Fix

The wrapper carries the 41 input and 49 output bits of `ustix_logic` in ports of 17 to 32 bits, all of one storage size and declared from the top word down, as given in the table below.

| Port | Bits |
|---|---|
| `din_hi` | din[40:21] |
| `din_lo` | din[20:0] |
| `dout_hi` | dout[48:25] |
| `dout_lo` | dout[24:0] |

The d_cosim instance line therefore lists din[40] down to din[0], then dout[48] down to dout[0], and `ustix/cosim.py` writes it in that order. The smoke deck in `tests/test_cosim.py` checks every output field against reference models, so a change in the order fails it.

vlnggen also names its library after the first `.v` source, and with only `.sv` sources it writes `.so`. The `cosim` target renames that file.
