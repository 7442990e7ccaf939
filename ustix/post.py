# ============================================================================
# post.py  The common frame of the benches' post scripts
# ============================================================================

import os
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
