# Loop bench stop time

## 1. Seen

At the slow corner the tuning run of the loop bench (88 ns, largest step 20 ps) computed every point to its stop time and then failed with "Timestep too small; time = 8.8e-08, timestep = 2.5e-23". Two separate tries on that deck failed the same way: moving the stop to 89 ns moved the failure to 89 ns, and writing constant code sources as plain DC values (stop still 88 ns) changed nothing. The typical and fast corners ran the same deck to the end.

## 2. Cause

The stop time was a whole number of largest steps, so the run arrived within a rounding error of it and ngspice tried a last step of about 1e-23 s, which its Newton iteration could not solve at that corner.

## 3. Fix

Every transient of the bench stops 0.37 of a largest step after the time it needs (88.0074 ns for the tuning run), so the last step is an ordinary one. With that stop the slow tuning run ended normally (run `ngspice -b` on the bench's own tuning deck, slow corner). Constant code sources stay written as DC values; that is tidier but was not the cure.
