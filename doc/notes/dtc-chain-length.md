# DTC offset from a long fine chain

## 1. What was seen

With eight loaded nodes of 32 units and 1.8/3.6 stage inverters the fine chain needed nineteen stages and an output driver to keep every loaded node rising with FB. In the DTC bench (schematic with estimated wire loads, typical corner, 700 MHz) the delay from the selected phase edge to FB was 1.12 ns, and FB fell 1.7 ns after DIV.

## 2. Cause

Each unloaded stage still carries the drain junctions of the switches on its neighbour and the next stage's gate, about 45 ps a stage at the typical corner. A late FB also holds the code latches closed longer, which leaves less of a short DIV low time for them to open at the slow corner.

## 3. Fix

A chain of four loaded nodes of 64 units cut the delay to 714 ps but raised the nonlinearity to 3.7 LSB (see the note on the fine-stage weights), so eight nodes of 32 units were kept. The stages were widened to 2.8/5.6 and the chain shortened to seventeen stages (one after the last loaded node) and the FB driver. The delay from the phase edge to FB is now 923 ps at the typical corner, and FB falls about 1.0 ns after DIV.
