# Noise estimate: ISF mean lost with kicks of one sign

## 1. Seen

The first ISF run of the ring (typical corner, band 10, FINE 300, 603 MHz) put 36 kicks of the same sign into P0, VP and VN of the first stage, three cycles apart. The fitted edge shifts moved together by 0.1 ps when the edges left out after each kick went from 1.0 to 1.25 cycles, and by 0.55 ps at 2.0 cycles, against shifts of 1 to 3 ps. That moves the ISF's mean, which sets the flicker upconversion, by 50 to 280 s/C against a peak near 1,600 s/C.

## 2. Cause

The fit takes each edge as an offset plus the period times the cycle count plus the sum of the shifts of the kicks before it. With kicks at a steady spacing, a common change of every shift is a ramp that a change of the period takes up, so only the few edges between two kicks held the period, and those are the edges that the ring's amplitude recovery still disturbs. A made-up edge train with a known ISF gave the same error when a kick fell on an edge.

## 3. Fix

The kicks alternate in sign along each node's phases, so the ISF's mean no longer piles up into a ramp, and a period error leaves an alternating error on the samples instead of a shift of the mean. The period and the start-up drift are fitted as a cubic in time, and edges within 1.5 cycles after a kick are left out. On the made-up train with a 0.3 ps unsettled part the mean now comes back within 2% and every sample within 40 s/C (unit test of the ISF extraction).

## 4. Kick size

The ring's own L(1 MHz) came out at -102.2, -101.0 and -100.4 dBc/Hz with P0 kicks of 1, 2 and 4 fC (VP and VN at 5, 10 and 10 fC), all at 80 steps a cycle. The VP and VN ISFs agreed within 3% in rms across the three, and the P0 ISF agreed within 2% between 2 and 4 fC, while at 1 fC its samples scattered by up to 0.3 ps of edge shift, which is the transient's own timing error. P0 is kicked with 4 fC, about 4% of its charge swing, and the ring's own figure is taken to carry about 1 dB from the phase sampling of the sharp P0 peak.
