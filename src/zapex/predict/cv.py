"""C-V data from ngspice AC runs: device gate capacitance vs bias, cell node capacitance vs voltage.

C = Im(I)/(2 pi f) of the AC current through the DC source that holds the probed node, one AC
point per bias (`decks/cv_bias.sp`, quasi-static at 1 MHz). Cells are written flat (every node
addressable) so that internal stage outputs (BUFx4's AN, XOR2's NOR node) can be probed too.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..cells.netlist import CellNetlist
from ..kit import find_kit
from ..sim import Job, RunResult, render_deck

FREQ_HZ = 1e6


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
    return "\n".join(lines)


def _bias_list(v: np.ndarray) -> str:
    return " ".join(f"{x:.6g}" for x in v)


def node_cv_job(net: CellNetlist, node: str, state: dict[str, float], vdd: float, temp_c: float,
                v_bias: np.ndarray, process: str = "tt") -> Job:
    """AC job: capacitance of `node` against its voltage, other listed nodes held at `state` (V)."""
    kit = find_kit()
    card = kit.model_card(process)
    fixed = {**state, node: float(v_bias[0])}
    deck = render_deck("cv_bias.sp", title=f"C({node}) of {net.name} state {state} VDD={vdd}",
                       model_card=card, netlist_include="", temp_c=temp_c,
                       circuit=flat_circuit(net, vdd, fixed, ac_node=node), bias_list=_bias_list(v_bias),
                       bias_source=_src(node), freq_hz=f"{FREQ_HZ:g}", saves=f"i({_src(node)})")
    return Job(deck, (card,), f"cv {net.name} {node} {temp_c}C {vdd}V", osdi=kit.osdi)


def miller_job(net: CellNetlist, trigger: str, out: str, state: dict[str, float], v_out: float, vdd: float,
               temp_c: float, v_in: np.ndarray, process: str = "tt") -> Job:
    """AC job: AC 1 on the trigger input at each bias in v_in, output held at v_out; the
    imaginary current through the output's source is the trigger-to-output capacitance."""
    kit = find_kit()
    card = kit.model_card(process)
    fixed = {**state, trigger: float(v_in[0]), out: v_out}
    deck = render_deck("cv_bias.sp", title=f"Cm {trigger}->{out} of {net.name} VDD={vdd}",
                       model_card=card, netlist_include="", temp_c=temp_c,
                       circuit=flat_circuit(net, vdd, fixed, ac_node=trigger), bias_list=_bias_list(v_in),
                       bias_source=_src(trigger), freq_hz=f"{FREQ_HZ:g}", saves=f"i({_src(out)})")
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


def capacitances(res: RunResult, src: str) -> np.ndarray:
    """|Im(I)|/(2 pi f) of source `src`, one value per AC plot (bias) in the raw file."""
    out = []
    for p in res.raw.plots:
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
