"""Cell topology for the prediction: channel-connected stages, static logic values, arc paths.

A stage is a channel-connected component (nodes joined by drain/source, rails excluded); its
output is the one node of the component that drives a gate elsewhere or is a cell output.
"""
from __future__ import annotations

from dataclasses import dataclass
from itertools import product

from ..cells.netlist import CellNetlist, Transistor

RAILS = ("VDD", "VSS")


@dataclass(frozen=True)
class Stage:
    out: str                          # stage output node
    nodes: tuple[str, ...]            # every non-rail node of the component (output included)
    transistors: tuple[Transistor, ...]

    @property
    def internal(self) -> tuple[str, ...]:
        return tuple(n for n in self.nodes if n != self.out)

    @property
    def gates(self) -> tuple[str, ...]:
        return tuple(sorted({t.gate for t in self.transistors}))


def stages(net: CellNetlist) -> list[Stage]:
    """Channel-connected components in topological order (inputs first)."""
    parent: dict[str, str] = {}

    def find(a: str) -> str:
        while parent.setdefault(a, a) != a:
            a = parent[a]
        return a

    for t in net.transistors:
        for n in (t.drain, t.source):
            if n not in RAILS:
                find(n)
        if t.drain not in RAILS and t.source not in RAILS:
            parent[find(t.drain)] = find(t.source)
    groups: dict[str, list[str]] = {}
    for n in list(parent):
        groups.setdefault(find(n), []).append(n)
    gate_nodes = {t.gate for t in net.transistors}
    out_list = []
    for nodes in groups.values():
        ts = tuple(t for t in net.transistors if t.drain in nodes or t.source in nodes)
        outs = [n for n in nodes if n in net.outputs] or [n for n in nodes if n in gate_nodes]
        if len(outs) != 1:
            raise ValueError(f"{net.name}: stage {sorted(nodes)} has no single output node ({outs})")
        out_list.append(Stage(outs[0], tuple(sorted(nodes)), ts))
    ordered: list[Stage] = []
    known = set(net.inputs)
    while out_list:
        ready = [s for s in out_list if set(s.gates) <= known]
        if not ready:
            raise ValueError(f"{net.name}: stages form a loop")
        for s in ready:
            ordered.append(s)
            known.add(s.out)
            out_list.remove(s)
    return ordered


def _conducts(t: Transistor, v: dict[str, int]) -> bool:
    return v[t.gate] == (1 if t.polarity == "nmos" else 0)


def stage_value(stage: Stage, v: dict[str, int]) -> int:
    """Static value of a stage output given its gate values (1 if a path of on devices reaches VDD)."""
    on = [t for t in stage.transistors if _conducts(t, v)]
    reach = {"VDD"}
    changed = True
    while changed:
        changed = False
        for t in on:
            for a, b in ((t.drain, t.source), (t.source, t.drain)):
                if a in reach and b not in reach and b != "VSS":
                    reach.add(b)
                    changed = True
    return 1 if stage.out in reach else 0


def evaluate(net: CellNetlist, inputs: dict[str, int]) -> dict[str, int]:
    """Logic value of every input and stage output for an input vector."""
    v = {"VDD": 1, "VSS": 0, **inputs}
    for s in stages(net):
        v[s.out] = stage_value(s, v)
    return v


def sensitising_states(net: CellNetlist, pin: str) -> list[dict[str, int]]:
    """Every side-input vector for which toggling `pin` toggles the cell output."""
    out = net.outputs[0]
    side = [p for p in net.inputs if p != pin]
    res = []
    for bits in product((0, 1), repeat=len(side)):
        st = dict(zip(side, bits))
        if evaluate(net, {**st, pin: 0})[out] != evaluate(net, {**st, pin: 1})[out]:
            res.append(st)
    return res


def parse_when(when: str) -> dict[str, int]:
    """Liberty `when` like '(!A1 & B)' or 'A2&!B1' -> {'A1': 0, 'B': 1}."""
    txt = when.replace("(", " ").replace(")", " ").replace("&", " ").replace("*", " ")
    st = {}
    for w in txt.split():
        neg = w.startswith("!")
        st[w.lstrip("!")] = 0 if neg else 1
    return st


@dataclass(frozen=True)
class StageEvent:
    """One switching stage of an arc: its trigger gate (latest switching gate) and direction."""

    stage: Stage
    trigger: str
    rising_out: bool
    before: dict
    after: dict


def arc_events(net: CellNetlist, pin: str, side: dict[str, int], input_rising: bool) -> list[StageEvent]:
    """Switching stages from `pin` to the cell output, in order; each stage is triggered by its
    last-switching gate (the one fed by the stage just before it in the chain)."""
    before = evaluate(net, {**side, pin: 0 if input_rising else 1})
    after = evaluate(net, {**side, pin: 1 if input_rising else 0})
    switched = [pin]
    events = []
    for s in stages(net):
        if before[s.out] == after[s.out]:
            continue
        trig = [g for g in switched if g in s.gates]
        if not trig:
            raise ValueError(f"{net.name}: stage {s.out} switches without a switching gate")
        events.append(StageEvent(s, trig[-1], bool(after[s.out]), before, after))
        switched.append(s.out)
    if not events or events[-1].stage.out != net.outputs[0]:
        raise ValueError(f"{net.name}: toggling {pin} with {side} does not switch the output")
    return events
