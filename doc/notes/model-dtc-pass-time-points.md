# DTC bit-weight run: repeated time points

## 1. Seen

The spur bench's DTC run (typical corner, schematic, ideal phases at 730 MHz through kit buffers, one FSEL code a DIV cycle) ended with `time does not increase` when its FB and DIV crossings were read. The same message stopped the DTC part of the trimmed pass over the blocks in the spur bench and in the model bench at the typical corner.

## 2. Cause

`wrdata` writes a time point twice where a PWL code source has a breakpoint, so 1,188 of the run's 33,311 rows repeated the time of the row before. The crossing search requires strictly rising time and refuses the whole record.

## 3. Fix

The run drops every row whose time does not exceed the one before it before the crossings are read. The DTC part of the trimmed pass reads its record without that step, so the model and spur benches take their fine table from their own bit-weight run and keep the trimmed pass for the DCO, the top level and the TDC. The DTC's coarse step errors then stay at their typical defaults in both benches.
