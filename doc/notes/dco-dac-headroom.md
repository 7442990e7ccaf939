# DCO DAC source headroom

## 1. Seen

The DAC's source units (0.5/1, 62.5 nA each) sit below cascodes whose gates are on VBN. The DCO testbench's least source voltage at FINE 512 was 130 mV at the typical corner, 133 mV at the slow and fast corners and 55 mV at slow, 1.71 V, -40 C (schematic, with and without the filters). Below about 200 mV the sources leave saturation, so each cell's current depends on its drain and the weights part at every carry.

## 2. Cause

The cascode gate VBN is the NMOS starve master's diode voltage, about one overdrive above a threshold, while the cascodes run at 0.5 uA a unit in weak inversion. The difference between the two gate voltages is what the sources get, and it shrinks at the cold, slow end where both thresholds are high and the bias current is low.

## 3. Attempts

The attempts are given in the table below. Each was judged first by operating points of the bias block and the DCO at FINE 512 at the three corners and both crossings (scratch decks of the schematic), as the least source voltage and the thermometer cell's cascode voltage.

| Cascode bias | Least source voltage | Least cascode voltage | Result |
|---|---|---|---|
| Own branch: a diode of cascode units at the cells' density above 70 kohm of xhigh_po at 5 uA | 227 mV (slow, -40 C) to 626 mV (fast, 1.71 V, 125 C) | 92 mV (fast, 1.71 V, 125 C) | the drop follows the constant-gm current, which spans 3.7 to 1 between the crossings, so the cascodes left saturation at the fast and hot end |
| The same branch with a 16 x 4/0.5 nfet diode across the resistor as a clamp | 264 mV (slow, -40 C) to 405 mV (fast, 1.71 V, 125 C) | 315 mV | met at every corner and crossing, but the testbench's DC sweep fell into gmin stepping 230 times in its first 6 minutes at typical, against 33 times in the whole sweep without it, so the run was stopped and the change was not kept |
| Low-threshold cascodes on VBN, two, four and eight times the units | 144, 163 and 183 mV (slow, -40 C) | 314 mV or more | short of 200 mV at the slow and cold end, and the DC sweep fell into gmin stepping as well |

In scratch DC sweeps of FINE 0 to 40 at the typical corner, every variant that gave the sources more headroom fell into gmin stepping at 3 to 31 codes, against none for the design as it stands. Neither a tighter or looser `abstol`, a looser `reltol`, `itl2=200`, `gmin=1e-13`, a stronger `rshunt`, a reversed sweep nor a switch that held the ring latched removed it. A source in saturation leaves its drain node between two high output resistances, which is the likely difference, but it was not proven.

## 4. Fix

With the six-bit bank the base current went to 400 uA and the DAC full scale to 197 uA. The least source voltage at FINE 512 was then 139.6 mV at the typical corner, 126.7 mV at the slow corner, 62.7 mV at slow, 1.71 V, -40 C and 191.7 mV at fast, 1.71 V, 125 C, and the DC sweep at slow and cold found 2 codes that failed to lower VBP (DCO bench, schematic, commit cd7ff79). The cascode runs at 1 to 2 uA a unit and its threshold at -40 C on the slow process, widened by the 0.42 um narrow-width effect, leaves it near 0.86 V of gate-source voltage against about 0.92 V on VBN. Doubling the master, its copy, the VBN diode and the starve devices raised VBP by 80 mV but lowered VBN, and the sources fell to 34 mV (scratch deck).

The cascodes are now low-threshold devices, 3/0.15 where the four-bit bank's cells used 0.42/0.15, with the same count and the gate still on VBN. In operating points of the DCO at FINE 0, where VBN is lowest, the least source voltage is 211 mV at slow, 1.71 V, -40 C and 427 mV at fast, 1.71 V, 125 C (scratch decks of the schematic, commit 5edcd5f). The DC sweep's behaviour with this change is given in the results of the DCO bench over 64 bands.
