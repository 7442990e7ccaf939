# CI run time

## 1. Seen

The whole CI run took 4,273 to 6,403 s on its landings up to commit 21f6d4c, against the 45 minutes aimed at, and the benches took about 455 CPU minutes. The loop bench alone took 53 to 75 CPU minutes a corner, and the spur bench with its planted fault ran outside CI. The runs of that period are kept in the results file on CI run time from commit 71177c2 to commit 21f6d4c.

## 2. Cause

Three things added up. The loop bench ran a separate probe and a run in lock of 31 edges, and its pass read a full DTC table and a TDC sweep on a 15 ps grid. The block decks spent time that no row needs: the DCO's DC sweep solved every point from scratch under the kit's HSPICE compatibility, the DTC's PWL phase corners restarted the integration at every edge, and the TDC's last read ran into the next reference edge. And the run-time table measured wall spans of run folders while the loop bench ran three ngspice runs side by side inside each corner, so the decks' spans read two to six times their CPU time.

## 3. Fix

Each bench was cut without idealising a block or dropping a figure or a corner, and its figures were recorded before and after at the three corners in the results files named below.

| Bench | Cut | Results file |
|---|---|---|
| `loop` | probe folded into the pass's top-level run with the logic, run in lock followed 16 edges after the step, TDC middle thresholds on a 4 ps ramp | loop bench: residue verdict and shorter runs |
| `model` | divider held at its own operating point, jitter runs stopped once recorded, jitter without dither at the worst channel only | model and spur benches: run time and spur channels |
| `spur` | back in the sign-off configuration with its own pass, the planted fault on the fine MSB load a sign-off fault | model and spur benches: run time and spur channels |
| `dco` | DC sweep from the point before (one idle event-driven instance) in Gray order, transients on KLU after the noise analysis | DCO testbench: DC sweep from the point before, transients on KLU |
| `dtc` | phases and DIV as smooth edges of the same slope, a 10 ps step limit, no unread cycles; cases at 800 and 880 MHz added | DTC bench with smooth source edges and a 10 ps step limit; DTC bench with the cases at 800 MHz and the DCO's top |
| `tdc` | last read cycle stopped after its read | TDC bench with the last read cycle cut short |
| `mmd`, `bias` | only the vectors read are saved; the bias ramp solved from the point before | divider testbench: saved vectors; bias testbench: supply ramp solved from the point before |

The run-time table now holds each bench's worst corner, with its mismatch samples, against the budgets of the architecture's section 6, takes a command bench's own CPU time where it prints one, and keeps each spur run apart. CI also prints the CPU time of the whole run.

## 4. Result

The whole `.ci/run` on a clean clone of commit ddbc53e with an empty HOME took 2,111 s (35.2 minutes) on 8 cores and passed with `SIGNOFF OPEN`. The sign-off's rows took 1,647 s and its three planted faults 401 s. The worst corner or run of each bench is given in the table below.

| Bench | Worst, minutes | Budget | Measure |
|---|---|---|---|
| `loop` | 30.4 (fast) | 25 | CPU |
| `tdc` with 20 samples | 7.0 (typical) | 8 | wall span |
| `model` | 6.8 (typical) | 8 | CPU |
| `dtc` | 6.7 (fast) | 5 | wall span |
| `mmd` | 4.0 (fast) | 4 | wall span |
| `spur`, one run | 3.9 (fast) | 4 | CPU |
| `dco` | 3.1 (fast) | 5 | wall span |
| `sync`, `bias`, `outbuf` | 0.4 (fast) | 3 | wall span |
| `logic` | 0.3 | 5 | wall span |

A second whole run on a clean clone of commit d7ccf3e, whose benches are those of ddbc53e, took 2,107 s and 186 CPU minutes in all (user and system time of the run's children) and gave every row's figure again to the last digit. Its worst corners differ by up to 0.7 minutes: the loop bench 30.5, the DTC bench 7.0, the divider bench 3.9 and the spur bench's longest run 4.1 (mismatch sample 4). The loop and DTC benches are over their budgets and the divider and spur benches sit at theirs, and all four stand on the pending list with these figures. On a less loaded machine the loop bench took 23.6, 18.6 and 26.7 CPU minutes (commit 7a1867f), so about a tenth of its fast corner in CI is the load of eight workers on the machine's cores.

## 5. With the flow bench

Seen: the CI run of commit a851062 on a clean clone took 3,384 s (56.4 minutes) and 294.5 CPU minutes, against 2,107 s before the flow bench came in.

Cause: sign-off starts benches in the order of the locked rows, so the flow bench starts about 24 minutes into the run. It then takes 23.7 minutes of wall time (68.5 CPU minutes on 4 threads, 55.1 of them in routing), and the planted faults (477 s) run after every row. Its 4 threads beside eight other runs also raised the loop bench at fast to 37.4 CPU minutes and the TDC bench's span at typical to 11.5 minutes.

Fix: the layout is built by `make logic-layout`, which `.ci/run` starts beside `signoff run` together with the unit tests. It records a digest of the flow's inputs (the RTL without the cosim wrapper, the flow's files, the kit and flow paths, the settings that the environment can override and the tools' versions), and the flow bench takes that layout when the digest matches, waiting on its lock while it is built, and otherwise builds its own as before. Its CPU time is then read from the flow's logs. On this machine with nothing else running, make logic-layout took 17.6 minutes of wall time and the flow bench then 26 s, with the same figures as a bench that built its own layout (setup -9.414 ns, hold 0.124 ns, 8.60 mW, 12,112 cells).

## 6. With the six-bit DCO

Seen: the CI run of commit 61eaf27 on a clean clone took 2,868 s (47.8 minutes) and 291 CPU minutes. The logic's layout, built from the start of the run beside eight benches, was finished 36.3 minutes into it, and sign-off's rows ended about 41 minutes in, so the flow bench was again the last row, followed by the three planted faults (382 s).

Cause: the redesign added load as the layout moved out of the tail. The DCO bench now covers 64 bands in five runs (three corners and both crossings), whose run spans took 52.7 minutes together and 13.6 at fast, because its DC sweep falls into gmin stepping where the DAC's low-threshold cascodes hold the sources in saturation. The logic grew to 13,892 cells, and its routing under a load of eight ngspice runs took twice its time on a quiet machine.

Fix: not made yet. The DCO bench's DC sweep and the logic's size are the levers, and `ci-time` and `dco-bench-time` stand on the pending list with these figures.

