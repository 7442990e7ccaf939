# DCO phase noise set by the bias and its mirrors

## 1. Seen

The noise estimate of the schematic at the typical corner (band 9, FINE 530, 599.9 MHz, `make noise` at commit 564b0da) gave L(1 MHz) = -76.2 dBc/Hz. The ring's own devices gave -101.1 dBc/Hz, within the DCO budget of -95 dBc/Hz, while the bias and the DCO's mirrors gave -76.2 dBc/Hz, 24.8 dB above the ring's own at their closest point from 1 to 10 MHz against the 6 dB below it that the plan asks. Through the nominal loop the DCO term of the jitter budget was 32.0 ps and the total 32.3 ps, against the specification's 14 ps. The first run of the estimate, before the DCO's filters were tried (commit 1531e15), gave the same figures.

## 2. Cause

The bias block and the DCO's master mirrors reach the ring unfiltered. Their noise moves VBP and VBN, and the ring's frequency follows at -2.2 GHz/V on VBP and +1.0 GHz/V on VBN (measured by current injected into each line during the noise run). This is the case of the design review's items on bias noise, and the figure agrees with the -77 dBc/Hz that the plan estimated for the first cut.

## 3. Fix

Tried: the DCO's own filters on the base mirror's gate and on VNR, the VBN diode at four times its area and the base mirror at twice its length, with the bias core's current falling with temperature. The same estimate after that change (band 4, FINE 178, 602.8 MHz, `make noise` at the merge commit 9c04c91) gave L(1 MHz) = -93.4 dBc/Hz, inside the DCO budget. The ring's own devices gave -102.0 dBc/Hz and the bias and mirrors -94.0 dBc/Hz, still 8.3 dB above the ring's own at their closest point from 1 to 10 MHz. The jitter budget fell to 5.3 ps for the DCO and 6.5 ps in total. That DCO missed the low end of the band set at the fast corner (the noise deck found band 0 at FINE 0 running at 724 MHz there), and the filters and the new bias were withdrawn again, which restored the figures in section 1.

## 4. Still open

The bias and mirrors' share misses the plan's rule by 30.8 dB as the DCO stands, and by 14.3 dB with the filters that were tried. With the filters, what is left comes from the mirrors that FINE passes through and that must stay fast (the master diode, its copy and the VBN diode), so the next cut needs those devices and the starve devices at a longer length, which changes the ring's speed.
