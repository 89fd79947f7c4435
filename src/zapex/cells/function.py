"""Boolean function and timing arcs of a static CMOS cell, derived from its transistor netlist.

The function string comes from series-parallel reduction of each stage's pull-down (NMOS) network
(node = !(PDN)); internal stage outputs used as gates are substituted. A switch-level evaluation of
the full netlist (pull-up and pull-down) gives the truth table and checks that every stage is
complementary. Arcs: for each input, every side-input state that makes the output sensitive.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from .netlist import CellNetlist

RAILS = ("VDD", "VSS")


class FunctionError(ValueError):
    """The network is not series-parallel static CMOS, or a node is floating/contended."""


def _pdn_expr(net: CellNetlist, node: str) -> str:
    """Conduction expression of the NMOS network between `node` and VSS, by series-parallel reduction."""
    edges = [(t.drain, t.source, t.gate) for t in net.transistors if t.polarity == "nmos"]
    edges = [(a, b, g) for a, b, g in edges]
    while True:
        changed = False
        # parallel: same unordered node pair
        groups: dict[frozenset, list[str]] = {}
        for a, b, g in edges:
            groups.setdefault(frozenset((a, b)), []).append(g)
        if any(len(v) > 1 for v in groups.values()):
            edges = []
            for k, gs in groups.items():
                a, b = sorted(k) if len(k) == 2 else (next(iter(k)),) * 2
                edges.append((a, b, gs[0] if len(gs) == 1 else "(" + " + ".join(gs) + ")"))
            changed = True
        # series: an internal node touching exactly two edges
        deg: dict[str, list[int]] = {}
        for i, (a, b, _) in enumerate(edges):
            deg.setdefault(a, []).append(i)
            deg.setdefault(b, []).append(i)
        for n, idx in deg.items():
            if n in (node, "VSS") or n in net.ports or len(idx) != 2:
                continue
            (a1, b1, g1), (a2, b2, g2) = edges[idx[0]], edges[idx[1]]
            o1 = b1 if a1 == n else a1
            o2 = b2 if a2 == n else a2
            edges = [e for j, e in enumerate(edges) if j not in idx] + [(o1, o2, f"({g1} * {g2})")]
            changed = True
            break
        if not changed:
            break
    direct = [g for a, b, g in edges if {a, b} == {node, "VSS"}]
    if len(direct) != 1:
        raise FunctionError(f"{net.name}: pull-down of {node} is not series-parallel")
    return direct[0]


def stage_nodes(net: CellNetlist) -> list[str]:
    """Nodes driven by a stage (drain/source of both an NMOS and a PMOS), outputs included."""
    n_nodes = {x for t in net.transistors if t.polarity == "nmos" for x in (t.drain, t.source)}
    p_nodes = {x for t in net.transistors if t.polarity == "pmos" for x in (t.drain, t.source)}
    return sorted((n_nodes & p_nodes) - set(RAILS))


def function_string(net: CellNetlist, out: str | None = None) -> str:
    """Liberty function of the output, e.g. '(!((A * B)))', from the pull-down networks."""
    out = out or net.outputs[0]
    stages = set(stage_nodes(net))
    memo: dict[str, str] = {}

    def expr(node: str, depth: int = 0) -> str:
        if depth > 10:
            raise FunctionError(f"{net.name}: feedback loop at {node}")
        if node not in memo:
            pdn = _pdn_expr(net, node)
            for s in sorted(stages, key=len, reverse=True):
                if s != node:
                    pdn = re.sub(rf"\b{re.escape(s)}\b", lambda m: expr(s, depth + 1), pdn)
            memo[node] = f"!{pdn}" if pdn.startswith("(") else f"!{pdn}"
        return memo[node]

    return _tidy(expr(out))


def _tidy(s: str) -> str:
    return s.replace("!!", "")


def switch_eval(net: CellNetlist, inputs: dict[str, int], out: str | None = None) -> int:
    """Output value by switch-level evaluation (iterated until every stage node is driven)."""
    out = out or net.outputs[0]
    val: dict[str, int] = {"VDD": 1, "VSS": 0, **inputs}
    for _ in range(len(net.transistors) + 2):
        on = [(t.drain, t.source, t.polarity) for t in net.transistors
              if t.gate in val and val[t.gate] == (1 if t.polarity == "nmos" else 0)]
        reach = {}
        for rail in RAILS:
            seen, todo = {rail}, [rail]
            while todo:
                n = todo.pop()
                for a, b, _ in on:
                    for x, y in ((a, b), (b, a)):
                        if x == n and y not in seen and y not in RAILS:
                            seen.add(y)
                            todo.append(y)
            reach[rail] = seen
        for node in stage_nodes(net):
            up, dn = node in reach["VDD"], node in reach["VSS"]
            if up and dn:
                raise FunctionError(f"{net.name}: {node} contended at {inputs}")
            if up or dn:
                val[node] = 1 if up else 0
        if out in val:
            return val[out]
    raise FunctionError(f"{net.name}: {out} floats at {inputs}")


_LIB_TOK = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[!()*+&|^']|1|0)")


def eval_liberty_function(fn: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty function string for pin values (0/1).

    Liberty precedence: inversion (! and postfix ') first, then ^, then AND (* & or juxtaposition),
    then OR (+ |). An unknown pin name or unbalanced parentheses is a FunctionError.
    """
    toks = [m.group(1) for m in _LIB_TOK.finditer(fn)]
    pos = 0

    def peek() -> str | None:
        return toks[pos] if pos < len(toks) else None

    def take() -> str:
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def orx() -> int:
        v = andx()
        while peek() in ("+", "|"):
            take()
            v = v | andx()
        return v

    def andx() -> int:
        v = xorx()
        while peek() in ("*", "&") or (peek() is not None and peek() not in ("+", "|", "^", ")")):
            if peek() in ("*", "&"):
                take()
            v = v & xorx()
        return v

    def xorx() -> int:
        v = unary()
        while peek() == "^":
            take()
            v = v ^ unary()
        return v

    def unary() -> int:
        if peek() is None:
            raise FunctionError(f"cannot parse '{fn}': ends early")
        t = take()
        if t == "!":
            v = 1 - unary()
        elif t == "(":
            v = orx()
            if peek() != ")":
                raise FunctionError(f"unbalanced parentheses in '{fn}'")
            take()
        elif t in ("0", "1"):
            v = int(t)
        elif t in values:
            v = int(values[t])
        else:
            raise FunctionError(f"function '{fn}' names unknown pin '{t}'")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    v = orx()
    if pos != len(toks):
        raise FunctionError(f"cannot parse '{fn}'")
    return v


