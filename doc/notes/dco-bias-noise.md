# DCO bias noise into the starve current

## 1. Seen

With RC filters on the base mirror's gate and on the DAC reference, `.noise` of the bias and DCO mirrors into the starve current still gave 2.5e-14 /Hz relative at 1 MHz (typical, scratch deck of the schematic), against 3.2e-13 /Hz for the first cut. The contributions at 1 MHz were led by the VBN diode XMNM (70%, almost all flicker), then the base mirror XMBASE (21%), the master diode XMPM (4%) and the DAC reference's first mirror XMDIV1 (1.5%). The filter resistors and the bias core together gave under 0.5%.

## 2. Cause

The filters remove the bias block's noise, so what remains comes from the mirrors that FINE passes through and that must stay fast: the master diode, its copy and the VBN diode, all at L = 0.2 um, and the base mirror below the filter. At 200 uA the small-area VBN diode's flicker noise sets the figure at 1 MHz.

## 3. Fix

XMNB and XMBASE went from 2/1 to 4/2 fingers, keeping their W/L, which cut XMBASE's flicker noise by about four. XMNM was tried at 20 x 1.34/0.4, which took the figure from 2.5e-14 to 1.05e-14 /Hz at 1 MHz in the scratch deck, but the longer diode sat at a lower VBN than the L = 0.2 starve devices need, and the ring at the typical corner slowed by about 13%, so XMNM went back to 20 x 0.67/0.2.

With the filters, the longer base mirror and the third bias core (note on the bias current slope over temperature), the DCO testbench printed 1.44e-14 /Hz at 1 MHz and 3.5e-15 /Hz at 10 MHz at the typical corner, and 1.55e-14 and 4.95e-15 /Hz at the slow corner (schematic, commit 6eac69c). With d ln f / d ln I near 0.6 that is still about -91 dBc/Hz at 1 MHz at 600 MHz, well above a share 6 dB under the ring's own. The filters were withdrawn with that bias core, because the pair missed the fast corner's low end. A further cut needs the VBN diode, its copy and the NMOS starve devices at a longer L together, which changes the ring's speed and was not tried.

## 4. Filters with the constant-gm core

The filters went back into the DCO without the third bias core, on the first cut's constant-gm core, its 200 uA base current and its 64 uA DAC. The base filter is 4 Mohm of xhigh_po into a 30 x 30 um MIM capacitor and the gates of the 4/2 base mirror, and the reference filter is 2 Mohm into the DAC source gates. Both are shorted while the analog reset is asserted and for about 0.8 us after (note on the DCO start-up after reset). The bias noise that the DCO testbench prints at FINE 512 is given in the table below.

| Run | 1 MHz | 10 MHz |
|---|---|---|
| First cut, typical (scratch deck with the testbench's own `.noise` lines) | 3.27e-13 /Hz | 2.72e-14 /Hz |
| Filters, typical (`signoff sim signoff/ustix.toml dco --corner typical`) | 2.16e-14 /Hz | 5.19e-15 /Hz |

The filters take 11.8 dB off the figure at 1 MHz and 7.2 dB at 10 MHz, both from the schematic. What remains is the mirrors that FINE passes through, as in section 1, so the share against the ring's own must be taken again with the noise bench before the jitter row is run.

## 5. Larger base mirror and VBN diode

The base mirror (XMNB, XMBASE) went from 4/2 to 8/4 fingers and the VBN diode XMNM from 20 x 0.67/0.2 to 20 x 1.6/0.8, ten times the area, narrowed so that VBN stays at 0.91 V at the typical corner. The starve devices keep L = 0.2. The noise bench's figures at the typical corner (`signoff sim benches/model.toml noise --corner typical`, schematic) are given in the table below.

| Design | L(1 MHz) at 600 MHz | Ring's own | Bias and mirrors | Bias under the ring, least from 1 to 10 MHz | Jitter budget |
|---|---|---|---|---|---|
| Six-bit bank, 4/2 base mirror, 0.67/0.2 VBN diode (commit dba6a51) | -94.4 dBc/Hz | -102.0 dBc/Hz | -95.2 dBc/Hz | -6.8 dB | 5.84 ps |
| 8/4 base mirror, 1.6/0.8 VBN diode (commit 5edcd5f) | -98.6 dBc/Hz | -102.1 dBc/Hz | -101.1 dBc/Hz | -2.1 dB | 4.77 ps |

The bias share is still 2.1 dB above the ring's own, 8.1 dB short of the 6 dB margin. The next step is the PMOS master and its copy, which set VBP and VBN and stay at L = 0.2 for VBP's speed. The longer VBN diode shifts VBN against the L = 0.2 starve devices by -36 mV at slow, 1.71 V, -40 C and +35 mV at fast, 1.71 V, 125 C (operating points, scratch decks), which moves the NMOS half of the starve current over temperature.
