# Start-up pull-up in a faulty model bin

## 1. Seen

An operating-point check of the bias block at the slow corner (ss, 125 °C) aborted in the BSIM4 parameter check with "Pclm is not positive" for the start-up pull-up M9 (pfet_01v8, W=0.42 L=20). The same device simulated without a message in the sign-off runs, which hides the fault.

## 2. Cause

The kit's pfet_01v8 bins for L of about 20 um carry a negative Pclm at the ss corner. W=1 L=8 and W=1 L=20 fail the same check. W=0.42 at L=4, 8 and 10 pass.

## 3. Fix

M9 is drawn at W=0.42 L=10. It still draws only 0.8 to 1.6 uA once the core runs, and it passes the parameter check at the slow and fast corners.
