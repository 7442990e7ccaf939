#!/usr/bin/env python3
# ============================================================================
# loop_plot.py  Lock transient plot from a loop run folder
# ============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


BOUND_PS = 90.0                   # 3 steps of the 30 ps TDC step used by the bench
SCALE_PS = 400.0


def main(run_folder, output):
    table = np.loadtxt(Path(run_folder) / "lock_transient.csv", delimiter=",", skiprows=1, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 2:
        raise SystemExit(f"{run_folder}: lock_transient.csv holds no transient")
    time_us = (table[:, 0] - table[0, 0]) * 1e6
    error_ps = table[:, 1] * 1e12

    figure, axis = plt.subplots(figsize=(6.0, 3.2), dpi=110)
    axis.plot(time_us, error_ps, marker=".", markersize=3, linewidth=0.8)
    axis.axhline(0.0, color="grey", linewidth=0.5)

    # The edges of the reset cycles, at modulus 10, lie far off this scale
    for bound in (-BOUND_PS, BOUND_PS):
        axis.axhline(bound, color="grey", linewidth=0.5, linestyle="--")
    axis.set_ylim(-SCALE_PS, SCALE_PS)
    axis.text(0.99, 0.04, "dashed: lock bound, 3 TDC steps; reset cycles off scale",
              transform=axis.transAxes, ha="right", fontsize=7)
    axis.set_xlabel("time after the first feedback edge (us)")
    axis.set_ylabel("FB - REF at the TDC pins (ps)")
    axis.set_title("Lock transient, transistor loop, typical corner, FCW 7.3")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: loop_plot.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
