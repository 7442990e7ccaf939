# DCO phase noise set by the bias and its mirrors

## 1. Seen

The noise estimate of the schematic at the typical corner (band 9, FINE 530, 599.9 MHz, `make noise` at commit 1531e15) gave L(1 MHz) = -76.2 dBc/Hz. The ring's own devices gave -101.1 dBc/Hz, within the DCO budget of -95 dBc/Hz, while the bias and the DCO's mirrors gave -76.2 dBc/Hz, 24.8 dB above the ring's own at their closest point from 1 to 10 MHz against the 6 dB below it that the plan asks. Through the nominal loop the DCO term of the jitter budget was 32.0 ps and the total 32.3 ps, against the specification's 14 ps.

## 2. Cause

The bias block and the DCO's master mirrors reach the ring unfiltered. Their noise moves VBP and VBN, and the ring's frequency follows at -2.2 GHz/V on VBP and +1.0 GHz/V on VBN (measured by current injected into each line during the noise run). This is the case of the design review's items on bias noise, and the figure agrees with the -77 dBc/Hz that the plan estimated for the first cut.

## 3. Fix

The DCO's own filters on the base mirror's gate and on VNR, with the bias's noise gain reduced, as the plan now places them. The estimate is run again once they are in the schematic.
