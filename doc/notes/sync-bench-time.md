# SYNC bench run time

## 1. What was seen

The first SYNC bench ran the divider and the one-shot for 130 ns at each of eight reference phases, with P0 at 700 MHz. One phase took about 85 s of CPU at the typical corner, so a corner would have taken over 11 minutes against a budget of 2. Cut to two phases of 75 ns, the deck still took 121 s of CPU at the fast corner. A fixed stop of 68 ns then cut off the cycle after the restart at the fast process, 1.71 V and 125 °C, where the divider's first edge came 3 ns earlier than at the typical corner.

## 2. Cause

The divider costs about 14 ms a time point, as in the divider bench, and the number of time points follows the number of P0 edges. The phase sweep was there only to find the reference phase that gives the longest pause, so most of the runs measured nothing new. A SYNC request and a stop fixed in time must allow for the divider's start-up phase at every corner, which lengthens every run.

## 3. Fix

The bench runs two reference phases, 0.43 of a reference period apart. P0 runs at 600 MHz with modulus 6, which has the fewest edges and is also the case of the longest pause in reference periods, because the halt and the restart take a fixed number of P0 cycles. DIV edges are counted from the reset release, the SYNC pulse follows the third, and the run stops 2 ns after the sixth, one whole cycle after the restart.

The longest pause is no longer searched for. Every run reads the time at which the one-shot's halted flop sets, the reference edge that releases the divider and the P0 edge that samples the release. The worst pause is that run's pause with both waits replaced by their longest, a whole reference period and a whole P0 period. A corner now takes 80 to 90 s of CPU.
