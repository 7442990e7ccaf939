#!/usr/bin/env python3
# ============================================================================
# loop_plot.py  Lock transients of the loop bench's two runs
# ============================================================================

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def transient(folder, name):
    table = np.loadtxt(Path(folder) / name, delimiter=",", skiprows=1, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 2:
        raise SystemExit(f"{folder}: {name} holds no transient")
    return table[:, 0] * 1e6, table[:, 1] * 1e12


def main(run_folder, output):
    presets = json.loads((Path(run_folder) / "presets.json").read_text())
    step_ps = json.loads((Path(run_folder) / "params.json").read_text())["tdc"]["thresholds_ps"]
    step_ps = float(np.polyfit(np.arange(len(step_ps)), step_ps, 1)[0])

    figure, (settle, step) = plt.subplots(2, 1, figsize=(6.0, 5.4), dpi=110)
    time_us, error_ps = transient(run_folder, "model_settle.csv")
    settle.plot(time_us, error_ps, linewidth=0.8)
    word = presets["fcw"] / 2**20
    settle.set_title(f"Model settle from 200 ps, typical, FCW {word:.5f}, band {presets['band']}")
    time_us, error_ps = transient(run_folder, "lock_transient.csv")
    step.plot(time_us, error_ps, marker=".", markersize=3, linewidth=0.8, label="transistors")
    fitted = np.loadtxt(Path(run_folder) / "lock_residue.csv", delimiter=",", skiprows=1, ndmin=2)
    if fitted.shape[0] < 2 or fitted.shape[1] < 3:
        raise SystemExit(f"{run_folder}: lock_residue.csv holds no fitted response")
    step.plot(fitted[:, 0] * 1e6, fitted[:, 2] * 1e12, linewidth=0.8, linestyle="--", label="fitted linear response")
    step.legend(loc="lower right", fontsize=7)
    step.set_title("Transistor loop from lock, reference stepped by 6 TDC steps")
    step.set_xlabel("time after the first steady feedback edge (us)")
    for axis in (settle, step):
        axis.axhline(0.0, color="grey", linewidth=0.5)
        for bound in (-3 * step_ps, 3 * step_ps):
            axis.axhline(bound, color="grey", linewidth=0.5, linestyle="--")
        axis.set_ylabel("FB - REF at the TDC pins (ps)")
        axis.grid(True, linewidth=0.3)
    settle.text(0.99, 0.04, f"dashed: 3 TDC steps ({3 * step_ps:.0f} ps)", transform=settle.transAxes,
                ha="right", fontsize=7)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: loop_plot.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
