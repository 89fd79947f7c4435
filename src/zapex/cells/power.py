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
from .function import liberty_arcs, stage_nodes, switch_eval
from .netlist import CellNetlist, write_netlist

COPIES_PER_DECK = 1   # one state per deck: a 32-copy .op took ~80 s (gmin stepping over all copies), 32 single decks 1 s
# .op option sets, tried in order on a deck whose operating point does not converge. Measured on HAxp5
# (R): the values of states that converged under several sets agreed within 0.15 % (reltol 1e-4 multi-copy
# against 1e-6 single-copy: 0.4 %); reltol 1e-6 alone fails on some states of HAxp5 and FAx1.
# The last set (more Newton iterations): AOI22xp5_R state 1111 at tt_0p30v_m55c, whose node between two off
# PMOS (x0.net29) failed every other set; with it the .op converged, the same with or without gmin/source steps.
OP_OPTIONS = ("reltol=1e-4 abstol=1e-16", "reltol=1e-4 abstol=1e-13", "reltol=1e-4", "reltol=1e-3 abstol=1e-16",
              "reltol=1e-4 abstol=1e-16 itl1=10000 itl2=10000")
OPTRAN_OPTIONS = "reltol=1e-4 abstol=1e-13"   # the one rung that lets ngspice's transient operating point stand in for
# a DC one (Job.dc_only off), after every DC attempt failed: AOI22xp5_R 1111 at tt_0p30v_m55c (extracted), whose power-up
# transient still drifts 2.7 % per decade at 10 ms. Not earlier: at abstol 1e-16 it ran over an hour on OR4x1_R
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


def _nodeset(net: CellNetlist, vectors: list[tuple[int, ...]], vdd: float) -> str:
    """`.nodeset` of every copy's stage nodes at their logic levels (a starting point for the .op)."""
    sets = []
    for k, vec in enumerate(vectors):
        ins = dict(zip(net.inputs, vec))
        sets += [f"v({n + '_' + str(k) if n in net.ports else f'x{k}.{n}'})={vdd * switch_eval(net, ins, n):.6g}"
                 for n in stage_nodes(net)]
    return "\n.nodeset " + " ".join(sets) if sets else ""


def _leak_job(net: CellNetlist, corner: Corner, netlist, vectors: list[tuple[int, ...]], options: str, label: str,
              nodeset: bool = False, dc_only: bool = True) -> Job:
    kit = find_kit()
    card = kit.model_card(corner.process)
    copies = _copies(net, vectors, corner.vdd_v) + (_nodeset(net, vectors, corner.vdd_v) if nodeset else "")
    deck = render_deck("dc_leakage.sp", cell=net.name, vdd=f"{corner.vdd_v:.6g}", temp_c=f"{corner.temp_c:g}",
                       model_card=card, netlist=netlist, options=options, copies=copies)
    return Job(deck, (card, netlist), label, osdi=kit.osdi, dc_only=dc_only)


