# TDC bench with the last read cycle cut short

## 1. Change

The TDC bench searches the REF to FB skew one reference cycle at a time and stops 7.5 ns into each cycle to read the code and set the next FB edge. The last read cycle used to run on 1 ns past the next REF edge, because the post script paired each FB edge with a REF edge on either side of it. It now stops 8.6 ns after its REF edge, just after the post script reads Q 8 ns after FB, and the post script pairs each FB edge with the nearest REF edge on either side. A run is shorter by the quiet end of one cycle and by the next REF edge, which takes about a fifth of the time points of a read cycle. The search, the reads and the thresholds are unchanged.

## 2. Figures

The runs before (commit c3becd5, whose TDC deck is that of commit c67012a) and after (commit b4fafbc) were `signoff sim signoff/ustix.toml tdc --corner typical,slow,fast --samples 20 -j 2`, schematic with estimated wire loads. The figures of the runs without mismatch are given in the table below.

| Figure | Typical before | Typical after | Slow before | Slow after | Fast before | Fast after |
|---|---:|---:|---:|---:|---:|---:|
| `levels` | 15 | 15 | 15 | 15 | 15 | 15 |
| `offset_ps` | -1.0467 | -1.0467 | -10.731 | -10.731 | 5.9836 | 5.9836 |
| `step_ps` | 32.425 | 32.425 | 42.804 | 42.804 | 25.519 | 25.519 |
| `step_min_ps` | 28.27 | 28.27 | 27.631 | 27.631 | 9.3828 | 9.3828 |
| `step_max_ps` | 41.177 | 41.177 | 62.756 | 62.756 | 39.834 | 39.834 |
| `retime_ns` | 2.5211 | 2.5211 | 3.0333 | 3.0333 | 2.1798 | 2.1798 |
| `q_settle_ns` | 2.894 | 2.894 | 4.5841 | 4.5841 | 2.6121 | 2.6121 |
| `ckr_delay_ps` | 214.73 | 214.58 | 269.51 | 269.53 | 174.76 | 174.91 |
| `power_uw` | 391.61 | 391.61 | 365.57 | 365.57 | 428.87 | 428.87 |

The delay from REF to CKR is the median over the REF edges in the trace, and the run after has one REF edge fewer, so it moved by up to 0.15 ps. Every other figure is unchanged. The offsets of the 20 mismatch samples at each corner are the same before and after to the last printed digit, and so is the row's figure, given in the table below.

| Corner | Mean offset (ps) | Sigma (ps) | Mean less 3 sigma (ps) | Mean plus 3 sigma (ps) |
|---|---:|---:|---:|---:|
| Typical | 4.270 | 7.881 | -19.37 | 27.91 |
| Slow | -9.233 | 11.502 | -43.74 | 25.27 |
| Fast | 5.687 | 2.715 | -2.46 | 13.83 |

With the planted fault `tdc_taps_swapped` applied to a copy of the netlist, the deck of commit b4fafbc read 14 levels and 2 bubbles at each corner (scratch runs with the header that `signoff sim` wrote), so the row `tdc_levels` still catches it.

## 3. Run time

The run time of each corner is given in the table below, as the time from the first to the last file of each run folder, which is how CI counts it. Both sets of runs had two runs side by side and five to seven other simulations on the eight cores.

| Corner | Run without mismatch before (s) | After (s) | 20 samples before (s) | After (s) | Corner before (s) | After (s) |
|---|---:|---:|---:|---:|---:|---:|
| Typical | 26.1 | 31.0 | 212.0 | 185.0 | 238.2 | 216.0 |
| Slow | 25.7 | 28.5 | 228.1 | 200.2 | 253.8 | 228.7 |
| Fast | 37.2 | 36.3 | 170.5 | 164.4 | 207.6 | 200.7 |

The user time of the whole command fell from 673.0 to 619.6 s, 8% less. A mismatch sample spends about 1.7 s on reading and expanding the netlist and about 0.1 s on its operating point, and then 0.7 s a reference cycle. It runs 6 to 13 cycles, a settling cycle and its reads, of which 1 to 4 are returns to the lowest skew (9.3, 10.7 and 6.7 on average at typical, slow and fast before the change). The sign-off run's 20 samples a corner thus hold about 35 s of set-up, which no change to the deck can remove.

## 4. Tries not kept

Two other searches for the mismatch samples were run on scratch copies with the headers that `signoff sim` wrote. Both gave the same offsets as before on every sample tried. The transient iterations, which do not depend on the machine's load, are given in the table below.

| Search | Samples | Iterations, search as committed | Iterations, search tried |
|---|---|---:|---:|
| No settling cycle, first read at -140 ps on the grid, line at 25 ps a code until it has a slope | typical 1 to 3, slow 1, 8 and 20, fast 1 to 4 | 76,512 | 76,492 |
| No settling cycle, first read at -80 ps kept only below mid code, line at 28 ps a code through the mean of the codes read, reads at the threshold's place | typical 1 and 2, slow 8 and 20, fast 1 to 3 | 54,563 | 62,536 |

An offline model of the search on the thresholds 7 and 8 of the 60 samples run before put the second search at a fifth fewer cycles, but it drew the other thresholds one typical step apart. The samples' bins 5 and 6 are wider than that, and on the same plateau of one code the line crept up one grid step at a time. At the slow corner the first read lay above threshold 7 in most samples, because the FB buffer is 45 ps slower there, and cost a return.
