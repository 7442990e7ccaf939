# TDC flops read a single-ended line unevenly

## 1. What was seen

Three single-ended line versions failed in the TDC bench (schematic with estimated wire loads, skew stepped 12 ps a reference cycle). The results are given in the table below.

| Flop input                            | Corner  | Levels | Bins seen       | Bubbles |
|---------------------------------------|---------|-------:|-----------------|--------:|
| Tap k against tap k-1                 | typical | 10     | codes 1, 3, 5 .. 13 only | 0 |
| Tap k against tap k-1                 | fast    | 10     | codes 1, 3, 5 .. 13 only | 0 |
| Tap k against its local inverse       | typical | 15     | 12 and 48 ps, alternating | 0 |
| Tap k against its local inverse       | fast    | 12     | 0 to 51 ps      | 0       |
| Tap k against a VDD/2 divider         | typical | 4      | odd taps early by about 150 ps | 36 |

## 2. Cause

Adjacent taps of one inverter line move one stage apart, so between the two edges both flop inputs sit at the same rail and the difference stays near zero for a whole step. The flop then decides on its offset, and each even flop switched together with the next odd one.

Against a local inverse or a fixed VDD/2, a rising tap and a falling tap cross their partner at different common-mode levels. The StrongARM latch resolves slowly when one input is low and the other is at VDD/2, so its effective sampling instant depended on the edge direction. The error was about 18 ps with the local inverse and over 100 ps with the divider.

## 3. Fix

The line was made pseudo-differential (tdc_stage): two inverter lines with a weak cross-coupled pair at each tap. Every flop takes the rising side of its tap on INP and the falling side on INN, so all 14 flops see the same input pair at the same common mode. The splitter (tdc_split) delays its inverting side through an always-on pass gate, so the two lines start within 6 ps of each other and the first taps are not bent. The FB clock path uses the same splitter and stages.