def leakage(net: CellNetlist, corner: Corner, n_jobs: int | None = None, tag: str = "") -> list[LeakageState]:
    """Leakage power of every input vector.

    COPIES_PER_DECK vectors per deck; a deck whose .op fails is split into one deck per vector, each
    tried with every OP_OPTIONS set, then again with a `.nodeset` of the stage nodes at their logic
    levels (ill-conditioned states: FAx1 A=B=CI=1 with its off PMOS stacks). The solution is the same
    operating point. A vector that fails under every attempt is settled by a power-up transient
    (decks/tran_leakage.sp; AOI22xp5_R 0000 at tt_0p30v_m55c); one that does not settle raises.
    """
    netlist = write_netlist(net, tag)
    vectors = list(itertools.product((0, 1), repeat=len(net.inputs)))
    chunks = [vectors[s:s + COPIES_PER_DECK] for s in range(0, len(vectors), COPIES_PER_DECK)]
    name = f"{net.name}/{corner.name}/leakage"
    res = run_jobs([_leak_job(net, corner, netlist, c, OP_OPTIONS[0], f"{name}/{k}") for k, c in enumerate(chunks)],
                   n_jobs, strict=False)
    solved: list[tuple[list[tuple[int, ...]], list[LeakageState]]] = []
    single = []
    for c, r in zip(chunks, res):
        states = None if isinstance(r, SimulationError) else _states(net, c, r, corner.vdd_v)
        if states is None:
            single += [[v] for v in c]
        else:
            solved.append((c, states))
    def attempt(opts: str, ns: bool = False, dc_only: bool = True, suffix: str = "") -> None:
        nonlocal single
        rr = run_jobs([_leak_job(net, corner, netlist, c, opts, f"{name}/{''.join(map(str, c[0]))}{suffix}", ns, dc_only)
                       for c in single], n_jobs, strict=False)
        left = []
        for c, r in zip(single, rr):
            states = None if isinstance(r, SimulationError) else _states(net, c, r, corner.vdd_v)
            if states is None:   # failed, or non-physical (an output off its level, leakage out of 0..1 uW)
                left.append(c)
            else:
                solved.append((c, states))
        single = left
    # then with `.nodeset` of the stage nodes (OA333x1 111011011 and OR5x1 01111 need it)
    for opts, ns in [(o, False) for o in OP_OPTIONS] + [(o, True) for o in OP_OPTIONS]:
        if not single:
            break
        attempt(opts, ns)
    if single:   # Newton, gmin and source stepping failed under every set: ngspice's transient operating point, once,
        # on the set that solves most states; what it gives still meets _states' checks and the outlier check below
        attempt(OPTRAN_OPTIONS, dc_only=False, suffix="/optran")
    if single:   # the .op failed under every option set: the same state settled by a power-up transient
        settled = _settle(net, corner, netlist, [c[0] for c in single], n_jobs, name)
        solved += [(c, [st]) for c, st in zip(single, settled)]
    out = [s for _, states in solved for s in states]
    out = _check_outliers(net, corner, netlist, out, n_jobs, name)
    order = {v: k for k, v in enumerate(vectors)}
    return sorted(out, key=lambda s: order[tuple(v for _, v in s.values[:len(net.inputs)])])


TRAN_LEAK_STOP_S = 1e-3     # power-up transient length: AOI22xp5_R 0100 at ss_0p30v_m55c still moved 1.3 % between
# the last two fifths of a 100 us run, 0.04 % in a 1 ms run (leakage-held nodes, time constants ~100 us)
SETTLE_TOL = 0.01           # the last two fifths of the run agree within this (relative)


def _tran_leak_job(net: CellNetlist, corner: Corner, netlist, vec: tuple[int, ...], label: str) -> Job:
    """Power-up transient of one copy of the cell in state `vec` (decks/tran_leakage.sp)."""
    kit = find_kit()
    card = kit.model_card(corner.process)
    v, t = corner.vdd_v, TRAN_LEAK_STOP_S
    ramp = lambda lvl: f"pwl(0 0 1n {lvl:.6g})"
    conn = {"VDD": "vdd0", "VSS": "0", **{p: f"{p}_0" for p in net.ports if p not in ("VDD", "VSS")}}
    copies = "\n".join([f"VDD0 vdd0 0 {ramp(v)}"] + [f"V{p}_0 {p}_0 0 {ramp(v * b)}" for p, b in zip(net.inputs, vec)]
                        + [f"X0 {' '.join(conn[p] for p in net.ports)} {net.name}"])
    outs = "\n".join(f".measure tran v_{o.lower()} find v({o}_0) at={t:.6g}" for o in net.outputs)
    deck = render_deck("tran_leakage.sp", cell=net.name, vdd=f"{v:.6g}", temp_c=f"{corner.temp_c:g}",
                       state="".join(map(str, vec)), model_card=card, netlist=netlist, copies=copies,
                       tstep=f"{t / 1000:.4g}", tstop=f"{t:.6g}", tmax=f"{t / 200:.4g}", t_late=f"{0.8 * t:.6g}",
                       t_early=f"{0.6 * t:.6g}", out_measures=outs)
    return Job(deck, includes=(card, netlist), label=label, osdi=kit.osdi,
               measures=("i_late", "i_early") + tuple(f"v_{o.lower()}" for o in net.outputs), keep_raw=False)


