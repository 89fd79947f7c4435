"""Rail-to-rail check from DC transfer curves (decks/dc_transfer.sp).

Criterion: with the input swept 0..VDD (side inputs sensitising), the output reaches <= 10 % and
>= 90 % of VDD at the input's two ends, and the largest |dVout/dVin| near the switching point
(where Vout crosses VDD/2) exceeds 1. Leakage: |I(VDD)| at the input's low end.
"""
from __future__ import annotations

import numpy as np

from ..cells.netlist import load_cell, write_netlist
from ..kit import find_kit
from ..predict.topology import evaluate, sensitising_states
from ..sim import Job, RunResult, render_deck


# (op options, sweep upwards?) tried in order until the DC solution is physical
VARIANTS = (("* default operating point", True), (".option noopiter", True), (".option noopiter", False),
            ("* default operating point", False))


def transfer_job(cell: str, vdd: float, temp_c: float, process: str = "tt", variant: int = 0) -> Job:
    kit = find_kit()
    card = kit.model_card(process)
    net = load_cell(cell)
    path = write_netlist(net)
    pin = net.inputs[0]
    side = sensitising_states(net, pin)[0]
    opt, up = VARIANTS[variant]
    deck = render_deck("dc_transfer.sp", cell=cell, pin=pin, vdd=vdd, temp_c=temp_c, model_card=card,
                       netlist=path, side_sources="\n".join(f"V_{p} {p} 0 {vdd * v}" for p, v in side.items()),
                       ports=" ".join(net.ports), out=net.outputs[0], op_options=opt,
                       v_start=0 if up else vdd, v_stop=vdd if up else 0,
                       vstep=f"{(1 if up else -1) * vdd / 400:.6g}")
    return Job(deck, (card, path), f"transfer {cell} {vdd}V {temp_c}C", osdi=kit.osdi)


def swing_metrics(res: RunResult, cell: str, vdd: float) -> dict:
    net = load_cell(cell)
    p = res.raw.plot()
    vin = np.real(p[f"v({net.inputs[0].lower()})"])
    vout = np.real(p[f"v({net.outputs[0].lower()})"])
    idd = np.abs(np.real(p["i(vdd)"]))
    if vin[0] > vin[-1]:                     # downward sweep: put it in increasing order
        vin, vout, idd = vin[::-1], vout[::-1], idd[::-1]
    if not np.all(np.isfinite(vout)) or vout.min() < -0.05 * vdd or vout.max() > 1.05 * vdd:
        raise ValueError(f"{cell} {vdd} V: non-physical DC solution (v(out) {vout.min():.3g}..{vout.max():.3g} V) "
                         f"in run {res.key[:12]}")
    # a static CMOS cell's DC output cannot sit at the opposite rail of its logic value: if an
    # end does (seen: BUFx4 at 100 % of VDD for input 0), the solver kept a wrong branch
    pin = net.inputs[0]
    side = sensitising_states(net, pin)[0]
    want = [evaluate(net, {**side, pin: b})[net.outputs[0]] for b in (0, 1)]
    wrong = [(w == 1 and y < 0.1 * vdd) or (w == 0 and y > 0.9 * vdd) for w, y in zip(want, (vout[0], vout[-1]))]
    if any(wrong):
        raise ValueError(f"{cell} {vdd} V: DC solution at the opposite rail of its logic value at an input end "
                         f"(v(out) {vout[0]:.3g} / {vout[-1]:.3g} V) in run {res.key[:12]}")
    lo, hi = min(vout[0], vout[-1]), max(vout[0], vout[-1])
    gain = np.abs(np.gradient(vout, vin))
    k = int(np.argmin(np.abs(vout - vdd / 2)))
    win = slice(max(0, k - 5), k + 6)
    g = float(gain[win].max())
    ok = lo <= 0.1 * vdd and hi >= 0.9 * vdd and g > 1.0
    return dict(vout_low_frac=lo / vdd, vout_high_frac=hi / vdd, gain=g, switches=bool(ok),
                leak_a=float(idd[0]), key=res.key)
