#!/usr/bin/env python3
# ============================================================================
# loop_full_results.py  Results table of the whole transistor settle
# ============================================================================

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ustix import post  # noqa: E402

CORNERS = ("typical", "slow", "fast")


def main(run_root, output):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    results = {corner: post.command_figures(Path(run_root) / corner) for corner in CORNERS}
    names = []
    for figures, _ in results.values():
        names += [name for name in figures if name not in names]
    lines = [
        "# Whole transistor settle",
        "",
        "This file is written by `benches/loop_full_results.py` from the run folders of `make loop-full`",
        f"(bench `loop_full`, schematic, commit {commit or 'unknown'}). Do not edit it by hand.",
        "",
        "## 1. Figures",
        "",
        "The figures of each corner are given in the table below, as the bench printed them.",
        "",
        "| Figure | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for name in names:
        lines.append(f"| `{name}` | " + " | ".join(results[c][0].get(name, "missing") for c in CORNERS) + " |")
    lines += ["", "## 2. Failures", ""]
    failed = [(corner, line) for corner in CORNERS for line in results[corner][1]]
    if failed:
        lines.append("The lines below were printed by corners that failed or left a figure out.")
        lines.append("")
        lines += [f"- {corner}: `{line}`" for corner, line in failed]
    else:
        lines.append("Every corner ran to the end and printed every figure.")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
    return len(failed)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: loop_full_results.py RUN_ROOT OUTPUT.md")
    sys.exit(1 if main(sys.argv[1], sys.argv[2]) else 0)
