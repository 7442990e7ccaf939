# Reference loss taken for loss of lock

## 1. Seen

With the reference stopped for 3 µs while locked, the sequencer restarted at band search instead of holding FINE, and the loop had not relocked 10 µs after the reference returned.

## 2. Cause

A stopped reference leaves the TDC idle at code 0, so the rule of saturation in 8 of 16 edges raised LOL after 8 edges. The reference-loss detector needed 8 CKFB periods without a CKR edge and two more for its synchroniser, so LOL won the race and restarted the search.

## 3. Fix

Reference loss is flagged after 4 CKFB periods without a falling CKR edge, which is at least 4 reference periods at any CKFB rate. The sequencer restarts at band search only after LOL has stood for 16 edges without reference loss. FINE now holds through the gap and the loop relocks 2.3 µs after the reference returns.
