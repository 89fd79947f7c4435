"""C-V data from ngspice AC runs: device gate capacitance vs bias, cell node capacitance vs voltage.

C = Im(I)/(2 pi f) of the AC current through the DC source that holds the probed node, one AC
point per bias (`decks/cv_bias_op.sp`, quasi-static at 1 MHz). Cells are written flat (every node
addressable) so that internal stage outputs (BUFx4's AN, XOR2's NOR node) can be probed too.

Each bias's operating point is written beside its AC point and checked (`check_operating_points`): ngspice can
report convergence on a point off the circuit's branch, where a device's current has run away (seen: 7.8e6 A
through VDD of BUFx4_R at ff 0.77 V 0 C with a stage output left floating); such a bias is a failed run, never
a capacitance.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..cells.netlist import CellNetlist, parasitic_caps
from ..kit import find_kit
from ..sim import Job, RunResult, render_deck

FREQ_HZ = 1e6
I_PER_FIN_BOUND = 1e-3
"""A, per fin of the cell: no DC source of a C-V deck may carry more. Measured: a kit fin's largest current in the
device tables is 67 uA (nmos_slvt, ff, -55 C, |VGS| = |VDS| = 0.70 V); BUFx4_R's C-V decks at ff 0.77 V 0 C peak
at 0.68 mA over its 28 fins; a runaway operating point carries 1e6 A and more."""


def _src(node: str) -> str:
    return f"Vn_{node}"


def flat_circuit(net: CellNetlist, vdd: float, fixed: dict[str, float], ac_node: str | None = None,
                 omit: tuple[str, ...] = ()) -> str:
    """The cell's transistors as top-level N-instances, a DC source on every node in `fixed`
    (AC 1 on `ac_node`), rails VDD/VSS; nodes in `omit` get no source (the deck adds one)."""
    lines = [f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    for node, v in fixed.items():
        if node in omit or node in ("VDD", "VSS"):
            continue
        ac = " ac 1" if node == ac_node else ""
        lines.append(f"{_src(node)} {node} 0 dc {v:.6g}{ac}")
    for t in net.transistors:
        nm = "N" + (t.name[1:] if t.name[:1].upper() == "M" else t.name)
        lines.append(f"{nm} {t.drain} {t.gate} {t.source} {t.bulk} {t.model} l={t.l} nfin={t.nfin}")
    # the extracted netlist's wiring capacitance on the CDL's nets (none for a plain netlist): without it the
    # prediction missed the extracted cells' direct transients by -11 to -21 % (INVx1 and NAND2xp33, tt, 0.15-0.70 V)
    caps, _ = parasitic_caps(net)
    lines += [f"Cpar{k} {a} {b} {c:.6g}" for k, ((a, b), c) in enumerate(sorted(caps.items()))]
    return "\n".join(lines)


def _bias_list(v: np.ndarray) -> str:
    return " ".join(f"{x:.6g}" for x in v)


def _op_saves(fixed: dict[str, float], omit: tuple[str, ...] = ()) -> str:
    """The currents of every DC source of a flat circuit (`flat_circuit`), for the operating-point check."""
    return " ".join(["i(VDD)", "i(VSS)"] + [f"i({_src(n)})" for n in fixed if n not in omit + ("VDD", "VSS")])


def node_cv_job(net: CellNetlist, node: str, state: dict[str, float], vdd: float, temp_c: float,
                v_bias: np.ndarray, process: str = "tt") -> Job:
    """AC job: capacitance of `node` against its voltage, other listed nodes held at `state` (V)."""
    kit = find_kit()
    card = kit.model_card(process)
    fixed = {**state, node: float(v_bias[0])}
    deck = render_deck("cv_bias_op.sp", title=f"C({node}) of {net.name} state {state} VDD={vdd}",
                       model_card=card, temp_c=temp_c,
                       circuit=flat_circuit(net, vdd, fixed, ac_node=node), bias_list=_bias_list(v_bias),
                       bias_source=_src(node), freq_hz=f"{FREQ_HZ:g}", saves=f"i({_src(node)})",
                       op_saves=_op_saves(fixed))
    return Job(deck, (card,), f"cv {net.name} {node} {temp_c}C {vdd}V", osdi=kit.osdi)


def miller_job(net: CellNetlist, trigger: str, out: str, state: dict[str, float], v_out: float, vdd: float,
               temp_c: float, v_in: np.ndarray, process: str = "tt") -> Job:
    """AC job: AC 1 on the trigger input at each bias in v_in, output held at v_out; the
    imaginary current through the output's source is the trigger-to-output capacitance."""
    kit = find_kit()
    card = kit.model_card(process)
    fixed = {**state, trigger: float(v_in[0]), out: v_out}
    deck = render_deck("cv_bias_op.sp", title=f"Cm {trigger}->{out} of {net.name} VDD={vdd}",
                       model_card=card, temp_c=temp_c,
                       circuit=flat_circuit(net, vdd, fixed, ac_node=trigger), bias_list=_bias_list(v_in),
                       bias_source=_src(trigger), freq_hz=f"{FREQ_HZ:g}", saves=f"i({_src(out)})",
                       op_saves=_op_saves(fixed))
    return Job(deck, (card,), f"cm {net.name} {trigger}->{out} {temp_c}C {vdd}V", osdi=kit.osdi)


