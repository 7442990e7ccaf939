# Model and spur bench run time

## 1. Seen

At the typical corner `signoff sim signoff/ustix.toml model --corner typical` did not finish within its first limit of 30 minutes. It was still in the TDC run of the trimmed pass over the blocks after the DCO band and FINE runs and the top-level run, with the DCO runs at three temperatures, the noise pass, the DTC bit-weight run and the Icarus runs still to come. The spur bench at the same corner did not finish within 20 minutes: its DCO runs took 5 minutes and the DTC bit-weight run (12 DIV cycles of the 808-transistor DTC at 730 MHz) 14 minutes of wall time, which left one minute for the seven spur channels. The machine carried a load of 8 to 10 on its 8 cores throughout.

The Icarus part is small beside the transistor runs. With the typical defaults it took 421 CPU seconds for the model bench (four cold starts of 110 µs, three response runs of 54 µs, the 430 µs temperature ramp and sixteen jitter runs of 300 µs) and 115 to 190 CPU seconds for the seven spur channels.

## 2. Cause

Every bench measures its own blocks, and each transistor run of the pass costs minutes: the top-level run alone took about 15 minutes, and the DTC run 10 to 14.

## 3. Fix

None yet. The bench limits are 90 minutes for the model bench and 40 for the spur bench so that their rows are measured at all, which leaves the CI budget of 15 and 5 CPU minutes a corner unmet.
