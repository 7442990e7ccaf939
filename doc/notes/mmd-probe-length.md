# Divider bench voided at the slow and cold crossing

## 1. What was seen

The divider bench at the slow process, 1.71 V and -40 °C (schematic with estimated wire loads) ended with `mmd_moduli` not measured, because the measure `edge_b` found nothing. Its post script, run by hand on the same run's data, found no wrong cycle in 49 cycles, with the DCO's highest setting at 557.2 MHz.

## 2. Cause

Before the highest setting's long run, the deck measures the second and fifth P0 rising edges of a 6 ns run to set the step limit to T/35. At 557 MHz, after the ring's start, the fifth edge falls beyond 6 ns. The deck then falls back to a fixed step limit, but sign-off voids a run in which a measure that other lines use has failed.

## 3. Fix

The probe run lasts 12 ns, which holds five P0 edges down to about 450 MHz.
