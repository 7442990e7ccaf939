# Divider bench run time

## 1. What was seen

The first divider bench drove the divider from a pulse source and stepped the modulus with XSPICE counters and tables. A 100 ns run took 107 s of CPU at about 16 ms a time point, so the planned sequence would have taken over ten minutes a corner.

## 2. Cause

Three settings made the run slow. Any XSPICE device makes ngspice lower trtol from 7 to 1, which roughly doubled the time points. The configuration's header leaves ngspice on the SPARSE solver, which was 1.7 times slower than KLU on this circuit. A second divider, kept idle for a supply-current run, doubled the device count of every time point.

## 3. Fix

The deck sets `xtrtol` to 7 and selects KLU. The supply current at 730 MHz is interpolated from the two settings instead of a second divider, and agrees within 1% with a direct run on a 730 MHz pulse clock at the typical corner (230 µA). The highest setting takes its step limit of T/35 from a short run, because that setting spans about 1 to 1.45 GHz over the corners. The lowest setting covers every modulus once and the highest every transition, with SYNC and start-up in both.

With the DCO and bias blocks in place a time point still costs 6 to 15 ms, depending on the machine's load, and a DCO cycle needs 35 to 45 points. The bench takes 3.8 to 4.7 minutes of CPU a corner, against the one minute planned in the USTIX architecture, section 6. The transition sweep alone (37 cycles, about 280 CK cycles at the highest setting) takes about three quarters of that. A looser step limit of T/25 did not help: at the fast corner it took 258 s of CPU against 229 s and moved the clock-to-output figure by 8 ps, because the ring's own edges set the step.
