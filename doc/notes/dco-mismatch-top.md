# DCO top end under mismatch

## 1. Seen

The spur bench's command, run by hand with sign-off's header for typical mismatch sample 1 (commit d9ad353, schematic, before the DCO's bias filters), stopped because the DCO's band set topped out at 764.77 MHz, so the 799.9 MHz spur channel could not be reached. Without mismatch the same corner reaches 861.5 MHz.

## 2. Cause

Not isolated yet. An 11% drop at the top is far more than the ring's own devices' mismatch gives, so the bias core's current (its resistor and mirrors under mismatch) is the first suspect.

## 3. Fix

None yet; the row `spur_mismatch` stays on the pending list. A DCO bench run under a few mismatch samples, with the bias core's output current printed, would show where the drop comes from.
