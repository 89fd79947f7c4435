"""Function of a sequential cell from its transistor netlist: a switch-level simulation with state.

Each transistor is a switch (NMOS on at gate 1, PMOS on at gate 0) with a conductance per fin; a
node's voltage is the resistive divide between the rails it reaches, and a node that reaches none
keeps its stored charge (shared with the nodes it joins, weighted by capacitance). Inputs change one
at a time and the netlist settles by unit-delay iteration (the clock inverters' overlap included). Sequences of input changes then reveal the clock pin,
the capturing edge, the next-state function and the output polarity (Liberty `ff` group).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

import numpy as np

from .function import FunctionError
from .netlist import CellNetlist

X = None   # unknown: a node within 10 % of VDD/2 after settling


G_N, G_P = 1.0, 0.5       # on-conductance per fin of an NMOS / PMOS switch (PMOS weaker)
G_KEEP = 1e-3              # conductance of a node's stored charge, per unit of node capacitance


def _node_caps(net: CellNetlist) -> dict[str, float]:
    """Relative node capacitance: gate fins on the node plus a quarter of its diffusion fins."""
    cap: dict[str, float] = {}
    for t in net.transistors:
        cap[t.gate] = cap.get(t.gate, 0.0) + t.nfin
        for n in (t.drain, t.source):
            cap[n] = cap.get(n, 0.0) + 0.25 * t.nfin
    return cap


def _settle(net: CellNetlist, inputs: dict[str, int], state: dict[str, float],
            max_iter: int = 200) -> dict[str, float]:
    """Settle all internal nodes for fixed inputs, starting from `state` (node voltages / VDD).

    Resistive switch level: on switches are conductances, each node keeps its stored charge through a
    small conductance to its previous value weighted by its capacitance (charge sharing, ratioed
    fights), gates see the previous iteration's logic values (unit delay). Stops when logic is stable.
    """
    fixed = {**inputs, "VDD": 1.0, "VSS": 0.0}
    nodes = sorted({x for t in net.transistors for x in (t.drain, t.source, t.gate)} - set(fixed))
    idx = {n: i for i, n in enumerate(nodes)}
    cap = _node_caps(net)
    v = {n: float(state.get(n, 0.5)) for n in nodes}
    v.update({k: float(x) for k, x in fixed.items()})
    logic = {n: v[n] > 0.5 for n in v}
    for it in range(max_iter):
        a = np.zeros((len(nodes), len(nodes)))
        b = np.zeros(len(nodes))
        for n in nodes:
            g = G_KEEP * cap.get(n, 1.0)
            a[idx[n], idx[n]] += g
            b[idx[n]] += g * v[n]
        for t in net.transistors:
            if logic[t.gate] != (t.polarity == "nmos"):
                continue
            g = (G_N if t.polarity == "nmos" else G_P) * t.nfin
            for x, y in ((t.drain, t.source), (t.source, t.drain)):
                if x in idx:
                    a[idx[x], idx[x]] += g
                    if y in idx:
                        a[idx[x], idx[y]] -= g
                    else:
                        b[idx[x]] += g * fixed[y]
        sol = np.linalg.solve(a, b)
        v.update({n: float(sol[idx[n]]) for n in nodes})
        new = {n: v[n] > 0.5 for n in v}
        changed = [n for n in nodes if new[n] != logic[n]]
        if not changed:
            return {n: v[n] for n in nodes}
        if it < max_iter // 2:
            logic = new                      # unit delay: every gate sees the new values at once
        else:                                # a symmetric start rings in unit delay: flip one node a step
            logic[changed[0]] = new[changed[0]]
    raise FunctionError(f"{net.name}: does not settle for inputs {inputs} (oscillates)")


class SwitchSim:
    """Stateful switch-level simulation of one cell: apply input changes, read the output."""

    def __init__(self, net: CellNetlist, inputs: dict[str, int]):
        self.net = net
        self.inputs = dict(inputs)
        self.state: dict[str, float] = _settle(net, self.inputs, {})

    def set(self, **changes: int) -> "SwitchSim":
        for pin, v in changes.items():
            self.inputs[pin] = v
            self.state = _settle(self.net, self.inputs, self.state)
        return self

    def out(self, pin: str | None = None) -> int | None:
        """Logic value of a node (X if it sits within 10 % of VDD/2: a real fight, not a level)."""
        v = self.state[pin or self.net.outputs[0]]
        return X if abs(v - 0.5) < 0.1 else int(v > 0.5)


@dataclass(frozen=True)
class FlopFunction:
    """Liberty view of an edge-triggered flop with one data input and one output."""

    clock: str               # clock pin
    data: str                # data pin
    output: str              # output pin (Q or QN)
    rising: bool             # captures on the clock's rising edge
    inverted: bool           # output = !(captured data)

    @property
    def clocked_on(self) -> str:
        return self.clock if self.rising else f"!{self.clock}"

    @property
    def edge(self) -> str:
        """Liberty timing_type stem of the capturing edge: 'rising' or 'falling'."""
        return "rising" if self.rising else "falling"

    @property
    def output_function(self) -> str:
        """Function of the output pin in terms of the ff group's state variables IQ / IQN."""
        return "IQN" if self.inverted else "IQ"


def _captures(net: CellNetlist, clock: str, data: str, rising: bool) -> dict[int, int | None] | None:
    """Output after capturing each data value on one clock edge, if the cell behaves as that flop."""
    idle = 0 if rising else 1
    res = {}
    for first, d in itertools.product((0, 1), (0, 1)):
        sim = SwitchSim(net, {clock: idle, data: first})
        sim.set(**{clock: 1 - idle}).set(**{clock: idle})          # capture `first`
        q_first = sim.out()
        sim.set(**{data: d})                                       # data moves while idle: output holds
        if sim.out() != q_first:
            return None
        sim.set(**{clock: 1 - idle})                               # capturing edge
        q = sim.out()
        sim.set(**{data: 1 - d})                                   # data moves while active: output holds
        if sim.out() != q:
            return None
        sim.set(**{clock: idle})                                   # opposite edge: output holds
        if sim.out() != q or q is X:
            return None
        if res.setdefault(d, q) != q:
            return None
    return res if res[0] != res[1] else None


def flop_function(net: CellNetlist) -> FlopFunction:
    """Clock, edge and polarity of a two-input flop (CLK, D) found by switch-level sequences."""
    if len(net.inputs) != 2 or len(net.outputs) != 1:
        raise FunctionError(f"{net.name}: not a one-data-input flop (inputs {net.inputs}, outputs {net.outputs})")
    hits = []
    for clock, data in itertools.permutations(net.inputs):
        for rising in (True, False):
            cap = _captures(net, clock, data, rising)
            if cap is not None:
                hits.append(FlopFunction(clock, data, net.outputs[0], rising, inverted=cap[1] == 0))
    if len(hits) != 1:
        raise FunctionError(f"{net.name}: behaves as {len(hits)} edge-triggered flops, expected exactly one")
    return hits[0]
