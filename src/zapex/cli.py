"""Command line: `python -m zapex <stage> [--corners FILE] [-j N]` (the Makefile's targets call this).

Each stage lives in its own package and exposes `run(corners, jobs) -> None`; errors from the kit,
the corner list or a failed simulation are printed as one clear message with exit status 2.
"""
from __future__ import annotations

import argparse
import importlib
import sys

from .corners import CornerError, load_corners, with_cells
from .kit import KitError
from .liberty.sanity import TableSanityError
from .sim.runner import SimulationError, default_jobs

STAGES = {
    "devices": "zapex.devices.stage",
    "lib": "zapex.liberty.stage",
    "playback": "zapex.cells.playback",
    "predict": "zapex.predict.stage",
    "report": "zapex.reports.stage",
    "sta": "zapex.liberty.tools",
    "verify": "zapex.liberty.verify",
}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="zapex", description=__doc__)
    ap.add_argument("stage", choices=sorted(STAGES))
    ap.add_argument("--corners", default=None, help="corner list file (default corners/default.corners)")
    ap.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice processes (default: cores)")
    ap.add_argument("--cells", default=None,
                    help="override the corner list's `cells` (names, glob patterns, families), e.g. 'NAND2*_ASAP7_75t_L'")
    args = ap.parse_args(argv)
    try:
        corners = load_corners(args.corners)
        if args.cells:
            corners = with_cells(corners, args.cells)
        module = importlib.import_module(STAGES[args.stage])
        module.run(corners, args.jobs or default_jobs())
    except (CornerError, KitError, SimulationError, TableSanityError) as exc:
        print(f"zapex {args.stage}: error: {exc}", file=sys.stderr)
        return 2
    return 0
