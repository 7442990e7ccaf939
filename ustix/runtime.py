# ============================================================================
# runtime.py  Run time of each bench in a sign-off run
# ============================================================================

import re
import sys
from pathlib import Path

# Budget of one corner, CPU minutes, with its mismatch samples
BUDGET_MINUTES = {
    "loop":   25,
    "model":   8,
    "spur":    4,
    "tdc":     8,
    "dco":     5,
    "dtc":     5,
    "mmd":     4,
    "small":   3,
    "logic":   5,
    "flow":   30,
}

# Benches that share one budget a corner
GROUPS = {"sync": "small", "bias": "small", "outbuf": "small"}

# Benches whose budget holds for each run, a mismatch sample being a run
PER_RUN = {"spur"}

SAMPLE   = re.compile(r"_sample_\d+$")
CPU_LINE = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)
CPU_MINUTES_LINE = re.compile(r"^cpu_minutes = ([0-9.eE+-]+)\s*$", re.MULTILINE)


class RuntimeReadError(RuntimeError):
    """A sign-off folder with no run in it, or a run that cannot be read."""


def run_span(folder):
    """Seconds from the first file written in a run folder to the last."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise RuntimeReadError(f"{folder} holds fewer than two files")
    return max(times) - min(times)


def run_seconds(folder):
    """CPU seconds that a command bench printed for itself, else the run's wall span.

    A command bench runs its ngspice runs side by side and prints the CPU
    of its children as cpu_s, or as cpu_minutes where its tools run on
    several threads (the flow); a deck runs one ngspice on one thread, whose
    wall span is its CPU time on a machine not loaded past its cores.
    """
    log = folder / "command.log"
    if log.is_file():
        text = log.read_text(errors="replace")
        for pattern, name, scale in ((CPU_LINE, "cpu_s", 1.0), (CPU_MINUTES_LINE, "cpu_minutes", 60.0)):
            found = pattern.findall(text)
            if found:
                try:
                    return float(found[-1]) * scale, "cpu"
                except ValueError as error:
                    raise RuntimeReadError(f"{log}: unreadable {name} ({found[-1]})") from error
    return run_span(folder), "wall"


def corner_of(name):
    """Corner of a run folder's name, with a mismatch sample's suffix taken off."""
    return SAMPLE.sub("", name)


def bench_times(root):
    """Seconds by bench and corner, each corner's samples added to it.

    A bench in PER_RUN keeps each sample apart, as a run of its own.

    A run folder sits at spec/BENCH/POINT, where POINT is the corner with
    any changed conditions and '_sample_N' for a mismatch sample. Folders
    inside a run folder, such as a command's own runs, belong to that run.
    """
    root = Path(root)
    spec = root / "spec"
    if not spec.is_dir():
        raise RuntimeReadError(f"{root} has no spec folder")
    folders = {log.parent for name in ("run.log", "command.log") for log in spec.rglob(name)}
    times, kinds = {}, {}
    for folder in sorted(folders, key=lambda path: len(path.parts)):
        parts = folder.relative_to(spec).parts
        if len(parts) < 2 or any(parent in folders for parent in folder.parents):
            continue
        seconds, kind = run_seconds(folder)
        corners = times.setdefault(parts[0], {})
        corner = parts[1] if parts[0] in PER_RUN else corner_of(parts[1])
        corners[corner] = corners.get(corner, 0.0) + seconds
        kinds.setdefault(parts[0], set()).add(kind)
    if not times:
        raise RuntimeReadError(f"{spec} holds no run folder")
    return times, kinds


def grouped(times):
    """Seconds by budget line and corner: benches that share a budget are added."""
    lines = {}
    for bench, corners in times.items():
        line = GROUPS.get(bench, bench)
        for corner, seconds in corners.items():
            lines.setdefault(line, {})
            lines[line][corner] = lines[line].get(corner, 0.0) + seconds
    return lines


def table(times, kinds=None, budget=BUDGET_MINUTES):
    """Lines of a table: corners, total and worst corner in minutes against the budget."""
    kinds = kinds or {}
    lines = [f"{'bench':<8} {'runs':>8} {'total min':>10} {'worst corner or run':>26} {'budget min':>11}  measure"]
    rows = grouped(times)
    members = {}
    for bench in times:
        members.setdefault(GROUPS.get(bench, bench), set()).update(kinds.get(bench, {"wall"}))
    for name in sorted(rows, key=lambda key: -max(rows[key].values())):
        corners = rows[name]
        worst = max(corners, key=lambda corner: corners[corner])
        minutes = corners[worst] / 60
        limit = budget.get(name)
        mark = "" if limit is None or minutes <= limit else "  over budget"
        limit_text = "-" if limit is None else f"{limit}"
        measure = "+".join(sorted(members.get(name, {"wall"})))
        worst_text = f"{minutes:.1f} ({worst})"
        lines.append(f"{name:<8} {len(corners):>8} {sum(corners.values()) / 60:>10.1f} {worst_text:>26} "
                     f"{limit_text:>11}  {measure}{mark}")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: runtime.py SIGNOFF_OUTPUT_FOLDER", file=sys.stderr)
        return 2
    try:
        times, kinds = bench_times(argv[1])
    except (RuntimeReadError, OSError) as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(times, kinds)))
    print("runs: corners, each with its mismatch samples, but every spur run apart; sync, bias and outbuf "
          "share the line 'small'; cpu: the bench's own CPU of its runs, wall: the run folder's wall span")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
