# LMS: shadow loop products

## 1. Seen

In the logic bench G walked at random at fractions of 0.3 and 2^-10. At 0.3 the sign of the code matched that of the filtered regressor in 49.7% of 9,053 updates, and G ended 5% and 11 to 13% from the model's value after 100 µs.

## 2. Cause

The regressor passes through a shadow of the normalised loop, whose residue term reaches 2^17 with 10 fractional bits. The products with 0.17 and 0.008 were written at the width of their 24-bit operands, so they wrapped before the shift, and the filtered regressor had no relation to the residue that the DTC used.

## 3. Fix

Both products are taken at 34 bits before the shift. G then ended within 1.6% and 1.0% of the model's value after 60 µs at the two fractions, and held at an integer word from 330, next to its clamp.
