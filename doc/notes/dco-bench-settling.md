# DCO testbench: ring not settled at the measured edges

## 1. Seen

At the fast corner the post script refused a run because the P0 periods still differed by more than 2%. In band 15 at FINE 0 the period went from 850 to 887 ps over nine cycles after the start.

## 2. Cause

The ring starts from an operating point with its phases held at the rails, so the virtual supply of every stage and the bias nodes start away from their running values. VBN came from a diode carrying a quarter of the master current and moved by several mV from the starve devices' kickback, and the DAC reference VNR carried 0.6 uA into about 4.5 pF, a time constant near 250 ns.

## 3. Fix

VBN now comes from a full copy of the master current into 8 starve units, and the DAC reference runs at 5 uA into 200 units, so both recover within the run. The testbench skips the first four P0 edges of every run, after which the period is steady to 0.2%, and the post script refuses a run whose periods differ by more than 1%.
