# FINE under mismatch at slow and cold

## 1. Seen

In one mismatch sample of the DCO bench at slow, 1.71 V, -40 C, 162 codes of the DAC's DC sweep failed to lower VBP, the largest FINE step in a band that reaches 600 to 800 MHz was 4218 kHz, and band 32 at FINE 512 ran 4.0% under the same crossing without mismatch (schematic, commit 8fd92a9, results of the DCO bench over 64 bands). Without mismatch the sweep was monotonic with a largest step of 129.1 kHz.

## 2. Cause

Not traced. The DAC's source units are 0.5/1 devices at 167 nA each, and the binary cells of the six LSBs hold 1 to 32 of them, so their Vt mismatch at the slow and cold end, where the units run in weak inversion, can exceed an LSB at the carries. The sweep at that crossing also falls into gmin stepping several hundred times, so a part of the reversals may come from points that ended at a different solution. The fixed-code shift points at the master, its copy and the VBN diode, all at L = 0.2, since the bias core and its output mirror alone vary by 1.1% (note on the bias current mismatch).

## 3. Fix

None yet. The next steps are a mismatch sample with the sweep's points checked against single operating points at the worst carries, and then larger source units for the binary cells and longer master devices, each followed by the DCO bench at every corner.
