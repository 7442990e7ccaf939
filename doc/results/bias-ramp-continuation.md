# Bias testbench: supply ramp solved from the point before

## 1. Change

The bias testbench ramps the supply in 10 mV DC steps and reads the supply at which each output reaches half its final current. Under the kit's HSPICE compatibility ngspice solved every step as a new operating point, so the ramp was not quasi-static as the deck intends, and it fell into gmin stepping 31 to 65 times a corner. The deck now holds the same idle event-driven instance as the DCO testbench (its results file, section 1), which makes each step start from the one before, and sets `xtrtol` to 7 so that its transients keep the default `trtol`. The circuit, the loads and the sweeps are unchanged.

## 2. Runs and figures

All runs are schematic, made one after another with `signoff sim signoff/ustix.toml bias --corner C`, with the deck of commit fbe5dd2 (unchanged since a42fe8e) from a copy of that commit before, and commit da0fe9b after. The figures that moved are given in the table below. The transient figures (`ibias_ua`, `idac_ua`, `startup_ns`, `ramp_to_90pct_ns`, `supply_uw`, `quick_startup_ns`) were the same to the six digits printed.

| Corner | `start_vdd_v` before | after | `ramp_ibias_ua` before | after | `load_span_pct` before | after |
|---|---|---|---|---|---|---|
| Typical | 1.27281 | 1.27285 | 40.0858 | 40.086 | 0.00532926 | 0.00532782 |
| Slow | 1.19103 | 1.19106 | 45.7012 | 45.7018 | 0.00901668 | 0.00900925 |
| Fast | 1.33956 | 1.33368 | 38.8158 | 38.8159 | 0.00438311 | 0.00438241 |

`ramp_idac_ua` followed `ramp_ibias_ua`. The start voltage at the fast corner moved by 5.9 mV, within the ramp's 10 mV step, and the others by less than 0.1 mV. No row reads these figures.

## 3. Run time

The CPU time of each `signoff sim` run (ngspice and the post script, user time) is given in the table below, with the SYNC and output buffer benches, whose decks are unchanged and were run once at commit eba05ad.

| Corner | Bias before (s) | Bias after (s) | SYNC (s) | Output buffer (s) | Three benches before (s) | after (s) |
|---|---|---|---|---|---|---|
| Typical | 7.3 | 2.3 | 19.4 | 5.6 | 32.3 | 27.3 |
| Slow | 4.3 | 3.0 | 16.8 | 5.7 | 26.8 | 25.5 |
| Fast | 6.7 | 2.1 | 28.6 | 5.5 | 40.8 | 36.2 |

The SYNC testbench is most of the three. Its two runs, each about 2,100 time points of the divider and the one-shot at 600 MHz, were left as they are.
