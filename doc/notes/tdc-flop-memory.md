# TDC flops remember their last decision

## 1. What was seen

The TDC bench with a searched skew order (schematic with estimated wire loads, typical corner) gave thresholds up to 20 ps earlier than the rising sweep did at five of the 14 codes, and an offset of -6.0 ps against -1.0 ps. A run at fixed skews, given in the table below, showed that the code at one skew depends on the cycle before it.

| Skew read | Cycle before | Code |
|----------:|-------------:|-----:|
| -222 ps   | -432 ps      | 0    |
| -222 ps   | -222 ps      | 0    |
| -222 ps   | +450 ps      | 1    |
| +10 ps    | -432 ps      | 7    |
| +10 ps    | +10 ps       | 7    |
| +10 ps    | +450 ps      | 8    |

A flop that decided 1 in the previous cycle is thus more likely to decide 1 again, by 10 to 20 ps of skew. The rising sweep hides this, because the flop at the threshold always decided 0 in the cycle before. In the loop the code moves both ways from cycle to cycle, so the memory acts there as a hysteresis of up to half a step.

## 2. Cause

The sense-amplifier flop (tdc_flop) precharges its outputs SN and SP but not the nodes P1 and P2 between the input pair and the latch nmos. Those nodes are left near VDD less a threshold through the latch nmos, and the side that was pulled low in the last decision is still short of the other when the next evaluation starts. With two 0.42/0.15 pmos precharging P1 and P2 from CK, the code at both skews of the table no longer depended on the cycle before. The whole searched run then gave the same offset as the rising sweep to within 0.001 ps (-27.127 ps) and the same step (33.255 ps), but four thresholds still moved by 10 to 20 ps after a cycle with a higher code. A second path therefore remains. The NAND set-reset latch loads SN and SP through gates whose channel depends on the stored state, which is the likely one, but it was not isolated.

## 3. Fix

Not yet applied. The precharge pmos add about 12 fF to CK, which moved the offset from -1.0 to -27.1 ps at the typical corner, so they need the FB clock path shortened to match. The second path needs the latch decoupled from SN and SP, for example by an inverter on each. Until then the TDC bench reads its skews in rising order between returns to the lowest skew, so that its figures stay those of a rising sweep (note on the TDC bench run time).
