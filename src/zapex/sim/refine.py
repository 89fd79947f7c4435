"""Re-run decks that ngspice aborts with "timestep too small" at a smaller maximum step.

BSIM-CMG decks of this kit now and then collapse the time step (to ~1e-24 s) at a PWL corner or at the
stop time, for one maximum step and not for a smaller one (e.g. AOI22xp5 at 0.30 V, path decks through
BUFx4 at 0.70 V). Such a deck is run again with its maximum step REFINE times smaller; it is a new deck
with its own cache entry, never a default value. Any other failure, or the last refinement failing too,
is raised as before.
"""
from __future__ import annotations

from typing import Callable

import numpy as np

from .runner import Job, RunResult, SimulationError, run_jobs

REFINE = (1, 5, 25)
MEAS_DIGITS_POWER_UP = 10   # a power-up deck's edges come after the settling (>= 109 ns at 0.30 V), where ngspice's
# default 5 digits of a .measure time are 1 ps; 10 digits keep it below 1e-5 ps


def power_up_settle(window: float, slowest: float, tstep: float) -> float:
    """Settling time (s) of a power-up start: the deck's window, at least `slowest` (a cell's slowest-point window),
    on the deck's step grid. A short settling is not enough: a node an NMOS pulls high settles slowly."""
    return float(np.ceil(max(window, slowest) / tstep) * tstep)


def source_level(t_settle: float) -> Callable[[float], str]:
    """A source's value as a deck writes it: DC for t_settle = 0, else a ramp from 0 V over the first half of
    the settling (the power-up start: every source from 0 V is a trivial operating point)."""
    if t_settle:
        return lambda v: f"pwl(0 0 {t_settle / 2:.6g} {v:.6g})"
    return lambda v: f"{v:.6g}"


def run_refining(build: Callable[[int, int], Job], n: int, jobs: int | None = None,
                 power_up: Callable[[int], Job] | None = None) -> list[RunResult]:
    """Run build(k, 1) for k < n; a "timestep too small" failure is re-run as build(k, 5), then build(k, 25).
    One whose initial operating point fails (a smaller step cannot help it) goes through the operating-point
    ladder of zapex.cells.characterise.retry_failed instead (path decks at ff_0p77v_0c), and, when that fails
    too, as power_up(k): the same circuit started from 0 V on every source (path decks at tt_0p30v_m40c)."""
    from ..cells.characterise import op_failed, retry_failed   # the ladder lives with the cell decks
    todo = list(range(n))
    out: list = [None] * n
    op_bad: list[tuple[int, SimulationError]] = []
    for f in REFINE:
        res = run_jobs([build(k, f) for k in todo], jobs, strict=False)
        again = []
        for k, r in zip(todo, res):
            if isinstance(r, SimulationError):
                if op_failed(r):
                    op_bad.append((k, r))
                    continue
                if "timestep too small" not in r.reason or f == REFINE[-1]:
                    raise r
                again.append(k)
            else:
                out[k] = r
        todo = again
        if not todo:
            break
    if op_bad:
        res = retry_failed([build(k, 1) for k, _ in op_bad], [r for _, r in op_bad], jobs)
        for (k, _), r in zip(op_bad, res):
            out[k] = r
        last = [k for k, _ in op_bad if op_failed(out[k])]
        if last and power_up is not None:
            for k, r in zip(last, run_jobs([power_up(k) for k in last], jobs, strict=False)):
                out[k] = r
        for k, _ in op_bad:
            if isinstance(out[k], SimulationError):
                raise out[k]
    return out
