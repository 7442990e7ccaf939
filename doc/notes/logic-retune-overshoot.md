# Word change over many bands

## 1. Seen

In the logic bench's `word_bands` case (slow corner, cold start at 6.2, word 7.8 once locked), the band shift moved the band from 40 to 53 where band 50 holds the word. FINE railed at 0, and the pull-in ran to its limit of 1,023 edges (10 µs) before the band check moved the band back.

## 2. Cause

The preload is in FINE codes at the DCO gain measured at the old word, and the band shift takes one band step off it for every band. The DCO gain in Hz a code grows with the frequency, so in those codes the band step grows by about 3% a band, while the step in hand followed the measured slope, which was negative in that run. Over ten bands the target was used up about three bands late.

## 3. Fix

In the band shift the step in hand grows by 1/32 for every band upwards and shrinks by 1/32 downwards. A pull-in now ends 64 edges after its start once FINE lies outside 5 to 95%, and the band check then moves three bands on its first move and two on each later one, because a railed FINE hides how far the band is off. A retune whose band check still leaves FINE railed after three moves starts a band search that keeps the gains, rather than waiting for the locking state's timeout. The case then relocked 6.3 µs after the write at band 50 with FINE at 50%, without a band search (logic bench at commit 346cc87, model).