def truth_table(net: CellNetlist, out: str | None = None) -> dict[tuple[int, ...], int]:
    """Output `out` (default the first) for every input vector (inputs in port order), switch level."""
    ins = net.inputs
    return {v: switch_eval(net, dict(zip(ins, v)), out) for v in itertools.product((0, 1), repeat=len(ins))}


def check_function(net: CellNetlist, fn: str, out: str | None = None) -> list[tuple[int, ...]]:
    """Input vectors where the netlist's output `out` and a function string disagree (empty = same)."""
    ins = net.inputs
    return [v for v, y in truth_table(net, out).items() if eval_liberty_function(fn, dict(zip(ins, v))) != y]


@dataclass(frozen=True)
class Arc:
    """One timing arc: related_pin -> output under a side-input state (`when` empty = default arc)."""

    pin: str
    related_pin: str
    timing_sense: str                 # positive_unate / negative_unate / non_unate
    side: tuple[tuple[str, int], ...]  # side-input state; () for the default arc
    when: str = ""
    sdf_cond: str = ""
    multi_output: bool = False        # the cell has several outputs: the tag names the output too

    @property
    def tag(self) -> str:
        s = "".join(f"{p}{v}" for p, v in self.side)
        return f"{self.related_pin}_{s or 'default'}" + (f"_to_{self.pin}" if self.multi_output else "")


def _when(side: tuple[tuple[str, int], ...]) -> tuple[str, str]:
    lits = [p if v else f"!{p}" for p, v in side]
    sdf = [p if v else f"~{p}" for p, v in side]
    if len(lits) == 1:
        return lits[0], sdf[0]
    return "(" + " * ".join(lits) + ")", " & ".join(sdf)


def state_arcs(net: CellNetlist) -> dict[str, list[Arc]]:
    """Per input pin, one arc per output and sensitising side-input state (outputs in port order)."""
    ins = net.inputs
    multi = len(net.outputs) > 1
    arcs: dict[str, list[Arc]] = {pin: [] for pin in ins}
    for out in net.outputs:
        tt = truth_table(net, out)
        for pin in ins:
            others = [p for p in ins if p != pin]
            for state in itertools.product((0, 1), repeat=len(others)):
                vec = dict(zip(others, state))
                y0 = tt[tuple(0 if p == pin else vec[p] for p in ins)]
                y1 = tt[tuple(1 if p == pin else vec[p] for p in ins)]
                if y0 == y1:
                    continue
                side = tuple(zip(others, state))
                w, s = _when(side) if side else ("", "")
                arcs[pin].append(Arc(out, pin, "positive_unate" if y1 else "negative_unate", side, w, s, multi))
    for pin, lst in arcs.items():
        if not lst:
            raise FunctionError(f"{net.name}: no output depends on {pin}")
    return arcs


def liberty_arcs(net: CellNetlist) -> list[tuple[Arc, list[Arc]]]:
    """Arcs as written: per pin, the `when` arcs (if more than one state) and a default arc.

    Returns (arc, sources) pairs; a default arc's tables are the entry-wise worst case (max) of its
    sources; a pin with a single sensitising state gets only the default arc (as the kit does).
    """
    res = []
    for pin, all_arcs in state_arcs(net).items():
        for out in dict.fromkeys(a.pin for a in all_arcs):
            lst = [a for a in all_arcs if a.pin == out]
            senses = {a.timing_sense for a in lst}
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            default = Arc(out, pin, sense, (), multi_output=lst[0].multi_output)
            if len(lst) > 1:
                res.extend((a, [a]) for a in lst)
            res.append((default, lst))
    return res
