# Output buffer skew with an output latch alone

## 1. What was seen

The first buffer had a phase receiver, a 2/4.4 stage and a 5/11 stage on each side, and one cross-coupled pair of 1/2.2 inverters on OUTP and OUTN. In the outbuf bench (schematic with estimated wire loads, 800 MHz) its figures were as given in the table below.

| Corner  | Duty (%) | Skew (ps) | Rise (ps) | Fall (ps) | Power (mW) |
|---------|---------:|----------:|----------:|----------:|-----------:|
| typical | 47.3     | 33.7      | 82.1      | 71.1      | 0.87       |
| slow    | 48.4     | 20.4      | 97.9      | 93.5      | 0.79       |
| fast    | 47.4     | 32.5      | 69.3      | 56.5      | 0.95       |

The duty cycle was inside 50 ± 3% by only 0.3% at the typical and fast corners.

## 2. Cause

The kit buffers that drive INP and INN rise about 27 ps faster than they fall at the typical corner, so each input arrives with a duty cycle near 52% and the two inputs are skewed by the same 27 ps. The rising edges of INP and INN stay exactly half a period apart, and a buffer that averages the two sides removes the error. A pair of one fifth of the driver's strength on a 100 fF node moves an edge by only a few picoseconds, so each side passed its input's duty error almost unchanged. A stronger output pair (2.5/5.5) cost 0.13 mW and still left 28 ps of skew.

## 3. Fix

A second cross-coupled pair (outbuf_midlatch, 2/4.4, equal to the first taper stage) was placed on the taper midpoints, where the node capacitance is small and an equal-strength pair sets each edge midway between the two inputs. The final pfet was widened from 11 to 12 so that the remaining skew is centred over the corners. The output pair was kept at 1/2.2. With these changes the duty cycle stays within 49.5 to 50.5% at all three corners, the skew within 7 ps, and the power rises by about 0.2 mW.
