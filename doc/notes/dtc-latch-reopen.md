# DTC code latches that never reopen at 1.45 GHz

## 1. What was seen

The DTC bench's coarse sequence was run at 1.45 GHz with DIV high for three of five cycles (schematic with estimated wire loads, fast corner, probe run outside the bench). CSEL 0 to 7 gave steps of 83 to 89 ps against 86.2 ps, but from the ninth cycle on FB rose 1664 ps after launch in every cycle, whatever CSEL and FSEL were written.

## 2. Cause

The code latches were enabled by NOR(DIV, FBC, FB), so they opened only after FB had fallen, which follows DIV's fall by the precharge, the domino output and the whole fine chain. With DIV low for only 2T (1.38 ns) the latches had no time left to pass a new code before DIV rose again, and each cycle reused the last code that had got through.

## 3. Fix

The latch enable is now NOR(DIV, FBC, S0). FBC falls only when the shared node is precharged, which waits for FB to have risen, so the rising edge in flight has passed every switched load before any code may change. S0 low shows that the windows are cleared, so a new select cannot meet an open window. The latches now open a few gate delays after DIV falls.
