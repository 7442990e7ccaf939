#!/usr/bin/env python3
# ============================================================================
# model_results.py  Results tables of the model and spur benches
# ============================================================================

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ustix import post  # noqa: E402

ORDER  = ("typical", "slow", "fast")


def runs(root):
    """Run folders of one bench, nominal corners first, then samples by name."""
    folders = [path for path in sorted(Path(root).glob("*")) if path.is_dir()]
    rank = {name: index for index, name in enumerate(ORDER)}
    return sorted(folders, key=lambda path: (rank.get(path.name, len(ORDER)), path.name))


def table(title, number, root):
    folders = runs(root)
    if not folders:
        return [f"## {number}. {title}", "", f"No run folder was found under `{root}`.", ""], 1
    results = {folder.name: post.command_figures(folder) for folder in folders}
    names = []
    for figures, _ in results.values():
        names += [name for name in figures if name not in names]
    lines = [
        f"## {number}. {title}",
        "",
        "The figures of each run are given in the table below, as the bench printed them.",
        "",
        "| Figure | " + " | ".join(results) + " |",
        "|---|" + "---|" * len(results),
    ]
    for name in names:
        lines.append(f"| `{name}` | " + " | ".join(results[run][0].get(name, "missing") for run in results) + " |")
    failed = [(run, line) for run in results for line in results[run][1]]
    lines.append("")
    if failed:
        lines += ["The lines below were printed by runs that failed or left a figure out.", ""]
        lines += [f"- {run}: `{line}`" for run, line in failed]
    else:
        lines.append("Every run went to the end and printed every figure.")
    return lines + [""], len(failed)


def main(output, *benches):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    lines = [
        "# Model and spur benches",
        "",
        "This file is written by `benches/model_results.py` from the run folders of `make model`",
        f"(schematic, commit {commit or 'unknown'}). Do not edit it by hand.",
        "",
    ]
    failures = 0
    for number, bench in enumerate(benches, start=1):
        title, root = bench.split("=", 1)
        part, failed = table(title, number, root)
        lines += part
        failures += failed
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines))
    return failures


if __name__ == "__main__":
    if len(sys.argv) < 3 or any("=" not in argument for argument in sys.argv[2:]):
        raise SystemExit("usage: model_results.py OUTPUT.md TITLE=RUN_ROOT ...")
    sys.exit(1 if main(sys.argv[1], *sys.argv[2:]) else 0)
