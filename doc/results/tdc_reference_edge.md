# TDC bench with slow reference edges

The TDC bench was run with its REF edge (0 to 100%, through 50 ohm) at 1 ns in place of the default 150 ps, at commit c0fdd1b, schematic, with `signoff sim signoff/ustix.toml tdc --corner CORNER --at ref_edge=EDGE`. The runs without mismatch add `--samples 0`, and the run with mismatch takes the row's 20 samples. The 150 ps figures with mismatch are those of the whole CI run of commit bbfbe2e, whose deck is the same at 150 ps.

The figures are given in the table below. The offset is the code-7 centre at the TDC pins, and the static phase error is its mean and 3 sigma over 20 samples.

| Corner | REF edge | Offset, no mismatch | Static phase error, 20 samples | CKR delay | TDC step |
|---|---|---|---|---|---|
| slow | 150 ps | -10.7 ps | -43.7 to 25.3 ps | 269.5 ps | 42.8 ps |
| slow | 1 ns | +60.3 ps | 36.8 to 103.1 ps | 347.1 ps | 41.8 ps |
| typical | 150 ps | -1.0 ps | -19.4 to 27.9 ps | 214.6 ps | 32.4 ps |
| typical | 1 ns | +43.0 ps | not run | 257.6 ps | 31.6 ps |

At slow the 1 ns edge moves the offset by 71 ps and misses the 60 ps limit without mismatch, and by 43 ps beyond it with mismatch. The received reference's delay grows by 78 ps at slow and 43 ps at typical, about as much as the offset moves.
