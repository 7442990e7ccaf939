# ============================================================================
# runtime.py  Run time of each bench in a sign-off run
# ============================================================================

import sys
from pathlib import Path

# Budget of one run, CPU minutes
BUDGET_MINUTES = {
    "loop":   30,
    "model":  15,
    "spur":    5,
    "tdc":     1,
    "dtc":     8,
    "mmd":     5,
    "dco":     7,
    "bias":    1,
    "outbuf":  1,
    "logic":   2,
    "sync":    2,
}


class RuntimeReadError(RuntimeError):
    """A sign-off folder with no run in it."""


def run_span(folder):
    """Seconds from the first file written in a run folder to the last."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise RuntimeReadError(f"{folder} holds fewer than two files")
    return max(times) - min(times)


def bench_spans(root):
    """Run spans grouped by bench, from every run folder under spec/.

    A run folder sits at spec/BENCH/CORNER[/SAMPLE] and holds the run.log of a
    deck or the command.log of a command bench, so the bench is the first
    part below spec. Folders inside a run folder, such as a command's own
    model runs, belong to that run.
    """
    root = Path(root)
    spec = root / "spec"
    if not spec.is_dir():
        raise RuntimeReadError(f"{root} has no spec folder")
    folders = {log.parent for name in ("run.log", "command.log") for log in spec.rglob(name)}
    spans = {}
    for folder in sorted(folders, key=lambda path: len(path.parts)):
        parts = folder.relative_to(spec).parts
        if len(parts) < 2 or any(parent in folders for parent in folder.parents):
            continue
        spans.setdefault(parts[0], []).append(run_span(folder))
    if not spans:
        raise RuntimeReadError(f"{spec} holds no run folder")
    return spans


def table(spans, budget=BUDGET_MINUTES):
    """Lines of a table: runs, total and longest minutes, budget of a run."""
    lines = [f"{'bench':<10} {'runs':>5} {'total min':>10} {'longest min':>12} {'budget min':>11}"]
    for bench in sorted(spans, key=lambda name: -max(spans[name])):
        values = spans[bench]
        limit = budget.get(bench)
        longest = max(values) / 60
        mark = "" if limit is None or longest <= limit else "  over budget"
        limit_text = "-" if limit is None else f"{limit}"
        lines.append(f"{bench:<10} {len(values):>5} {sum(values) / 60:>10.1f} {longest:>12.1f} {limit_text:>11}{mark}")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: runtime.py SIGNOFF_OUTPUT_FOLDER", file=sys.stderr)
        return 2
    try:
        spans = bench_spans(argv[1])
    except (RuntimeReadError, OSError) as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(spans)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
