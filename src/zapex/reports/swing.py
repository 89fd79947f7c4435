"""Rail-to-rail check from DC transfer curves (decks/dc_transfer.sp).

Criterion: with the input swept 0..VDD (side inputs sensitising), the output reaches <= 10 % and
>= 90 % of VDD at the input's two ends, and the largest |dVout/dVin| near the switching point
(where Vout crosses VDD/2) exceeds 1. Leakage: |I(VDD)| at the input's low end.
"""
from __future__ import annotations

import numpy as np

from ..cells.netlist import load_cell, write_netlist
from ..kit import find_kit
from ..predict.topology import sensitising_states
from ..sim import Job, RunResult, render_deck

CELLS = ("INVx1", "NAND2xp33", "NOR3xp33", "AOI22xp5", "OAI211xp5", "XOR2xp5", "BUFx4")


def transfer_job(cell: str, vdd: float, temp_c: float, process: str = "tt") -> Job:
    kit = find_kit()
    card = kit.model_card(process)
    net = load_cell(cell)
    path = write_netlist(net)
    pin = net.inputs[0]
    side = sensitising_states(net, pin)[0]
    deck = render_deck("dc_transfer.sp", cell=cell, pin=pin, vdd=vdd, temp_c=temp_c, model_card=card,
                       netlist=path, side_sources="\n".join(f"V_{p} {p} 0 {vdd * v}" for p, v in side.items()),
                       ports=" ".join(net.ports), out=net.outputs[0], vstep=f"{vdd / 400:.6g}")
    return Job(deck, (card, path), f"transfer {cell} {vdd}V {temp_c}C", osdi=kit.osdi)


def swing_metrics(res: RunResult, cell: str, vdd: float) -> dict:
    net = load_cell(cell)
    p = res.raw.plot()
    vin = np.real(p[f"v({net.inputs[0].lower()})"])
    vout = np.real(p[f"v({net.outputs[0].lower()})"])
    idd = np.abs(np.real(p["i(vdd)"]))
    lo, hi = min(vout[0], vout[-1]), max(vout[0], vout[-1])
    gain = np.abs(np.gradient(vout, vin))
    k = int(np.argmin(np.abs(vout - vdd / 2)))
    win = slice(max(0, k - 5), k + 6)
    g = float(gain[win].max())
    ok = lo <= 0.1 * vdd and hi >= 0.9 * vdd and g > 1.0
    return dict(vout_low_frac=lo / vdd, vout_high_frac=hi / vdd, gain=g, switches=bool(ok),
                leak_a=float(idd[0]), key=res.key)
