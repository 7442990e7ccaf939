# Lock over a temperature sweep

## 1. Seen

The model bench's drift run starts cold at -40 C at FCW 7 + 2^-10, holds for 30 µs, ramps the die to 125 C over 200 µs, holds 10 µs and ramps back to -40 C over 200 µs. At the typical corner it lost lock 18 times, FINE ran from rail to rail and the sequencer visited 11 bands (model, DCO bands from the trimmed pass at the typical corner, schematic, with the temperature ratio of the note on DCO drift over temperature). During the sweep the LMS also moved G away from its ideal (from 721 to 790 and from 858 to 914 against 584), which the model's assertions count.

With the benches' own transistor pass (commit d9ad353, schematic) the run lost lock 19 times at the typical corner, with FINE again from rail to rail over 11 bands, 9 times at the slow corner over 5 bands and 6 times at the fast corner over 8 bands.

## 2. Cause

At fixed codes the DCO runs 0.76 times as fast at -40 C and 1.29 times as fast at 125 C as at 27 C, which is about 3.4 FINE ranges of a band. FINE can follow only a small part of that, and every loss of lock restarts the band search.

## 3. Fix

None in the model or the logic. The row `temperature_drift` stays unmet until the bias keeps the ring's frequency flat at fixed codes, or the logic steps the band without losing lock. The bench measures the ratio at -40, 27 and 125 C at each corner, so the row follows the bias as it changes.

## 4. With the flat bias and six band bits

The DCO with the temperature-flat bias core and the six-bit bank runs at 0.97 to 1.02 of its 27 C frequency at -40 and 125 C at fixed codes (model bench's pass), and the logic steps the band while locked when FINE leaves 15 to 85% of its range. The model bench at commit 41b252a (model fitted to the schematic) lost lock 0, 0 and 2 times at typical, slow and fast, so the row stays unmet at fast.

At fast the loop locked at -40 C in band 27 and measured the step to the band above as 130 codes, with FINE near mid-range. At 101 C FINE reached 873, the logic stepped up one band and moved FINE by 131 codes, and lock dropped 0.2 us later. The DCO's FINE curve bows, so the upper half of the range gives 0.69 to 0.73 of the lower half's frequency change, and a step taken at 85% needs about a third more codes than one measured near mid-range. The next attempt scales the step by where FINE sits, or measures it there.
