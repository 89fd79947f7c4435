"""What kind of cell a netlist is, which decides the characterisation procedure it gets.

Decided from the transistors alone (no name lists): no transistors = physical cell (tap, filler);
no signal port = decap; outputs but no inputs = tie cell; a feedback loop between channel-connected
stages = stateful: a flip-flop if switch-level sequences show one (zapex.cells.seqfunc; the flip-flop
procedure), else sequential (latches, scan and set/reset flops, clock gates: no procedure yet).
Everything else must be static CMOS whose function the switch-level evaluation can derive; a cell
where it cannot is reported with the reason, never guessed.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

from .function import FunctionError, function_string, truth_table
from .netlist import CellNetlist, load_cell

RAILS = ("VDD", "VSS")
COMBINATIONAL, FLIP_FLOP, SEQUENTIAL, TIE, DECAP, PHYSICAL, UNSUPPORTED = (
    "combinational", "flip_flop", "sequential", "tie", "decap", "physical", "unsupported")


@dataclass(frozen=True)
class CellKind:
    kind: str
    reason: str   # empty for combinational cells

    @property
    def characterised(self) -> bool:
        return self.kind == COMBINATIONAL


def stage_groups(net: CellNetlist) -> list[set[str]]:
    """Channel-connected components: non-rail nodes joined through transistor channels."""
    parent: dict[str, str] = {}

    def find(x: str) -> str:
        while parent.setdefault(x, x) != x:
            x = parent[x]
        return x

    for t in net.transistors:
        a, b = t.drain, t.source
        for n in (a, b):
            if n not in RAILS:
                find(n)
        if a not in RAILS and b not in RAILS:
            parent[find(a)] = find(b)
    groups: dict[str, set[str]] = {}
    for n in list(parent):
        groups.setdefault(find(n), set()).add(n)
    return list(groups.values())


def has_feedback(net: CellNetlist) -> bool:
    """True if a stage that the inputs drive reaches, through gates of later stages, one of its own gates."""
    groups = stage_groups(net)
    where = {n: k for k, g in enumerate(groups) for n in g}
    # edge k -> m when a node of stage k drives a gate of a transistor in stage m
    edges: dict[int, set[int]] = {k: set() for k in range(len(groups))}
    for t in net.transistors:
        m = where.get(t.drain, where.get(t.source))
        if m is not None and t.gate in where:
            edges[where[t.gate]].add(m)
    # only stages that the inputs reach count: the CKINVDC cells carry cross-coupled dummy pairs
    # (diode-connected, no input drives them) that are loops but no state of the cell
    live: set[int] = set()
    todo = [m for t in net.transistors if t.gate in net.inputs
            for m in [where.get(t.drain, where.get(t.source))] if m is not None]
    while todo:
        k = todo.pop()
        if k not in live:
            live.add(k)
            todo += list(edges[k])
    edges = {k: {m for m in v if m in live} for k, v in edges.items() if k in live}
    state: dict[int, int] = {}

    def cyclic(k: int) -> bool:
        state[k] = 1
        for m in edges[k]:
            if state.get(m) == 1 or (m not in state and cyclic(m)):
                return True
        state[k] = 2
        return False

    return any(k not in state and cyclic(k) for k in edges)


def classify(net: CellNetlist) -> CellKind:
    """The cell's kind and, unless combinational, why the combinational procedure skips it."""
    signals = [p for p in net.ports if p not in RAILS]
    if not net.transistors:
        return CellKind(PHYSICAL, "no transistors (tap or filler cell): nothing to characterise")
    if not signals:
        return CellKind(DECAP, "no signal pins (decap cell): only leakage, no timing arcs")
    if not net.inputs:
        return CellKind(TIE, f"constant output {', '.join(net.outputs)} (tie cell): no input, no timing arc")
    if has_feedback(net):
        from .seqfunc import flop_function
        try:
            flop_function(net)
            return CellKind(FLIP_FLOP, "edge-triggered flip-flop: the flip-flop procedure (zapex.cells.sequential)")
        except FunctionError as exc:
            return CellKind(SEQUENTIAL, "feedback loop between stages that is not a plain flip-flop (latch, scan or "
                                        f"set/reset flop, clock gate): no procedure yet ({exc})")
    try:
        for out in net.outputs:
            function_string(net, out)
            truth_table(net, out)
    except FunctionError as exc:
        return CellKind(UNSUPPORTED, f"not series-parallel static CMOS: {exc}")
    return CellKind(COMBINATIONAL, "")


@lru_cache(maxsize=None)
def cell_kind(cell: str) -> str:
    """The kind of a kit cell by name (classify on its CDL netlist)."""
    return classify(load_cell(cell)).kind


def combinational_cells(cells: tuple[str, ...] | list[str]) -> tuple[str, ...]:
    """The combinational cells of a list, in order: what the stages built on combinational arcs take (playback,
    prediction, arc replay); flops have their own procedure (zapex.cells.sequential)."""
    return tuple(c for c in cells if cell_kind(c) == COMBINATIONAL)
