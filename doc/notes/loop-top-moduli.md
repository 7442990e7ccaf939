# Loop pass: too few moduli read in the shorter top-level run

## 1. Seen

With the top-level run cut to seven FINE codes and the divider's moduli in the order 5, 10, 6, 9 held two reference periods each, a scratch run of the pass at the typical corner (commit 89dcff8 with the change, schematic) stopped with "the top-level run read only the moduli [5, 6, 10]".

## 2. Cause

Modulus 9 came last, and its one DIV cycle of 12.3 ns at 730 MHz ended after the run's last edge. Every FINE change was also taken as a modulus change, so a DIV edge within 0.5 ns of any reference-period boundary was left unread.

## 3. Fix

The moduli run longest first (10, 9, 5, 6), the run holds two reference periods after the last code, and only a real modulus change leaves a nearby DIV edge unread. The loop bench's runs at three corners then read all four moduli with no wrong count (`signoff sim signoff/ustix.toml loop`, commit cde9ca9, and the CI run of a417cfd).
