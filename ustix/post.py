# ============================================================================
# post.py  The common frame of the benches' post scripts
# ============================================================================

import os
import re
import sys
from pathlib import Path

from ustix.measure import MeasureError


def run(name, compute, digits=6):
    """Print 'figure = value' lines from compute(run folder).

    Returns the exit status: 0 with the figures printed, 1 when SIGNOFF_DIR
    is not set or a measurement fails, with the reason on stderr.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = compute(Path(folder))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.{digits}g}")
    return 0


FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+|nan|inf)$")


def command_figures(folder):
    """Figures and failure lines of a command bench's run, from its command.log."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return {}, ["no command.log: the run did not start"]
    figures, failures = {}, []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
        elif line.startswith("note:"):
            continue
        elif "failed" in line or "no value" in line or "Error" in line:
            failures.append(line.strip())
    if not figures and not failures:
        failures.append("the bench printed no figure")
    return figures, failures
