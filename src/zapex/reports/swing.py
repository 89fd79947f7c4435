"""Rail-to-rail check from transfer curves: DC sweep (decks/dc_transfer.sp), slow transient ramp where
the DC sweep finds no operating point (decks/tran_transfer.sp).

Criterion: with the input swept 0..VDD (side inputs sensitising), the output reaches <= 10 % and
>= 90 % of VDD at the input's two ends, and the largest |dVout/dVin| near the switching point
(where Vout crosses VDD/2) exceeds 1. Leakage: |I(VDD)| at the input's low end.
"""
from __future__ import annotations

import numpy as np

from ..cells.netlist import load_cell, write_netlist
from ..kit import find_kit
from ..predict.topology import evaluate, sensitising_states
from ..sim import Job, RunResult, render_deck, run_jobs
from ..sim.refine import source_level
from ..sim.runner import SimulationError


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


RAMP_S_AT_0P7V = 1e-6   # first transient ramp length at 0.70 V: ~1e5 gate delays; x e per 0.1 V less
RAMP_POINTS = 2000       # maximum step = ramp / RAMP_POINTS (input resolution VDD / 2000)
RAMP_SLOW = (1, 10, 100, 1000, 10000)   # ramps tried in turn, each 10x slower than the last
RAMP_TOL_FRAC = 0.005    # quasi-static when the switching voltage moves < 0.5 % of VDD over a 10x slower ramp


def ramp_time(vdd: float, slow: float = 1.0) -> float:
    """Quasi-static ramp length (s) for a transfer curve at `vdd`; `slow` stretches it (the 10x check)."""
    return slow * RAMP_S_AT_0P7V * float(np.exp((0.7 - vdd) / 0.1))


def transfer_tran_job(cell: str, vdd: float, temp_c: float, process: str = "tt", slow: float = 1.0,
                      power_up: bool = False) -> Job:
    """Transfer curve of `cell` by a slow transient ramp of its first input (side inputs sensitising).

    power_up=True is for when ngspice finds no initial operating point: every source starts at 0 V
    (a trivial operating point) and the supply and side inputs rise during a hold as long as the ramp,
    a continuation in time, before the input ramp starts.
    """
    kit = find_kit()
    card = kit.model_card(process)
    net = load_cell(cell)
    path = write_netlist(net)
    pin, out = net.inputs[0], net.outputs[0]
    side = sensitising_states(net, pin)[0]
    t_ramp = ramp_time(vdd, slow)
    t_hold = t_ramp if power_up else 0.0
    level = source_level(t_hold)
    deck = render_deck("tran_transfer.sp", cell=cell, pin=pin, vdd=vdd, temp_c=temp_c, model_card=card,
                       netlist=path, side_sources="\n".join(f"V_{p} {p} 0 {level(vdd * v)}" for p, v in side.items()),
                       ports=" ".join(net.ports), out=out, v_start=0, v_stop=vdd, vdd_source=level(vdd),
                       t_ramp=f"{t_ramp:.6g}", t_hold=f"{t_hold:.6g}", t_end=f"{t_hold + t_ramp:.6g}",
                       t_step=f"{t_ramp / RAMP_POINTS:.6g}",
                       start_note="power-up: all sources from 0 V, supply and side inputs rise during the hold"
                       if power_up else "DC operating point at input 0")
    return Job(deck, (card, path), f"transfer-tran {cell} {vdd}V {temp_c}C x{slow:g}{' power-up' if power_up else ''}",
               osdi=kit.osdi)


def transfer_curve(res: RunResult, cell: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(vin, vout, |I(VDD)|) of a DC or transient transfer run, in increasing vin."""
    net = load_cell(cell)
    p = res.raw.plot()
    vin = np.real(p[f"v({net.inputs[0].lower()})"])
    vout = np.real(p[f"v({net.outputs[0].lower()})"])
    idd = np.abs(np.real(p["i(vdd)"]))
    if vin[0] > vin[-1]:                     # downward sweep: put it in increasing order
        vin, vout, idd = vin[::-1], vout[::-1], idd[::-1]
    start = int(np.nonzero(vin > vin[0])[0][0]) - 1 if np.any(vin > vin[0]) else 0
    return vin[start:], vout[start:], idd[start:]   # a transient's hold before the ramp left out


def switching_voltage(vin: np.ndarray, vout: np.ndarray, vdd: float) -> float:
    """Input voltage where the output crosses VDD/2 (nan if it never does)."""
    s = np.sign(vout - vdd / 2)
    k = np.nonzero(s[:-1] * s[1:] <= 0)[0]
    if not len(k):
        return float("nan")
    i = int(k[0])
    return float(np.interp(vdd / 2, sorted((vout[i], vout[i + 1])),
                           (vin[i], vin[i + 1]) if vout[i] < vout[i + 1] else (vin[i + 1], vin[i])))


def swing_metrics(res: RunResult, cell: str, vdd: float) -> dict:
    net = load_cell(cell)
    vin, vout, idd = transfer_curve(res, cell)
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
                leak_a=float(idd[0]), v_switch=switching_voltage(vin, vout, vdd), key=res.key)


Item = tuple[str, str, float, float]   # (flavour, cell kind, temp_c, vdd_v)


def tran_transfer_table(items: list[Item], process: str, jobs: int) -> dict[int, dict]:
    """Transfer metrics by slow transient ramps, made 10x slower until quasi-static (RAMP_TOL_FRAC).

    Returns per item index the metrics of the slower of the last two ramps plus `ramp_s`, or
    {'failed': reason} when a ramp fails or no pair of ramps in RAMP_SLOW agrees.
    """
    cell = lambda k: f"{items[k][1]}_ASAP7_75t_{items[k][0]}"
    power_up: set[int] = set()
    job = lambda k, s: transfer_tran_job(cell(k), items[k][3], items[k][2], process, s, power_up=k in power_up)
    out: dict[int, dict] = {}
    prev: dict[int, dict] = {}
    todo = list(range(len(items)))
    for slow in RAMP_SLOW:
        if not todo:
            break
        res = run_jobs([job(k, slow) for k in todo], jobs, strict=False)
        retry = [k for k, r in zip(todo, res) if isinstance(r, SimulationError) and k not in power_up and k not in prev]
        if retry:    # no initial operating point: power the cell up from 0 V instead
            power_up.update(retry)
            again = dict(zip(retry, run_jobs([job(k, slow) for k in retry], jobs, strict=False)))
            res = [again.get(k, r) for k, r in zip(todo, res)]
        left = []
        for k, r in zip(todo, res):
            vdd = items[k][3]
            try:
                if isinstance(r, SimulationError):
                    raise ValueError(f"transient ramp x{slow}{' power-up' if k in power_up else ''}: {r.reason} "
                                     f"(deck {r.deck_path})")
                m = dict(swing_metrics(r, cell(k), vdd), ramp_s=ramp_time(vdd, slow), power_up=k in power_up)
            except ValueError as exc:
                out[k] = {"failed": str(exc)}
                continue
            p = prev.get(k)
            if p is not None and p["switches"] == m["switches"] and (
                    abs(p["v_switch"] - m["v_switch"]) < RAMP_TOL_FRAC * vdd
                    or (np.isnan(p["v_switch"]) and np.isnan(m["v_switch"]))):
                out[k] = m
            else:
                prev[k] = m
                left.append(k)
        todo = left
    for k in todo:
        out[k] = {"failed": f"transient ramps up to x{RAMP_SLOW[-1]} not quasi-static (switching voltage still moves "
                            f"> {100 * RAMP_TOL_FRAC:g} % of VDD per 10x slower ramp)"}
    return out
