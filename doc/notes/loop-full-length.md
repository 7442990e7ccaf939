# Whole settle too short for the lock detector

## 1. Seen

`make loop-full` at the typical corner (commit 9ac2697, schematic) settled from a 182.6 ps start error within 0.05 us and held a final mean error of 4.1 ps, with 23.3 ps rms and 56.7 ps peak over its last 100 edges, no divider error in 119 cycles and the output 29 ppm off the word. It still printed `locked` 0, because LOCK never rose. The slow and fast corners of the same run were stopped by hand after about 95 minutes, to give their cores to a CI run, and print `exit -15`.

## 2. Cause

The run followed 120 steady edges, and the logic's lock detector asserts LOCK only after 128 edges without saturation and with a running mean within one TDC step, so LOCK could not rise within the run. The first loop's logic, on which the bench was written, had a shorter detector.

## 3. Fix

The whole settle now follows 180 steady edges, which leaves about 50 edges to see LOCK held. It has not been rerun since.
