# Band steps while locked and the slope of the band step

## 1. Seen

In the logic bench's `temp_bands` case (slow corner, cold start at 7.3 at -40 °C, die heated to 125 °C), the first band step while locked held LOCK, and the second raised LOL 0.36 µs after it. The integral moved by 323 codes where the two bands' settled FINE lay 232 codes apart, so the loop met a frequency error of about 90 codes at once. The measured steps were 261 codes from band 50 to 51 and 310 codes from band 49 to 50, and the slope taken from them was -49 codes a band, cut to -31.

## 2. Cause

The measured step to the band above is taken in the lower half of the FINE range and the step to the band below in the upper half, so the difference of the two steps holds the bend of the FINE curve as well as the change of the bank from one band to the next. In a linear bank the step changes by the unit's share of the capacitance, a few percent a band, while the stand-in DCO table of that run bent its FINE gain by 30% across the range. The extrapolation took the bend for a change per band and added it again at every step.

## 3. Fix

The slope is kept only where the two steps differ by at most 15 codes, and is otherwise zero, so every step while locked uses the measured step within a few percent. The stand-in table now bends as the ring's rate does with its starve current (to the power 0.58), about 12% across the range at the fast corner. The same case then stepped the band twice with LOCK held and no LOL, with the integral's FINE between 153 and 555 (logic bench at commit 346cc87, slow corner, model with the stand-in table).
