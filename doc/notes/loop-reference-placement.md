# Loop bench reference placement

## 1. Seen

A typical-corner loop run meant to start 200 ps late started about 125 ps late at its first free feedback edge.

## 2. Cause

The reference delay subtracted half the source's edge from the delay between the source and the TDC pin, although the probe run had already measured the crossing at the pin itself.

## 3. Fix

The placement now uses the probe's pin crossing less the probe's source delay, and moved into the tested module with known-answer tests for both signs of the start error and for a probe run with a delayed source.
