# DCO start-up after reset

## 1. Seen

The DCO filters' shorts were first driven by RESETB alone. In a start-up deck at the typical corner (supply ramp of 100 ns, RESETB released 50 ns after the top, band 8, FINE 512, scratch copy of the start-up testbench) the ring ran at 625 MHz from the release to the end of the run 400 ns later, 9.4% above the 571.1 MHz of the same codes started from the operating point. The base filter's node NB sat at 0.786 V at the release and moved by under 1 mV in the next 400 ns.

## 2. Cause

The bias block had not settled when RESETB rose. Its output overshoots during start-up and settles over a few hundred nanoseconds, and the DAC reference VNR slews at about 1 V/us, because 5 uA charges the 4 pF of DAC source gates. Once the shorts opened, the filters held whatever the bias lines carried at that moment for their own time constants of about 10 us.

## 3. Fix

The shorts are driven through an RC delay (2 Mohm of xhigh_po and a 17 x 17 um MIM capacitor) into the reset inverter, so they stay closed for about 0.8 us after RESETB rises. With a delay of about half that, the same deck gave 1.3% above the settled frequency 400 ns after the release and still falling, as NB followed the bias block's overshoot down. The start-up testbench (`make dco-start`) releases RESETB 50 ns after the supply's top, follows the ring for 1.1 us and prints the time after the release until every P0 period lies within 1% of the settled one.

The results of the start-up testbench are given in the table below (`signoff sim benches/dco_start.toml dco_start --corner CORNER`, schematic).

| Corner | Start after release | Settled frequency | Error at the end |
|---|---|---|---|
| typical | 374 ns | 571.6 MHz | +0.10% |
| slow, 1.71 V, 125 C | 421 ns | 540.2 MHz | +0.33% |
| fast, 1.89 V, -40 C | 396 ns | 610.7 MHz | +0.09% |
| slow, 1.71 V, -40 C | 523 ns | 305.8 MHz | +0.35% |
| fast, 1.71 V, 125 C | 168 ns | 927.4 MHz | +0.18% |

The crossings were run with `--at temp=-40` and `--at temp=125 --at vdd=1.71`. The settled run first lasted 25 ns, which at slow and cold held too few edges after settling, so it now lasts 40 ns. Only the slow and cold row comes from the 40 ns version, and the other rows from the 25 ns one.
