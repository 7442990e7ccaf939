# ============================================================================
# dco_plot.py  DCO tuning curves from the bench's CSV
# ============================================================================

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_CSV = ROOT / "build" / "signoff" / "ustix.sim.dco" / "spec" / "dco" / "typical" / "dco_tuning.csv"
DEFAULT_PNG = ROOT / "doc" / "plots" / "dco_tuning.png"


def read_curves(path):
    curves = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            band = int(row["band"])
            entry = curves.setdefault(band, {"fine": [], "mhz": [], "measured": []})
            entry["fine"].append(int(row["fine"]))
            entry["mhz"].append(float(row["frequency_mhz"]))
            entry["measured"].append(row["measured"] == "1")
    if not curves:
        raise ValueError(f"{path} holds no rows")
    return curves


def plot(curves, output, title):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=110)
    colours = plt.cm.viridis([band / max(1, len(curves) - 1) for band in sorted(curves)])
    for colour, band in zip(colours, sorted(curves)):
        entry = curves[band]
        order = sorted(range(len(entry["fine"])), key=entry["fine"].__getitem__)
        fine = [entry["fine"][i] for i in order]
        mhz = [entry["mhz"][i] for i in order]
        axes.plot(fine, mhz, color=colour, linewidth=1)
        measured = [(f, m) for f, m, flag in zip(entry["fine"], entry["mhz"], entry["measured"]) if flag]
        axes.plot(*zip(*measured), "o", color=colour, markersize=3)
        axes.annotate(str(band), (fine[-1], mhz[-1]), fontsize=6, xytext=(3, -2),
                      textcoords="offset points")
    axes.axhspan(600, 800, color="0.9", zorder=0)
    axes.set_xlabel("FINE code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.set_xlim(0, 1100)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", nargs="?", type=Path, default=DEFAULT_CSV)
    parser.add_argument("png", nargs="?", type=Path, default=DEFAULT_PNG)
    parser.add_argument("--title", default="DCO tuning by band, schematic, typical corner")
    arguments = parser.parse_args()
    try:
        curves = read_curves(arguments.csv)
    except (OSError, KeyError, ValueError) as error:
        print(f"dco_plot: {error}", file=sys.stderr)
        return 1
    plot(curves, arguments.png, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
