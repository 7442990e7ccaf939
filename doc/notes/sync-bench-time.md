# SYNC bench run time

## 1. What was seen

The first SYNC bench ran the divider and the one-shot for 130 ns at each of eight reference phases. One phase took about 85 s of CPU at the typical corner, so a corner would have taken over 11 minutes against a budget of 2.

## 2. Cause

The divider costs about 14 ms a time point, as in the divider bench, and a restart needs a settled cycle before the SYNC pulse and two after it. The phase sweep was there only to find the reference phase that gives the longest pause, so most of the runs measured nothing new.

## 3. Fix

The bench runs two reference phases, half a reference period apart, for 75 ns each, with RESETB released at 2.5 ns. The longest pause is no longer searched for. Every run reads the time at which the one-shot's halted flop sets and the reference edge that releases the divider, and the worst pause is that run's pause with the wait replaced by a whole reference period, the longest it can be when an edge just misses the flop. A corner now takes about 100 s of CPU.