def _tran_state(net: CellNetlist, vec: tuple[int, ...], r, vdd: float) -> LeakageState:
    """The leakage state of a settled power-up transient; a run that has not settled, ends with an output off
    its logic level, or gives a leakage outside 0..1 uW raises (no default)."""
    ins = dict(zip(net.inputs, vec))
    outs = [(o, switch_eval(net, ins, o)) for o in net.outputs]
    m = r.measures
    p = -m["i_late"] * vdd
    why = ""
    if abs(m["i_late"] / m["i_early"] - 1) > SETTLE_TOL:
        why = f"not settled: supply current {m['i_early']:.4g} A then {m['i_late']:.4g} A"
    elif any(abs(m[f"v_{o.lower()}"] - b * vdd) > 0.1 * vdd for o, b in outs):
        why = "an output is off its logic level at the end"
    elif not 0.0 < p < 1e-6:
        why = f"leakage {p:.4g} W outside 0..1 uW"
    if why:
        raise SimulationError(r.label, f"power-up leakage transient: {why}", r.dir / "deck.sp", "")
    return LeakageState(tuple(ins.items()) + tuple(outs), p, r.key)


def _settle(net: CellNetlist, corner: Corner, netlist, vecs: list[tuple[int, ...]], n_jobs: int | None,
            name: str) -> list[LeakageState]:
    """Leakage of each state in `vecs` from its power-up transient, in order; a failed run raises with its deck."""
    rr = run_jobs([_tran_leak_job(net, corner, netlist, v, f"{name}/{''.join(map(str, v))}/tran") for v in vecs],
                  n_jobs, strict=False)
    for r in rr:
        if isinstance(r, SimulationError):
            raise r
    return [_tran_state(net, v, r, corner.vdd_v) for v, r in zip(vecs, rr)]


OUTLIER = 100.0   # a state leaking more than this times the cell's median is re-solved by the transient


def _check_outliers(net: CellNetlist, corner: Corner, netlist, states: list[LeakageState], n_jobs: int | None,
                    name: str) -> list[LeakageState]:
    """States whose .op leakage lies OUTLIER x above the median of the cell are settled again by the power-up
    transient, whose value replaces theirs. Seen: AOI22xp5_R A1 A2 !B1 B2 at tt_0p30v_m55c, 5.3e-8 W from an
    .op that "converged" under the last option sets, against 1e-13 W at -40 C; states across the cell spread
    by < 10x at -40 and 25 C, so 100x flags only such points (a false flag only costs one transient)."""
    med = float(np.median([s.power_w for s in states]))
    bad = [k for k, s in enumerate(states) if s.power_w > OUTLIER * med]
    if not bad:
        return states
    vecs = [tuple(v for _, v in states[k].values[:len(net.inputs)]) for k in bad]
    out = list(states)
    for k, st in zip(bad, _settle(net, corner, netlist, vecs, n_jobs, name)):
        out[k] = st
    return out


def _states(net: CellNetlist, chunk: list[tuple[int, ...]], r, vdd: float) -> list[LeakageState] | None:
    """Leakage states of a solved deck, or None if its operating point is not physical: an output more
    than 10 % of VDD off its logic level, or a leakage outside 0..1 uW (OR5x1 01111 once "converged"
    to -4e23 W under reltol 1e-3 and a nodeset)."""
    plot = r.raw.plot("operating")
    out = []
    for k, vec in enumerate(chunk):
        ins = dict(zip(net.inputs, vec))
        outs = [(o, switch_eval(net, ins, o)) for o in net.outputs]
        for o, v in outs:
            if abs(float(np.real(plot[f"v({o.lower()}_{k})"][0])) - v * vdd) > 0.1 * vdd:
                return None
        p = -float(np.real(plot[f"i(vdd{k})"][0])) * vdd
        if not 0.0 < p < 1e-6:
            return None
        out.append(LeakageState(tuple(ins.items()) + tuple(outs), p, r.key))
    return out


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
