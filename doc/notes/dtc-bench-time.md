# DTC bench too long for its added cases

## 1. What was seen

The DTC bench was given cases at 800 MHz and at the DCO's highest setting at the fast corner (960 MHz), each with DIV at the divider's least and most clock-to-output (0.18 and 0.26 T). With DIV late they read CSEL 0, 1, 2 and 6 at 800 MHz and CSEL 0, 1, 2, 6, 10 and 14 at 960 MHz, and with DIV early CSEL 0, 14 and 15 at both rates, each segment after a settling cycle. That is 24 DIV cycles after the 36 at 700 MHz, 372 ns in all. At the typical corner (schematic with estimated wire loads) the run had not finished after sign-off's time-out of 30 minutes, with about ten simulations sharing the eight cores. The 700 MHz deck alone takes 7 to 10 minutes of CPU a corner on a lightly loaded machine (note on CI run time and device bypass), already above the 8 minutes planned.

## 2. Cause

Every phase edge passes through a kit buffer and the DTC's phase inputs, so the deck costs about 90 accepted time points a nanosecond whatever the cycle holds, and the added cases cost 114 ns on top of 258 ns. A probe of the first 80 ns with `reltol` at 1e-3 in place of 1e-4 took 179 s of CPU under the same load. It was not run side by side with 1e-4, so what the tolerance saves is not known.

## 3. Fix

Not yet applied. The deck is now written by a generator from one schedule that the post script and the tests also read. The post script checks the code of every DIV cycle against that schedule, and it reads any further segment at its own rate, from its own P0 edges, as the coarse error against CSEL/8 periods from CSEL 0. The schedule holds only the 700 MHz cases, with DIV at the most clock-to-output, until the run time allows more, so the added cases must come with a shorter main sequence or a larger budget.
