# Divider clock-to-output delay near its limit at the slow corner

## 1. What was seen

The first divider retimed DIV in a TSPC flop that shared the clock driver of the four other full-rate flops, and its third stage used a 0.6/0.15 series pair so that QN would dip little while the second stage discharges. With a pulse clock at 1 GHz through kit inverters (schematic with estimated wire loads, slow corner, 1.71 V, 125 °C), the delay from the CK rising edge to the DIV rising edge was 319 ps, split as given in the table below.

| Step                              | Delay (ps) |
|-----------------------------------|-----------:|
| CK to phase receiver output       | 59         |
| Shared clock driver, 40 fF load   | 74         |
| TSPC third stage pulls QN low     | 104        |
| Output inverter into the DTC load | 81         |

The limit is 0.35·T at the slow corner, 350 ps at 1 GHz, so the margin was 10%.

## 2. Cause

A DIV rising edge is made by QN falling through the third-stage pair, which had been sized for the opposite case, QN held high while Y falls. The shared driver also carried four flops that do not set the output delay.

## 3. Fix

The DIV flop got its own 1.0/2.0 clock inverter, and the third-stage pair of every TSPC flop was widened to 1.0 with the second-stage pair at 1.6 so that Y still falls first. The delay at the same point fell to 258 ps. The QN dip stays below 10 mV at the DIV pin at the slow corner at 1 GHz and at the fast corner at 2 GHz, where the divider still counts without error.
