# ============================================================================
# dco_plot.py  DCO band set at the corners and crossings
# ============================================================================

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "doc" / "results"
DEFAULT_PNG = ROOT / "doc" / "plots" / "dco_tuning.png"

# Band tables in plotting order, with their legend labels
RUNS = [
    ("dco_bands_slow_1v71_m40c.csv", "slow, 1.71 V, -40 C"),
    ("dco_bands_slow.csv",           "slow, 1.71 V, 125 C"),
    ("dco_bands_typical.csv",        "typical, 1.80 V, 27 C"),
    ("dco_bands_fast_1v71_125c.csv", "fast, 1.71 V, 125 C"),
    ("dco_bands_fast.csv",           "fast, 1.89 V, -40 C"),
]
COLUMNS = ("band", "fine0_mhz", "fine512_mhz", "fine1023_mhz")


def read_bands(path):
    """Rows of (band, FINE 0, FINE 512, FINE 1023) in MHz, band 0 first."""
    rows = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            rows.append((int(row["band"]), float(row["fine0_mhz"]),
                         float(row["fine512_mhz"]), float(row["fine1023_mhz"])))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    if [row[0] for row in rows] != list(range(len(rows))):
        raise ValueError(f"{path} does not list its bands in order from 0")
    if any(not low < high for _, low, _, high in rows):
        raise ValueError(f"{path} holds a band that does not rise with FINE")
    return rows


def plot(tables, output, title):
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=110)
    colours = plt.cm.viridis([index / max(1, len(tables) - 1) for index in range(len(tables))])
    for colour, (label, rows) in zip(colours, tables):
        bands = [row[0] for row in rows]
        axes.vlines(bands, [row[1] for row in rows], [row[3] for row in rows],
                    color=colour, linewidth=1.6, label=label)
        axes.plot(bands, [row[2] for row in rows], "_", color="k", markersize=3)
    axes.axhspan(600, 800, color="0.9", zorder=0)
    axes.set_xlabel("BAND code (bar: FINE 0 to 1023, tick: FINE 512)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.set_xlim(-1, 64)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("paths", nargs="*", type=Path,
                        help="band tables, then the PNG; the committed tables by default")
    parser.add_argument("--title", default="DCO band set, schematic, DCO bench")
    arguments = parser.parse_args()
    paths = list(arguments.paths)
    output = DEFAULT_PNG
    if paths and paths[-1].suffix == ".png":
        output = paths.pop()
    runs = [(path, path.stem) for path in paths] or [(RESULTS / name, label) for name, label in RUNS]
    try:
        tables = [(label, read_bands(path)) for path, label in runs]
    except (OSError, KeyError, ValueError) as error:
        print(f"dco_plot: {error}", file=sys.stderr)
        return 1
    plot(tables, output, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
