# Divider testbench: saved vectors

## 1. Change

The divider testbench now saves only the ten vectors that its post script and its stop condition read (`v(p0)`, `v(div)`, the four modulus lines, `v(sync)`, `v(vmmd)`, `i(vmmd)` and `v(done)`), where it kept every node of the DCO and the divider at each time point before. The circuit, the modulus table, the step limits and the solver are unchanged. No other setting was found that shortens the bench without changing a figure (section 4).

## 2. Runs

The runs are given in the table below. All are schematic, run with `signoff sim signoff/ustix.toml mmd --corner C --at ...`, with both `vdd` and `temp` given so that one run is made. The "before" runs used the deck of commit fbe5dd2, which is unchanged since cde9ca9, from a copy of that commit, and the "after" runs used commit eba05ad. Each pair ran side by side on a machine that carried other runs (load average 5 to 8 on 8 cores).

| Corner | Options |
|---|---|
| Typical (tt, 1.80 V, 27 °C) | `--corner typical --at temp=27 --at vdd=1.8` |
| Slow (ss, 1.71 V, 125 °C) | `--corner slow --at temp=125 --at vdd=1.71` |
| Fast (ff, 1.89 V, -40 °C) | `--corner fast --at temp=-40 --at vdd=1.89` |
| Slow, 1.71 V, -40 °C | `--corner slow --at temp=-40 --at vdd=1.71` |
| Fast, 1.71 V, 125 °C | `--corner fast --at vdd=1.71 --at temp=125` |

## 3. Figures

Every one of the 16 figures that the post script prints was the same before and after at every corner, to the six digits printed. The main figures, which both runs gave, are given in the table below.

| Corner | Wrong cycles | Cycles checked | Transitions | Clock-to-output (ps) | Over T | Lowest setting (MHz) | Highest setting (MHz) |
|---|---|---|---|---|---|---|---|
| Typical | 0 | 50 | 36 | 289.577 | 0.217812 | 411.128 | 935.741 |
| Slow | 0 | 50 | 36 | 358.709 | 0.259067 | 383.157 | 899.225 |
| Fast | 0 | 50 | 36 | 222.564 | 0.182826 | 455.61 | 959.346 |
| Slow, 1.71 V, -40 °C | 0 | 49 | 36 | 431.31 | 0.17632 | 207.51 | 555.574 |
| Fast, 1.71 V, 125 °C | 0 | 50 | 36 | 244.97 | 0.277406 | 744.522 | 1323.94 |

## 4. Run time

The CPU time of each `signoff sim` run (ngspice and the post script, user time) is given in the table below.

| Corner | Before (s) | After (s) |
|---|---|---|
| Typical | 175.8 | 158.8 |
| Slow | 172.9 | 138.8 |
| Fast | 266.9 | 288.8 |
| Slow, 1.71 V, -40 °C | 249.3 | 237.6 |
| Fast, 1.71 V, 125 °C | 169.5 | 176.4 |

The differences lie within the spread of two runs made side by side on this machine, which reached 10 to 20% in scratch runs of identical decks, so the saved vectors gave no gain that these runs can show. At the typical corner the lowest setting takes about a quarter of a run, the probe for the step limit about 5% and the highest setting, with its sweep of every transition between moduli, about 70%.

A time point of this bench costs about 5.6 Newton iterations, and the device evaluation of an iteration about 1.9 ms at the typical corner (the lowest setting's run in a scratch copy with `rusage all`), of which the DCO with its loads takes about 0.6 to 0.8 ms. Looser `abstol`, `vntol` or `chgtol` left the iteration count within 4%.

The bench simulates about 90 DCO cycles at the lowest setting and about 330 at the highest, with steps of T/35 at the highest that a looser step was found to move the clock-to-output figure (note on the divider bench run time). It therefore cannot reach 4 CPU minutes a corner by solver settings alone, and what it measures would have to change.
