# DTC window flops transparent through a net name

## 1. What was seen

In the DTC bench (schematic with estimated wire loads, typical corner, 700 MHz) CSEL 0 to 6 gave steps of 178 to 180 ps, but CSEL 7 and 8 fired at 1568 ps after the launching edge and CSEL 9 to 15 one period earlier than their phase edge. The first window flop's output rose 150 ps after DIV, before its P4 clock edge.

## 2. Cause

The flop's slave node was named d in the schematic and its data port D. SPICE names are not case-sensitive, so the slave node was the data input itself and each flop passed D straight to Q whenever its clear was released.

## 3. Fix

The slave node was renamed sl. A probe run then showed the four windows rising 229 ps after their P4 or P0 clock inverter, too slow for the quarter-period margin at 1.45 GHz, so the slave gate's n device was driven from CK directly (one inverter less on the path), the slave gate and NAND were widened, and the dummy clock load was given the same four gate inputs that CK now sees. The first window now rises 261 ps after the P4 pin at the typical corner (about 170 ps after the flop clock input).
