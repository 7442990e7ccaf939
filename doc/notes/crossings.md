# Crossings of the specified ranges

The sign-off corners pair the slow process with 125 °C and the fast process with -40 °C. The crossings (slow process, 1.71 V, -40 °C and fast process, 1.71 V, 125 °C) are run once by hand with `signoff sim` and the `--at` option, and their figures are kept here.

## 1. SYNC one-shot

The SYNC bench (schematic, `signoff sim signoff/ustix.toml sync`) was run at the two crossings with the divider and the one-shot as in the three corners. The table below gives its figures beside those of the corners, all from the same deck.

| Process | VDD (V) | Temperature (°C) | Worst pause (reference periods) | Seen pause (reference periods) | Reference to DIV (ns) | Restarts |
|---|---|---|---|---|---|---|
| tt | 1.80 | 27 | 0.921 | 0.500 | 2.77 to 3.47 | 1 |
| ss | 1.71 | 125 | 0.954 | 0.500 | 2.80 to 3.50 | 1 |
| ff | 1.89 | -40 | 0.900 | 0.333 | 2.75 to 3.45 | 1 |
| ss | 1.71 | -40 | 0.953 | 0.667 | 2.79 to 3.49 | 1 |
| ff | 1.71 | 125 | 0.916 | 0.834 | 2.78 to 3.48 | 1 |

The worst pause stays below one reference period at both crossings, and the slow process sets it at either temperature. No cycle other than the restart departed from the modulus in any run.
