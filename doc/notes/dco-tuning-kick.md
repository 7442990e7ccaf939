# DCO tuning kick and slow settling after a FINE step

## 1. Seen

In the transistor loop at the typical corner (band 9, about 700 MHz, FINE through sky130_fd_sc_hd__buf_2 cells with 50 ps edges) the DCO answered a FINE step slowly and first moved the wrong way. The period-by-period frequency for three steps is given below.

| FINE step | First cycle | Then |
|---|---|---|
| 256 to 512 | 633 to 508 MHz | crept up to 647 MHz over 7 ns, not settled |
| 512 to 768 | 647 to 574 MHz | crept up to 717 MHz |
| 768 to 512 | 717 to 833 MHz | decayed to 669 MHz over about 15 ns |

The DCO testbench's step runs showed the same on the first cut (schematic, typical corner, band 9). FINE 448 to 704 took the ring from 707 to 627 MHz for two cycles, and the DAC reference VNR moved by 12 mV and was still 7 mV away 12 ns later.

## 2. Cause

Three effects added up.

1. Each thermometer cell switched its current with 64 switches of 0.42/0.3 on VBP. A rising gate edge on 256 such switches coupled tens of fC into VBP, about ten times the charge of the step itself and in the opposite direction.
2. A cell's source drain swung between 0 V and VBP whenever the cell switched. That charge came from VBP, and the swing coupled through the sources' gate-drain capacitance into VNR, which recovers with a time constant of tens of ns, so every DAC cell carried a current error long after the step.
3. The master diode (8 x 2/0.3 at 80 to 106 uA) drove the gates of 208 starve fingers of 2/0.3, and VBN followed through a second mirror. The two poles gave a settling time constant near 1 ns, about 4 ns to 2%.

## 3. Fix

The design changes are listed below.

| Change | Reason |
|---|---|
| Current-steering cells: each cell current always flows, switched by a pair of 2 x 0.42/0.15 devices between VBP and VDD, driven by the bit and its complement from a size 1 inverter | no node is discharged and recharged, and the switch gate charge is about 1% of the first cut's |
| Cascode of 0.42/0.15 units (one for 8 source units) between each source and its switch pair, gate on VBN | the source drain and VNR stay still while the switch node moves by about 0.2 V |
| Dummy of 1 x 0.42/0.15 on VBP in every cell, drain and source shorted, gated by the complement | returns the gate charge that the VBP switch takes |
| Base current, master diode and VBN copy 2.5 times larger (200 uA base, 62.5 nA LSB, full scale 64 uA) | the master diode's transconductance rises by 2.5 |
| Starve devices, master diode and VBN copy at L = 0.2 instead of 0.3, width scaled to keep W/L | the gate load on VBP and VBN falls to less than half |

With these changes the 64- and 256-code steps settle to 2% in under 2 ns with no opposite excursion at the typical corner. The per-corner figures come from the DCO testbench and are given in the report of this change. The shorter starve devices raise their flicker noise, so the phase noise must be checked again against -95 dBc/Hz at 1 MHz.

## 4. Still open

One-code steps do not meet the target. At the typical corner they show an excursion of 0.8 to 6.9 codes and settle in about 3 ns. A carry (511 to 512, 704 to 703) switches 64 LSBs' worth of current in both directions at once, so a small timing skew or an unbalanced gate charge between the thermometer cell and the six binary cells leaves an error of several codes that decays with the VBP time constant. A plain one-code step is a 62.5 nA change, whose charge over the VBP time constant is about 0.03 fC, while the gate charge left after the dummy of one switch is of the same order or larger. A 2% settling of a one-code step within 2 ns is out of reach with this DAC, and the loop sees these errors as a small phase impulse at each LSB toggle.
