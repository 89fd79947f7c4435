"""Power of combinational cells: leakage per input state from DC supply current, internal energy per
arc from the same table-point transients as the delays.

Leakage: deck `dc_leakage.sp`, one `.op` with one copy of the cell per input vector (its own VDD
source), P = VDD * I(VDD). `cell_leakage_power` is the mean over all input vectors (equiprobable).

Internal energy of one output edge, from the window of `tran_table.sp` that holds it:
    E = VDD * (Q_VDD - Q_rest) - E_load,  E_load = C_load * VDD^2 for a rising output, 0 for a falling one
Q_VDD is the charge the VDD source delivers in the window; Q_rest is the rest (leakage) current
before the output crossing times that time plus the rest current after it times the remaining
window, so leakage is not booked twice. C_load * VDD^2 is all the charge the supply puts into the
load on a rise: the tool books it as switching power (1/2 C V^2 per transition). What remains and is
booked here: short-circuit current during the edge, charging of the cell's internal nodes and its
own output diffusion, and the charge that the input edge couples through the gates into VDD (which
makes some entries negative, as in the shipped tables). The input pin's own charge comes from the
driver, not from VDD: it is booked as pin capacitance (switching power of the input net), not here.
Default (no `when`) arcs take the mean over their side-input states.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

import numpy as np

from ..corners import Corner
from ..kit import find_kit
from ..sim import Job, SimulationError, render_deck, run_jobs
from .function import liberty_arcs, switch_eval
from .netlist import CellNetlist, write_netlist

COPIES_PER_DECK = 1   # one state per deck: a 32-copy .op took ~80 s (gmin stepping over all copies), 32 single decks 1 s
# .op option sets, tried in order on a deck whose operating point does not converge. Measured on HAxp5
# (R): the values of states that converged under several sets agreed within 0.15 % (reltol 1e-4 multi-copy
# against 1e-6 single-copy: 0.4 %); reltol 1e-6 alone fails on some states of HAxp5 and FAx1.
OP_OPTIONS = ("reltol=1e-4 abstol=1e-16", "reltol=1e-4 abstol=1e-13", "reltol=1e-4", "reltol=1e-3 abstol=1e-16")
POWER_TABLES = ("rise_power", "fall_power")


@dataclass(frozen=True)
class LeakageState:
    """Leakage of one input vector: pin values (inputs and outputs), power (W), cache key."""

    values: tuple[tuple[str, int], ...]
    power_w: float
    key: str

    @property
    def when(self) -> str:
        return "(" + " * ".join(p if v else f"!{p}" for p, v in self.values) + ")"


def _copies(net: CellNetlist, vectors: list[tuple[int, ...]], vdd: float) -> str:
    lines = []
    for k, vec in enumerate(vectors):
        conn = {"VDD": f"vdd{k}", "VSS": "0", **{p: f"{p}_{k}" for p in net.ports if p not in ("VDD", "VSS")}}
        lines.append(f"VDD{k} vdd{k} 0 {vdd:.6g}")
        lines += [f"V{p}_{k} {p}_{k} 0 {vdd * v:.6g}" for p, v in zip(net.inputs, vec)]
        lines.append(f"X{k} {' '.join(conn[p] for p in net.ports)} {net.name}")
    return "\n".join(lines)


def _leak_job(net: CellNetlist, corner: Corner, netlist, vectors: list[tuple[int, ...]], options: str, label: str) -> Job:
    kit = find_kit()
    card = kit.model_card(corner.process)
    deck = render_deck("dc_leakage.sp", cell=net.name, vdd=f"{corner.vdd_v:.6g}", temp_c=f"{corner.temp_c:g}",
                       model_card=card, netlist=netlist, options=options, copies=_copies(net, vectors, corner.vdd_v))
    return Job(deck, (card, netlist), label, osdi=kit.osdi)


def leakage(net: CellNetlist, corner: Corner, n_jobs: int | None = None, tag: str = "") -> list[LeakageState]:
    """Leakage power of every input vector.

    First COPIES_PER_DECK vectors per deck; a deck whose .op fails is split into one deck per vector,
    each tried with every OP_OPTIONS set (one ill-conditioned state, e.g. FAx1 A=B=CI=1 with its
    off PMOS stacks, fails the whole multi-copy deck). A vector that fails under every set raises.
    """
    netlist = write_netlist(net, tag)
    vectors = list(itertools.product((0, 1), repeat=len(net.inputs)))
    chunks = [vectors[s:s + COPIES_PER_DECK] for s in range(0, len(vectors), COPIES_PER_DECK)]
    name = f"{net.name}/{corner.name}/leakage"
    res = run_jobs([_leak_job(net, corner, netlist, c, OP_OPTIONS[0], f"{name}/{k}") for k, c in enumerate(chunks)],
                   n_jobs, strict=False)
    solved: list[tuple[list[tuple[int, ...]], object]] = []
    single = []
    for c, r in zip(chunks, res):
        if isinstance(r, SimulationError):
            single += [[v] for v in c]
        else:
            solved.append((c, r))
    err = None
    for opts in OP_OPTIONS:
        if not single:
            break
        rr = run_jobs([_leak_job(net, corner, netlist, c, opts, f"{name}/{''.join(map(str, c[0]))}") for c in single],
                      n_jobs, strict=False)
        left = []
        for c, r in zip(single, rr):
            if isinstance(r, SimulationError):
                left.append(c)
                err = r
            else:
                solved.append((c, r))
        single = left
    if single:
        raise err
    out = []
    for chunk, r in solved:
        plot = r.raw.plot("operating")
        for k, vec in enumerate(chunk):
            i_vdd = -float(np.real(plot[f"i(vdd{k})"][0]))
            ins = dict(zip(net.inputs, vec))
            outs = [(o, switch_eval(net, ins, o)) for o in net.outputs]
            out.append(LeakageState(tuple(ins.items()) + tuple(outs), corner.vdd_v * i_vdd, r.key))
    order = {v: k for k, v in enumerate(vectors)}
    return sorted(out, key=lambda s: order[tuple(v for _, v in s.values[:len(net.inputs)])])


def cell_leakage_w(states: list[LeakageState]) -> float:
    """Mean leakage over all input vectors (each equally likely)."""
    return float(np.mean([s.power_w for s in states]))


def edge_energy(m: dict[str, np.ndarray], edge: int, out_rises: bool, vdd: float, slew, load) -> np.ndarray:
    """Internal energy (J) of table window `edge` (1 = related pin rising, 2 = falling).

    `slew` (10-90 %, s) and `load` (F) broadcast against the measure arrays ([slew][load] grids or
    point lists alike).
    """
    q = -m[f"qvdd{edge}"]                         # charge delivered by the VDD source
    i_before, i_after = -m[f"ivdd{edge - 1}"], -m[f"ivdd{edge}"]
    tw = m[f"tw{edge}"]
    ramp = np.asarray(slew) / 0.8                 # 10-90 % slew -> full ramp (as in the deck)
    t_cross = np.clip(ramp / 2 + m[f"delay{edge}"], 0.0, tw)
    q_rest = i_before * t_cross + i_after * (tw - t_cross)
    e_load = np.asarray(load) * vdd ** 2 if out_rises else 0.0
    return vdd * (q - q_rest) - e_load


def point_power(arc, m: dict[str, np.ndarray], vdd: float, slew, load) -> dict[str, np.ndarray]:
    """rise_power / fall_power (J per output edge) of one state arc from its measures."""
    pos = arc.timing_sense == "positive_unate"
    e1 = edge_energy(m, 1, pos, vdd, slew, load)       # related pin rises
    e2 = edge_energy(m, 2, not pos, vdd, slew, load)   # related pin falls
    return {"rise_power": e1, "fall_power": e2} if pos else {"rise_power": e2, "fall_power": e1}


def state_power(at, vdd: float, slews_s, loads_f) -> dict[str, np.ndarray]:
    """rise_power / fall_power of one state arc's ArcTables on its [slew][load] grid."""
    return point_power(at.arc, at.measures, vdd, np.asarray(slews_s)[:, None], np.asarray(loads_f)[None, :])


def has_power(res) -> bool:
    """True when every state arc carries the supply measures (decks run with POWER_MEASURES)."""
    return all("qvdd1" in a.measures for a in res.arcs)


def arc_power(res, net: CellNetlist) -> list[tuple[object, dict[str, np.ndarray]]]:
    """Power tables per written arc: `when` arcs their own, default arcs the mean over their states."""
    by_tag = {a.arc.tag: state_power(a, res.corner.vdd_v, res.slews_s, res.loads_f) for a in res.arcs}
    out = []
    for arc, sources in liberty_arcs(net):
        tabs = [by_tag[s.tag] for s in sources]
        out.append((arc, {k: np.mean([t[k] for t in tabs], axis=0) for k in POWER_TABLES}))
    return out
