"""Judge each item, write only what passes: the items left out of what ZAPEX writes, by name.

An accuracy gate (zapex.gates.catalogue.ACCURACY) never stands on the unmet list. A stage judges each item it
would write (a cell at a corner, a device row, a cell's playback at a corner, a corner's library) with the gate's
own metric on that item; what misses is left out of the written outputs (its candidate stays under out/ for the
reports) and recorded here, with its measured error and cause. `make gates` lists every item left out in
reports/unmet.md ("Left out of what ZAPEX writes"), from the committed record reports/**/left_out.csv.

An item is also left out when something it needs was left out (a path whose cell is missing) or when no
independent check has judged it yet (a corner without kit tables before its replay): `gate` is then empty and
the cause says which.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable

from .catalogue import GATES
from .core import Gate, gates_dir, read_rows, recorded_files, run_label, write_rows

LEFT_OUT_COLS = ("item", "scope", "what", "gate", "measured", "bound", "cause", "command", "stage")


@dataclass(frozen=True)
class LeftOut:
    """One item left out of what ZAPEX writes: which, where, what of it, by which gate and how far."""

    item: str            # 'INVx1_ASAP7_75t_R', 'nmos_slvt -55 C', 'library', 'paths'
    scope: str           # 'tt_0p70v_25c', 'tt'
    what: str            # what leaves the written outputs: 'cell', 'leakage_power groups', 'device row', ...
    gate: str = ""       # the gate it missed; '' when it needs an item left out, or was not judged
    measured: float = float("nan")
    cause: str = ""
    command: str = ""

    @property
    def key(self) -> tuple[str, str, str, str]:
        return (self.item, self.scope, self.what, self.gate)

    def shown(self) -> str:
        """The measured error in its gate's unit ('' when the item was not measured)."""
        g = GATES.get(self.gate)
        return g.show(self.measured) if g and math.isfinite(self.measured) else "not measured"

    def line(self) -> str:
        """'left out: INVx1_ASAP7_75t_R at tt_0p70v_25c: pin capacitance, median 47.00 % (<= 25.00 %)'."""
        g = GATES.get(self.gate)
        why = f"{g.label} {self.shown()} ({g.bound})" if g else self.cause
        return f"left out: {self.item} at {self.scope} ({self.what}): {why}"

    def row(self, stage: str) -> dict:
        g = GATES.get(self.gate)
        return dict(item=self.item, scope=self.scope, what=self.what, gate=self.gate, measured=self.shown(),
                    bound=g.bound if g else "", cause=self.cause, command=self.command or (g.command if g else ""),
                    stage=stage)


def judge(gate: Gate, item: str, scope: str, what: str, measured: float, cause: str = "") -> LeftOut | None:
    """None when the item passes `gate` (its own metric on this item); otherwise the LeftOut naming it.
    NaN (nothing measured, a failed run) leaves the item out."""
    if gate.passes(measured):
        return None
    return LeftOut(item, scope, what, gate.name, float(measured), cause, gate.command)


NEEDS = "needs "   # how a reason begins when an item is not made because something it needs was left out (the row's
# failed_reason in playback and predict, the cause of a `needs` item): reports and figures read it by this prefix


def needs(item: str, scope: str, what: str, missing: Iterable[str], command: str) -> LeftOut | None:
    """An item left out because items it needs are not in what is written (None when none is missing)."""
    miss = sorted(set(missing))
    if not miss:
        return None
    return LeftOut(item, scope, what, "", float("nan"), f"{NEEDS}{', '.join(miss)}: not in what is written", command)


# ------------------------------------------------------------------ the record of a run
def left_out_path(stage: str, corners) -> Path:
    return gates_dir(corners) / f"{stage}.left_out.csv"


def record_left_out(stage: str, corners, items: Iterable[LeftOut]) -> Path:
    """Write a stage's left-out items for a corner list (replacing its earlier ones) and print each line;
    the scopes of an ad-hoc run carry its label, like its figures."""
    items = list(items)
    lab = run_label(corners)
    rows = [it.row(stage) for it in items]
    for r in rows:
        r["scope"] = f"{r['scope']} {lab}" if lab else r["scope"]
    p = write_rows(left_out_path(stage, corners), LEFT_OUT_COLS, rows)
    for it in items:
        print(f"{stage}: {it.line()}", flush=True)
    print(f"{stage}: {len(items)} item(s) left out of what ZAPEX writes", flush=True)
    return p


def forget_left_out(stage: str, corners) -> None:
    left_out_path(stage, corners).unlink(missing_ok=True)


def recorded_left_out(corners, stages: Iterable[str] | None = None) -> list[dict]:
    """Left-out rows recorded for a corner list (every stage, or the ones named)."""
    return recorded_files(corners, ".left_out.csv", stages)
