# DCO testbench: DC sweep in gmin stepping

## 1. Seen

With the bias filters, the cascode bias branch and a new bias core in place (commit 6eac69c), the DCO testbench's DC sweep of FINE 0 to 1023 at the typical corner fell into dynamic gmin stepping at almost every point. The run had done about 530 points in 11.5 minutes of CPU when it was stopped. A scratch copy of the same deck swept FINE 0 to 40 in 3 s without the kit's compatibility settings (`set ngbehavior=hsa`) and in 17 to 40 s with them, with one gmin stepping a point.

## 2. Cause

Under the kit's HSPICE compatibility (`set ngbehavior=hsa`) ngspice solves every point of a DC sweep as a new operating point from its junction defaults, about 33 Newton iterations a point, and a point whose cold start fails falls into gmin stepping. A deck that holds an event-driven instance takes the other path of the sweep, in which each point starts from the one before. The circuit was never the cause. Before that was found, the attempts below did not help. Replacing, one at a time, the bias core's resistor, the filter resistors, the cascode bias resistor, the MIM capacitor, the reset inverter and switches, the larger DAC units or the new mirror lengths with the first cut's parts or with ideal resistors did not remove the gmin stepping. Raising `itl2` to 300, `abstol` to 1e-13 or `gmin` to 1e-10 did not help either.

## 3. Fix

The sweep runs with the reset shorts closed and with `rshunt=1e12`. With both, the 41-point scratch sweep took 15 s with one gmin stepping, at the operating point before the sweep. Neither setting alone was enough. The filter resistors carry no DC current and 1 Tohm at about 0.8 V draws under 1 pA against a 62.5 nA LSB, so the swept VBP is unchanged. At typical and 1.71 V the sweep still fell into gmin stepping, so this fix is fragile and the sweep's CPU time is worth watching at every corner. The whole DCO testbench took 1,302 s of ngspice analysis time at the typical corner (`signoff sim signoff/ustix.toml dco --corner typical --at temp=27`), against a budget of 7 CPU minutes, and its DC sweep fell into gmin stepping at 21 points there and at 164 points at the slow corner.

The filters came back on the constant-gm core, and with them the closed reset shorts and `rshunt=1e12` during the sweep. At the typical corner the sweep fell into gmin stepping 33 times and took about 5 minutes of a testbench run whose ngspice analysis time was 1,113 s, with the machine loaded well beyond its eight cores (`signoff sim signoff/ustix.toml dco --corner typical`, schematic).

## 4. Fix that holds

The testbench now holds one idle `d_pullup` with no analog connection and sets `xtrtol` to 7, so each sweep point starts from the one before, and the sweep walks FINE in Gray order so that one bit changes a point (commit 713d236). Gmin steppings fell from 31, 3 and 82 to 0, 0 and 15 at typical, slow and fast, every printed figure stayed the same to six digits, and the testbench took 2.7, 2.5 and 3.1 minutes at typical, slow and fast in the CI run of commit ddbc53e (schematic; results of the DCO testbench's DC sweep from the point before). The 15 steppings left at fast were not traced.
