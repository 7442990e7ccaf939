# Bias current mismatch

## 1. Seen

The temperature-flat bias core, at its first sizes (a 4/4 and 4 x 4/4 n pair, a 16/2 p mirror, a 1/1.4 triode nfet and a 0.5 x 52 poly resistor), gave 40.0 uA at the typical corner with a sigma of 1.4 uA (3.5%) over 20 mismatch samples (`signoff sim signoff/ustix.toml bias --corner typical --samples 20`, schematic). Through the ring's sensitivity of about 0.65 that is a 3-sigma frequency shift near 7% at fixed codes, where 3% is allowed.

## 2. Cause

The core's devices were sized for the current and temperature slope only. Their area is small, the triode nfet above all, and the beta multiplier passes the Vt mismatch of its n pair and p mirror straight into the current.

## 3. Fix

Every matched device of the core and its output mirrors grew in area at the same W/L: the n pair to 12/12 and 4 x 12/12, the p mirror to 48/6, the triode nfet to 3/4.2 and the poly resistor to 1.5 x 188 (trimmed from 1.5 x 166 to hold 40 uA). A first step to twice the linear size gave a sigma of 1.7%. At the final sizes the sigma is 0.51 uA (1.1%) at 40.6 uA, and the current moves from 44.3 to 42.9 to 37.9 uA at -40, 27 and 125 C before the trim (typical, schematic), the same slope as before. The fast start-up from a 10 ns supply ramp slowed from 35 to 116 ns, well inside the 1 us start-up budget.