def gate_cv_job(device: str, temp_c: float, v_bias: np.ndarray, vds: float = 0.0, process: str = "tt") -> Job:
    """AC job: gate capacitance Cgg of one fin of `device` against |VGS| at |VDS|."""
    kit = find_kit()
    card = kit.model_card(process)
    s = -1.0 if device.startswith("pmos") else 1.0
    circuit = f"N1 d g 0 0 {device} l=20n nfin=1\nVn_g g 0 dc 0 ac 1\nVn_d d 0 {s * vds:.6g}"
    deck = render_deck("cv_bias.sp", title=f"Cgg {device} VDS={vds}", model_card=card, netlist_include="",
                       temp_c=temp_c, circuit=circuit, bias_list=_bias_list(s * np.asarray(v_bias)),
                       bias_source="Vn_g", freq_hz=f"{FREQ_HZ:g}", saves="i(Vn_g)")
    return Job(deck, (card,), f"cgg {device} {temp_c}C", osdi=kit.osdi)


def _branch(plot, src: str) -> np.ndarray:
    for name in (f"i({src})", f"{src}#branch", f"{src.lower()}#branch"):
        if name in plot:
            return plot[name]
    raise KeyError(f"no current of {src} in plot (have {plot.names})")


def check_operating_points(res: RunResult, i_bound: float) -> None:
    """RuntimeError when any bias's operating point drives more than `i_bound` (A) through a DC source: a point
    off the circuit's branch that ngspice reported as converged (`I_PER_FIN_BOUND`)."""
    ops = [p for p in res.raw.plots if p.plotname.lower().startswith("operating point")]
    if not ops:
        raise RuntimeError(f"C-V run {res.key[:12]}: no operating-point plots to check")
    for k, p in enumerate(ops):
        for name in (n for n in p.names if n.lower().startswith("i(") or n.lower().endswith("#branch")):
            i = float(np.max(np.abs(np.real(p[name]))))
            if not np.isfinite(i) or i > i_bound:
                raise RuntimeError(f"C-V run {res.key[:12]}: operating point {k} off the circuit's branch: |{name}| = "
                                   f"{i:.3g} A > {i_bound:.3g} A (reported converged by ngspice; deck in the cache)")


def current_bound(net: CellNetlist) -> float:
    """The largest DC source current a C-V deck of this cell may carry (A): `I_PER_FIN_BOUND` x its fins."""
    return I_PER_FIN_BOUND * sum(t.nfin for t in net.transistors)


def capacitances(res: RunResult, src: str) -> np.ndarray:
    """|Im(I)|/(2 pi f) of source `src`, one value per AC plot (bias) in the raw file."""
    out = []
    for p in res.raw.plots:
        if not p.plotname.lower().startswith("ac"):
            continue
        i = _branch(p, src)[0]
        out.append(abs(np.imag(i)) / (2 * np.pi * FREQ_HZ))
    return np.array(out)


@dataclass(frozen=True)
class CV:
    v: np.ndarray
    c: np.ndarray
    key: str

    def at(self, v: np.ndarray) -> np.ndarray:
        return np.interp(v, self.v, self.c)

    def charge(self, v0: float, v1: float) -> float:
        """Integral of C dV from v0 to v1 (C)."""
        g = np.linspace(v0, v1, 201)
        return float(np.trapezoid(self.at(g), g))


def node_cv(res: RunResult, node: str, v_bias: np.ndarray) -> CV:
    return CV(np.asarray(v_bias, float), capacitances(res, _src(node)), res.key)


def charge_job(net: CellNetlist, node: str, state: dict[str, float], vdd: float, temp_c: float,
               t_ramp: float = 200e-12, process: str = "tt") -> Job:
    """Transient charge check: the node ramped 0 -> VDD by a source, inputs at `state`."""
    kit = find_kit()
    card = kit.model_card(process)
    deck = render_deck("cv_tran_charge.sp", title=f"Q({node}) of {net.name} {state}", model_card=card,
                       temp_c=temp_c, circuit=flat_circuit(net, vdd, state, omit=(node,)), vdd=vdd,
                       probe_source=_src(node), probe_node=node, t_ramp=f"{t_ramp:g}",
                       dc_step=f"{vdd / 400:g}", tstep=f"{t_ramp / 2000:g}")
    return Job(deck, (card,), f"charge {net.name} {node} {temp_c}C", osdi=kit.osdi)


def transient_charge(res: RunResult, node: str) -> float:
    """Q = integral (i_tran - i_dc(v)) dt over the ramp, sign: charge delivered into the node."""
    dc, tr = res.raw.plots[0], res.raw.plots[1]
    src = _src(node)
    v_dc, i_dc = np.real(dc[f"v({node})"]) if f"v({node})" in dc else np.real(dc[node]), np.real(_branch(dc, src))
    t = np.real(tr["time"])
    v_t = np.real(tr[f"v({node})"]) if f"v({node})" in tr else np.real(tr[node])
    i_t = np.real(_branch(tr, src))
    # ngspice's source current is positive flowing into the + terminal from the circuit: charge
    # delivered into the node is -i.
    return float(-np.trapezoid(i_t - np.interp(v_t, v_dc, i_dc), t))
