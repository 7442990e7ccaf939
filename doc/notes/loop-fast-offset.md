# Loop bench: settled offset at the fast corner

## 1. Seen

In the loop bench's first whole run at the fast corner (`signoff sim signoff/ustix.toml loop --corner typical,slow,fast -j 3`, commit cde9ca9, schematic), the transistor run recovered from its six-step reference step in six cycles and then held its phase error at the TDC pins between -55 and -13 ps, about -40 ps on average, for the last 20 edges. Its rms error was 38.0 ps, 1.46 TDC steps against the verdict's 0.7, so `locked` was 0. The model's settle locked, the divider counted right and the first correction had the right sign. The typical and slow runs settled at about -12 and -20 ps and locked.

## 2. Cause, as far as it is known

The pass's TDC sweep, with FB through a kit buffer, put the thresholds on either side of the middle code at -1.6 and 13.5 ps at the fast corner, so a loop that holds the middle code should settle within a few picoseconds of zero. In the loop the TDC's FB input comes straight from the DTC's output stage, whose edge differs from the buffer's, and the settled offset grows from typical to slow to fast as the TDC's input receivers speed up against the DTC's edge. This has not been isolated by a run yet: a TDC sweep with FB from the DTC's own output stage would show it.

## 3. Fix

None yet. The offset lies within the specification's 60 ps static phase error, but the lock verdict judges the rms error about zero against the measured TDC step, which this offset alone exceeds at the fast corner, so `lock_corners` stays on the pending list.
