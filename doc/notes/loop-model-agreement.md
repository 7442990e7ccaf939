# Loop bench: model against transistors on the phase step

## 1. Seen

The first whole runs of the two-run loop bench (`signoff sim signoff/ustix.toml loop --corner typical,slow,fast -j 3`, commit cde9ca9, schematic) locked at the typical and slow corners, but `step_error_pct` was 34.6% at typical and 48.5% at slow against the row's 20%. The transistors' fitted loop gain was 1.04 and 1.13 of the design's and their bandwidth 5.06 and 5.63 MHz; the model started from the same logic state gave 0.72 and 0.63, and 3.31 and 2.90 MHz.

## 2. Cause, as far as it is known

The transistors' fitted phase step per FINE code, 1.37 ps at typical, agrees with the FINE gain that the pass measured in the top level (105 kHz a code at 730 MHz over 10 ns gives 1.44 ps). The model's DCO carries 0.89 of the loop band's table slope as its realised gain (97 kHz a code, about 1.33 ps), but its own closed-loop response fits 0.98 ps a code, so the model loses about a quarter of its DCO gain somewhere in the loop. Runs of the model twin with its realised gain set to 0.89, 1.0 and 1.2 fitted 0.98, 1.07 and 1.22 ps a code: the loss does not scale out with the DCO gain, so it lies in how the model's FINE change reaches its FB edges or in the twin's alignment of FINE to the edges, not in the measured gain. The twin also starts with FINE at 514 and steps to 600 before it settles near the preset 571, where the transistor run holds the preset from its first edge. Not yet run: a twin with the transistor run's FINE sequence forced open loop, which would separate the model's DCO and DTC from its logic timing.

## 3. Fix

None yet; `model_agreement` stays on the pending list with these figures.
