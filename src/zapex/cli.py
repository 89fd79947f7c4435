"""Command line: `python -m zapex <stage> [--corners FILE] [-j N]` (the Makefile's targets call this).

Each stage lives in its own package and exposes `run(corners, jobs) -> None`; errors from the kit,
the corner list or a failed simulation are printed as one clear message with exit status 2. After a stage
(run or found unchanged) its gated figures are held against reports/unmet.md (zapex.gates): a miss without
its row, or a listed figure that is met, exits with status 3.
"""
from __future__ import annotations

import argparse
import importlib
import sys
import time

from .cells.netlist import use_netlists
from .corners import CornerError, load_corners, with_cells
from .gates.core import GateError, check, forget, gates_dir, recorded
from .gates.judge import forget_left_out
from .kit import KitError
from .liberty.sanity import TableSanityError
from .sim.executors import ExecutorError, make_executor
from .sim.memo import Stage
from .sim.runner import SimulationError, default_jobs, use_executor

STAGES = {
    "devices": "zapex.devices.stage",
    "lib": "zapex.liberty.stage",
    "playback": "zapex.cells.playback",
    "predict": "zapex.predict.stage",
    "report": "zapex.reports.stage",
    "sta": "zapex.liberty.tools",
    "verify": "zapex.liberty.verify",
    "coverage": "zapex.liberty.coverage",
    "steps": "zapex.cells.step_study",
    "design": "zapex.verify.design",
    "gates": "zapex.gates.stage",
}
# stages that measure gated figures (zapex.gates): each must record them, and they must pass or be listed
GATED = ("devices", "lib", "playback", "predict", "verify", "sta", "coverage", "steps", "design")
# stages whose results are cached by their inputs (zapex.sim.memo.Stage), with the stages they read
CACHED = {"devices": (), "lib": (), "playback": ("devices", "lib"), "predict": ("devices", "lib"),
          "report": ("devices", "predict", "playback", "verify"), "sta": ("lib", "verify"), "verify": ("lib",)}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="zapex", description=__doc__)
    ap.add_argument("stage", choices=sorted(STAGES))
    ap.add_argument("--corners", default=None, help="corner list file (default corners/default.corners)")
    ap.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice processes (default: cores)")
    ap.add_argument("--cells", default=None,
                    help="override the corner list's `cells` (names, glob patterns, families), e.g. 'NAND2*_ASAP7_75t_L'")
    ap.add_argument("--executor", default=None,
                    help="run decks on an executor instead of local processes: dask://host:port (a dask scheduler)")
    ap.add_argument("--no-stage-cache", action="store_true", help="recompute the stage even if its inputs are unchanged")
    args = ap.parse_args(argv)
    client, netlists_before = None, None
    t_start = time.monotonic()      # shown only (the stage's wall time in the run's log), never part of a result
    try:
        corners = load_corners(args.corners)
        if args.cells:
            corners = with_cells(corners, args.cells)
        netlists_before = use_netlists(corners.netlists)
        if args.executor:
            executor, client = make_executor(args.executor)
            use_executor(executor)
        module = importlib.import_module(STAGES[args.stage])
        jobs = args.jobs or default_jobs()
        def compute() -> None:
            if args.stage in GATED:
                forget(args.stage, corners)    # figures and left-out items of an earlier run never stand for this one
                forget_left_out(args.stage, corners)
            module.run(corners, jobs)

        if args.stage in CACHED and not args.no_stage_cache:
            if not Stage(args.stage, CACHED[args.stage]).run(corners, compute):
                print(f"zapex {args.stage}: inputs unchanged, outputs intact: nothing to do")
        else:
            compute()
        if args.stage in GATED:   # the stage's gated figures against reports/unmet.md, whether it ran or not
            if not (gates_dir(corners) / f"{args.stage}.csv").is_file():
                raise GateError(f"{args.stage} recorded no figures ({gates_dir(corners) / (args.stage + '.csv')}): "
                                "rerun it with --no-stage-cache")
            check(recorded(corners, [args.stage]), f"zapex {args.stage}")
        print(f"zapex {args.stage}: done in {time.monotonic() - t_start:.0f} s", flush=True)
    except GateError as exc:
        print(f"zapex {args.stage}: gate: {exc}", file=sys.stderr)
        return 3
    except (CornerError, KitError, SimulationError, TableSanityError, ExecutorError) as exc:
        print(f"zapex {args.stage}: error: {exc}", file=sys.stderr)
        return 2
    finally:
        if netlists_before is not None:
            use_netlists(netlists_before)
        if client is not None:
            use_executor(None)
            client.close()
    return 0
