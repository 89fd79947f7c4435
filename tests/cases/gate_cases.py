"""For every gate of zapex.gates: a case just inside its limit (must pass) and one just past it (must fail), for
each side and kind, built from real outputs (tests/cases/gates/, cut from a `make run`) scaled or moved
just enough. Each case goes through the same function the stage uses to measure the figure.

Regenerate reports/gates.md: `.venv/bin/python tests/cases/gate_cases.py > reports/gates.md`.
"""
from __future__ import annotations

import csv
import sys
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path
from typing import Callable

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
FIX = ROOT / "tests" / "cases" / "gates"
if str(ROOT / "src") not in sys.path:
    sys.path.insert(0, str(ROOT / "src"))

from zapex.corners import parse_corner_name                      # noqa: E402
from zapex.gates.catalogue import GATES, shipped_gate                           # noqa: E402
from zapex.gates.core import Figure                               # noqa: E402
from zapex.gates.figures import heldout_figures, median_abs, playback_reach_figures, predict_figures  # noqa: E402
from zapex.liberty import against_shipped as A                    # noqa: E402
from zapex.liberty import replay as R                             # noqa: E402
from zapex.liberty import sanity as S                             # noqa: E402
from zapex.liberty import verify as V                             # noqa: E402
from zapex.verify import design as D                              # noqa: E402

CORNER = "tt_0p70v_25c"
LOW = "tt_0p30v_25c"
JUST = 0.02        # a case lands within 2 % of the limit (relative), on its side
SIDES = {"high": +1, "low": -1}


@dataclass(frozen=True)
class Case:
    gate: str
    side: str          # 'high' (too high / too slow / too late) or 'low'
    kind: str          # what entry or quantity: delay, transition, power, capacitance, constraint, ...
    inside: bool       # True: just inside (must pass); False: just past (must fail)
    how: str           # what was scaled or moved, from which real output
    make: Callable[[], Figure]


def _read(name: str) -> list[dict]:
    with (FIX / name).open() as fh:
        return list(csv.DictReader(fh))


def _bisect(f: Callable[[float], float], lo: float, hi: float, target: float, n: int = 60) -> float:
    """x in [lo, hi] with f(x) = target, f increasing from lo to hi (a count of halvings, not a tolerance)."""
    flo = f(lo)
    for _ in range(n):
        mid = 0.5 * (lo + hi)
        if (f(mid) < target) == (flo < target):
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def _targets(gate, inside: bool) -> float:
    """The value a case aims at: 2 % inside or past the limit (an upper limit: below / above it)."""
    lim = gate.limit
    return lim * (1 - JUST) if inside == gate.upper else lim * (1 + JUST)


# ------------------------------------------------------------------ shipped: the fixture library scaled per kind
@lru_cache(maxsize=None)
def shipped_entries() -> tuple:
    return tuple(A.compare_library(FIX / f"lib_{CORNER}.lib", "tt"))


def _item_at(entries: list, target: float, side: str) -> list:
    """One item's entries moved so that its median |error| equals `target`, ZAPEX above ('high') or below the kit."""
    kind = entries[0].kind
    sign = lambda x: float(np.median([e.err for e in A.moved(entries, x, kind)]))   # noqa: E731
    centre = _bisect(sign, -0.99, 3.0, 0.0)       # the move that puts the signed median at zero
    far = centre + (1.0 if side == "high" else -0.9 * (1 + centre) if kind not in A.RELATIVE_TO_PEAK else -1.0)
    med = lambda x: median_abs(e.err for e in A.moved(entries, x, kind))   # noqa: E731
    x = _bisect(med, centre, far, target) if side == "high" else _bisect(lambda y: -med(y), far, centre, -target)
    return A.moved(entries, x, kind)


def shipped_items(kind: str) -> dict[tuple, list]:
    """The fixture library's entries of one kind per judged item (cell, what)."""
    out: dict[tuple, list] = {}
    for e in shipped_entries():
        if e.kind == kind:
            out.setdefault(A.item_of(e), []).append(e)
    return out


def centred(entries: list) -> list:
    """An item's entries moved so that their signed median is zero (the item's own spread stays)."""
    kind = entries[0].kind
    x = _bisect(lambda y: float(np.median([e.err for e in A.moved(entries, y, kind)])), -0.99, 3.0, 0.0)
    return A.moved(entries, x, kind)


def tightened(entries: list, to: float) -> list:
    """An item's entries with every error scaled down so that their median |error| is at most `to` (the fixture
    library is from plain netlists: some items spread past the extracted netlists' 10 % however they are moved)."""
    m = median_abs(e.err for e in entries)
    if m <= to:
        return entries
    k = to / m
    if entries[0].kind in A.RELATIVE_TO_PEAK:
        return [replace(e, zapex=e.shipped + e.err * k * e.scale) for e in entries]
    return [replace(e, zapex=e.shipped * (1 + e.err * k)) for e in entries]


def _shipped_case(kind: str, side: str, inside: bool, netlists: str = "extracted") -> Figure:
    """A written library from `netlists`: every item of the kind centred on the kit's values (its spread at most a
    quarter of the bound), one (the first) moved to just inside / just past that netlists' bound; the figure is the
    largest item median over what is written."""
    items = shipped_items(kind)
    first = sorted(items)[0]
    g = shipped_gate(kind, netlists)
    rows = [e for k in sorted(items) if k != first for e in centred(tightened(items[k], g.limit / 4))]
    rows += _item_at(tightened(items[first], g.limit / 4), _targets(g, inside), side)
    return next(f for f in A.written_figures(rows, CORNER, netlists) if f.gate.name == g.name)


# ------------------------------------------------------------------ devices: real rows, the worst moved to the limit
def _device_figures(params: list[dict], acmx: list[dict], flavours=("R", "L", "SL")) -> list[Figure]:
    """The devices stage's own gate step on (real, then moved) rows of params.csv and params_acmx.csv."""
    import pandas as pd
    from zapex.devices.stage import device_gates
    temps = tuple(sorted({float(r["temp_c"]) for r in params}))
    conv = lambda rows: pd.DataFrame([dict(r, fit_converged=r["fit_converged"] in ("True", "1", "true"))  # noqa: E731
                                      for r in rows]).astype({"temp_c": float, "heldout_max_err_pct": float})
    return device_gates(conv(params), conv(acmx), ("tt",), flavours, {"tt": temps})


def _heldout_case(gate_name: str, inside: bool) -> Figure:
    """The real tt rows; every row over the bound put back to its value at the bound's 0.9 (so that the case
    tests the one row moved), then the worst row moved to 0.98 / 1.02 x the bound."""
    g = GATES[gate_name]
    rows = {"params": [dict(r) for r in _read("params_tt.csv")], "acmx": [dict(r) for r in _read("params_acmx_tt.csv")]}
    key = "params" if gate_name.endswith("4pm") else "acmx"
    for r in rows[key]:
        r["heldout_max_err_pct"] = min(float(r["heldout_max_err_pct"]), 90 * g.limit)
    worst = max(rows[key], key=lambda r: float(r["heldout_max_err_pct"]))
    worst["heldout_max_err_pct"] = 100 * _targets(g, inside)
    return next(f for f in _device_figures(rows["params"], rows["acmx"]) if f.gate is g)


def _heldout_point_case(side: str, inside: bool) -> Figure:
    """A held-out point of a LUT (the 4PM of a real row as the 'simulated' current) moved so that the fitted
    4PM sits just inside / past 5 % above ('high') or below ('low') it; the error as zapex.devices.fit computes it."""
    from zapex.devices import fit
    from zapex.devices.lut import Lut
    from zapex.devices import acm
    r = next(x for x in _read("params_tt.csv") if x["device"] == "nmos_rvt" and float(x["temp_c"]) == 25.0)
    p = dict(vt0=float(r["vt0_v"]), i_s=float(r["i_s_a"]), n=float(r["n"]), sigma=float(r["sigma"]))
    vgs, vds = np.linspace(0.1, 0.3, 5), np.linspace(0.05, 0.3, 6)
    G, D = np.meshgrid(vgs, vds, indexing="ij")
    i_d = acm.id_4pm(G, D, p["vt0"], p["i_s"], p["n"], p["sigma"], 25.0)
    e = _targets(GATES["devices.heldout_4pm"], inside) * SIDES[side]
    i_d = i_d.copy()
    i_d[2, 3] /= 1 + e                        # the model is then (1 + e) x the simulated current there
    lut = Lut("nmos_rvt", "tt", 25.0, 1, vgs, vds, i_d, np.zeros_like(i_d), "case", "7nm_TT.pm")
    err = float(np.nanmax(np.abs(fit.rel_err(lut, p))))
    return heldout_figures(GATES["devices.heldout_4pm"], [dict(device="nmos_rvt", process="tt", temp_c=25.0,
                                                              heldout_max_err_pct=100 * err)],
                           {"tt": [("nmos_rvt", 25.0)]})[0]


def _vt0_case(side: str, inside: bool) -> Figure:
    """VT0 of nmos_lvt at 25 C moved to 1 mV above SL ('low' side: L may not fall to SL) or 1 mV below R."""
    rows = [dict(r) for r in _read("params_tt.csv")]
    at = lambda d: next(r for r in rows if r["device"] == d and float(r["temp_c"]) == 25.0)   # noqa: E731
    step = 1e-3 if inside else -1e-3
    v = float(at("nmos_slvt")["vt0_v"]) + step if side == "low" else float(at("nmos_rvt")["vt0_v"]) - step
    at("nmos_lvt")["vt0_v"] = v
    return next(f for f in _device_figures(rows, _read("params_acmx_tt.csv")) if f.gate.name == "devices.vt0_order")


# ------------------------------------------------------------------ playback, prediction, paths: one real row moved
def _ratio_case(gate_name: str, fixture: str, num: str, den: str, side: str, inside: bool,
                scope: str = "corner") -> Figure:
    """Rows of a real CSV within the bound; the first one's numerator set to (1 +- limit(1 +- 2 %)) x denominator."""
    g = GATES[gate_name]
    rows = [dict(r) for r in _read(fixture) if r["rel_err"] not in ("", "nan") and abs(float(r["rel_err"])) < g.limit]
    if scope == "end":
        rows = [r for r in rows if r["stage"] == "end"]
    r = rows[0]
    e = _targets(g, inside) * SIDES[side]
    r[num] = f"{float(r[den]) * (1 + e):.9g}"
    r["rel_err"] = f"{float(r[num]) / float(r[den]) - 1:.9g}"
    if gate_name == "paths.end_to_end":
        res = V.CornerResult(parse_corner_name(CORNER), FIX / f"lib_{CORNER}.lib", path_rows=rows)
        return next(f for f in res.figures() if f.gate.name == gate_name)
    if gate_name == "playback.arcs":   # the card's stated reach: the fixture's cells at the corner
        reach = [dict(cell=c, corner=CORNER) for c in sorted({x["cell"] for x in rows})]
        return playback_reach_figures(reach, rows, [CORNER])[0]
    return predict_figures(rows, [CORNER])[0]


# ------------------------------------------------------------------ verify: a CornerResult holding the moved value
def _result(corner: str = CORNER, **kw) -> V.CornerResult:
    res = V.CornerResult(parse_corner_name(corner), FIX / f"lib_{corner}.lib")
    for k, v in kw.items():
        setattr(res, k, v)
    return res


def _fig(res: V.CornerResult, gate: str) -> Figure:
    return next(f for f in res.figures() if f.gate.name == gate)


def _count_case(gate_name: str, inside: bool) -> Figure:
    """One real-looking problem line (past) or none (inside)."""
    item = {"paths.problems": "Warning: tt_0p70v_25c: no path a -> y0 (planted)",
            "sdf.problems": "SDF read (40): 118 of 119 cell arcs annotated (planted)",
            "coverage.failed": "OA332x1_ASAP7_75t_R: leakage failed: non-physical operating point (planted)"}[gate_name]
    items = [] if inside else [item]
    if gate_name == "paths.problems":
        return _fig(_result(sta_problems=items), gate_name)
    if gate_name == "sdf.problems":
        return _fig(_result(sdf=[("40", 0.0, 119, 119)], sdf_problems=items), gate_name)
    from zapex.liberty.coverage import CellOutcome, failed_figure
    outs = [CellOutcome(c, CORNER, "ok") for c in ("INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_L")]
    if items:
        outs.append(CellOutcome("OA332x1_ASAP7_75t_R", CORNER, "ok", reason=items[0].split(": ", 1)[1]))
    return failed_figure(CORNER, outs)


def _sdf_case(side: str, inside: bool) -> Figure:
    """The annotated arrival of a real path end point moved later ('high') or earlier by 1.02 / 0.98 x 1e-4 ps."""
    end = next(r for r in _read("paths.csv") if r["stage"] == "end")
    t = float(end["t_sta_ps"]) * 1e-12
    ann = t + SIDES[side] * _targets(GATES["sdf.arrival"], inside)
    return _fig(_result(sdf=[(end["slew_ps"], V.arrival_diff_ps(ann, t), 119, 119)]), "sdf.arrival")


@lru_cache(maxsize=None)
def _table(kind: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """A real delay or transition table of the fixture library (INVx1 A->Y, cell_rise / rise_transition)."""
    name = "cell_rise" if kind == "delay" else "rise_transition"
    for cell, pin, t, k, vals, s, c in S.iter_tables(S.read_liberty(FIX / f"lib_{CORNER}.lib")):
        if cell.startswith("INVx1") and k == name:
            return vals, s, c
    raise LookupError(name)


def _fall_case(kind: str, inside: bool) -> Figure:
    """Entry (3, 4) set just below its smaller-load neighbour (3, 3): 0.4 % (inside) or 0.6 % (past)."""
    vals, s, c = _table(kind)
    v = vals.copy()
    v[3, 4] = v[3, 3] * (1 - _targets(GATES["sanity.falls_with_load"], inside))
    v[3, 5:] = np.maximum(v[3, 5:], v[3, 3])    # the rest of the row still rises from the planted entry
    return _fig(_result(worst_fall=(S.worst_fall(v, s, kind == "transition"), f"INVx1 {kind} planted")),
                "sanity.falls_with_load")


def _outlier_case(kind: str, side: str, inside: bool) -> Figure:
    """Interior entry (3, 3) raised ('high') or lowered until it misses both neighbour lines by 24.5 / 25.5 %."""
    vals, s, c = _table(kind)
    target = _targets(GATES["sanity.outlier"], inside)

    def miss(f: float) -> float:
        v = vals.copy()
        v[3, 3] = vals[3, 3] * f
        return float(S.outlier_miss(v, s, c)[3, 3])
    f = _bisect(miss, 1.0, 3.0, target) if side == "high" else _bisect(lambda x: -miss(x), 0.3, 1.0, -target)
    v = vals.copy()
    v[3, 3] *= f
    return _fig(_result(worst_miss=(float(S.outlier_miss(v, s, c).max()), f"INVx1 {kind} planted")), "sanity.outlier")


def _replay_case(gate_name: str, side: str, inside: bool) -> Figure:
    """A real arc-replay point: the library value set to (1 +- bound(1 +- 2 %)) x its SPICE replay."""
    grid = "on" if gate_name == "replay.on_grid" else "off"
    r = next(x for x in _read("arc_replay.csv") if x["grid"] == grid)
    tol = R.tolerance(CORNER) if grid == "on" else GATES["replay.off_grid"].limit
    frac = _targets(GATES[gate_name], inside) * (tol if grid == "on" else 1.0)
    t_spice = float(r["t_spice_ps"]) * 1e-12
    k = R.Check(f"{r['cell']} {r['arc']}", "", "", "", r["table"], float(r["slew_ps"]) * 1e-12,
                float(r["load_ff"]) * 1e-15, t_spice * (1 + SIDES[side] * frac), t_spice, "")
    return _fig(_result(**{f"{grid}_grid": [(r["cell"], k)]}), gate_name)


def _outside_case(side: str, inside: bool) -> Figure:
    """At 0.30 V (below nominal): INVx1's real output transitions, the largest ('high') or smallest ('low') moved
    1 % past the end of the slew index, as many as give the share just under / just over 5 %."""
    tabs = [(v, s) for cell, _, _, k, v, s, _ in S.iter_tables(S.read_liberty(FIX / f"lib_{LOW}.lib"))
            if cell.startswith("INVx1") and k.endswith("transition")]
    tot = sum(v.size for v, _ in tabs)
    lim = GATES["index.outside"].limit
    n = int(np.floor(lim * tot)) + (0 if inside else 1)
    vals = np.concatenate([v.ravel() for v, _ in tabs])
    s = tabs[0][1]
    order = np.argsort(vals)[::-1] if side == "high" else np.argsort(vals)
    moved = vals.copy()
    moved[order[:n]] = s[-1] * 1.01 if side == "high" else s[0] * 0.99
    counts = [(c, k, t) for c, k, t in V.outside_counts(FIX / f"lib_{LOW}.lib") if not c.startswith("INVx1")]
    res = _result(LOW, outside=counts + [("INVx1_ASAP7_75t_R", V.outside_of(moved, s), tot)])
    return _fig(res, "index.outside")


# ------------------------------------------------------------------ the time step (zapex.cells.step_study)
STEP_CASE = ROOT / "tests" / "cases" / "step_case" / "INVx1_ASAP7_75t_R__tt_0p70v_25c.csv"
STEP_COLS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
STEP_ENTRY = {"delay": ("cell_fall", None), "transition": ("rise_transition", None), "charge": ("q_rise", None),
              "energy": ("qvdd2", None)}


def load_step_case(path: Path = STEP_CASE) -> dict:
    """The committed case as two result-like objects (product, fine) that zapex.cells.step_study reads."""
    from types import SimpleNamespace as NS
    rows = list(csv.DictReader(path.open()))
    out = {}
    for step in ("product", "fine"):
        rs = [r for r in rows if r["step"] == step]
        ni, nj = max(int(r["i"]) for r in rs) + 1, max(int(r["j"]) for r in rs) + 1
        arcs = []
        for tag in dict.fromkeys(r["arc"] for r in rs):
            a = {k: np.zeros((ni, nj)) for k in STEP_COLS + ("q_rise", "q_fall", "qvdd1", "qvdd2")}
            for r in rs:
                if r["arc"] == tag:
                    for k in a:
                        a[k][int(r["i"]), int(r["j"])] = float(r[k])
            arcs.append(NS(arc=NS(tag=tag), tables={k: a[k] for k in STEP_COLS}, q_rise=a["q_rise"],
                           q_fall=a["q_fall"], measures={"qvdd1": a["qvdd1"], "qvdd2": a["qvdd2"]}))
        slews = tuple(sorted({float(r["slew_s"]) for r in rs}))
        loads = tuple(sorted({float(r["load_f"]) for r in rs}))
        out[step] = NS(cell="INVx1_ASAP7_75t_R", arcs=arcs, slews_s=slews, loads_f=loads)
    return out


def set_step_error(case: dict, quantity: str, err: float, at: tuple[int, int] = (2, 3)) -> None:
    """Move one product entry of `quantity` so that its error against the fine one is `err` (signed: the product
    above or below); every other entry keeps its measured error."""
    k, _ = STEP_ENTRY[quantity]
    a, b = case["product"].arcs[0], case["fine"].arcs[0]
    if quantity in ("delay", "transition"):
        a.tables[k][at] = b.tables[k][at] * (1 + err)
    elif quantity == "charge":
        a.q_rise[at] = b.q_rise[at] * (1 + err)
    else:
        a.measures[k][at] = b.measures[k][at] + err * np.max(np.abs(b.measures[k]))


def _step_case(quantity: str, side: str, inside: bool) -> Figure:
    from zapex.cells import step_study
    case = load_step_case()
    lim = GATES[f"step.{quantity}"].limit
    set_step_error(case, quantity, SIDES[side] * lim * (1 - JUST if inside else 1 + JUST))
    w = step_study.worst(step_study.entry_errors(case["product"], case["fine"]))
    return next(f for f in step_study.figures(CORNER, w, "320 steps per edge") if f.gate.name == f"step.{quantity}")


# ------------------------------------------------------------------ the catalogue of cases
def _design_case(side: str, inside: bool) -> Figure:
    """The real setup endpoints of the gcd run, every ZAPEX arrival moved by the same share of the kit's (later for
    'high', earlier for 'low') until the median |error| lands 2 % inside / past the bound."""
    g = GATES["design.arrival"]
    rows = [r for r in _read("design_endpoints.csv") if r["check"] == "setup"]
    errs = [float(r["error"]) for r in rows]
    d = _bisect(lambda x: median_abs([e + SIDES[side] * x for e in errs]), 0.0, 1.0, _targets(g, inside))
    moved = [dict(r, error=e + SIDES[side] * d, arrival_zapex=float(r["arrival_kit"]) * (1 + e + SIDES[side] * d),
                  arrival_kit=float(r["arrival_kit"])) for r, e in zip(rows, errs)]
    return D.figure(parse_corner_name(CORNER), "setup", moved)


def all_cases() -> list[Case]:
    out: list[Case] = []

    def both(gate, side, kind, how, fn):
        for inside in (True, False):
            out.append(Case(gate, side, kind, inside, how, lambda fn=fn, inside=inside: fn(inside)))

    for netlists in ("extracted", "plain"):
        for kind in A.KINDS:
            move = "+ d x table peak" if kind in A.RELATIVE_TO_PEAK else "x k"
            for side in SIDES:
                both(shipped_gate(kind, netlists).name, side, kind, f"fixture library's {kind} items centred, the first "
                     f"one's entries {move} (its median abs error at 0.98 / 1.02 x the bound, ZAPEX "
                     f"{'above' if side == 'high' else 'below'} shipped): the largest item median over what is written "
                     f"from {netlists} netlists",
                     lambda i, kind=kind, side=side, n=netlists: _shipped_case(kind, side, i, n))
    both("devices.heldout_4pm", "high", "held-out row", "real tt rows (misses capped at 4.5 %), the worst set to 4.9 / 5.1 %",
         lambda i: _heldout_case("devices.heldout_4pm", i))
    for side in SIDES:
        both("devices.heldout_4pm", side, "held-out point", f"one LUT point: 4PM {side} of it by 4.9 / 5.1 %",
             lambda i, side=side: _heldout_point_case(side, i))
    both("devices.heldout_acmx", "high", "held-out row", "real tt ACMX rows, the worst set to 4.9 / 5.1 %",
         lambda i: _heldout_case("devices.heldout_acmx", i))
    for side in SIDES:
        both("devices.vt0_order", side, "VT0", "nmos_lvt VT0 at 25 C moved to 1 mV " +
             ("above SL (inside) / below SL (past)" if side == "low" else "below R (inside) / above R (past)"),
             lambda i, side=side: _vt0_case(side, i))
    for gate, fx, num, den in (("playback.arcs", "playback.csv", "t_model_ps", "t_bsim_ps"),
                               ("predict.arcs", "predict.csv", "t_pred_ps", "t_lib_ps")):
        for side in SIDES:
            both(gate, side, "delay", f"the real rows of {fx} within the bound, one set to {num} = "
                 f"(1 {'+' if side == 'high' else '-'} bound x 0.98 / 1.02) x {den}", lambda i, g=gate, fx=fx, num=num, den=den, side=side:
                 _ratio_case(g, fx, num, den, side, i))
    for side in SIDES:
        both("paths.end_to_end", side, "delay", "one real end-to-end path: STA = (1 +- 9.8 / 10.2 %) x SPICE",
             lambda i, side=side: _ratio_case("paths.end_to_end", "paths.csv", "t_sta_ps", "t_spice_ps", side, i, "end"))
        both("sdf.arrival", side, "delay", "a real end arrival annotated 0.98 / 1.02 x 1e-4 ps "
             + ("late" if side == "high" else "early"), lambda i, side=side: _sdf_case(side, i))
    for gate in ("paths.problems", "sdf.problems", "coverage.failed"):
        both(gate, "high", "count", "no problem (inside) / one problem line (past)", lambda i, g=gate: _count_case(g, i))
    for kind in ("delay", "transition"):
        both("sanity.falls_with_load", "low", kind, f"INVx1 {kind} entry 0.98 / 1.02 x 0.5 % below its neighbour",
             lambda i, kind=kind: _fall_case(kind, i))
        for side in SIDES:
            both("sanity.outlier", side, kind, f"INVx1 {kind} entry (3,3) moved {side} to miss both lines by "
                 "24.5 / 25.5 %", lambda i, kind=kind, side=side: _outlier_case(kind, side, i))
    for gate in ("replay.on_grid", "replay.off_grid"):
        for side in SIDES:
            both(gate, side, "delay", "a real replay point: library = (1 +- bound x 0.98 / 1.02) x SPICE",
                 lambda i, g=gate, side=side: _replay_case(g, side, i))
    for q in ("delay", "transition", "energy", "charge"):
        for side in SIDES:
            both(f"step.{q}", side, q, f"INVx1 at 0.70 V, product step against 320 steps per edge (tests/cases/step_case/): one "
                 f"entry moved {'above' if side == 'high' else 'below'} the fine one by 0.98 / 1.02 x the bound",
                 lambda i, q=q, side=side: _step_case(q, side, i))
    for side in SIDES:
        both("design.arrival", side, "delay", "the gcd run's real setup endpoints, every ZAPEX arrival moved by one share of "
             f"the kit's ({'later' if side == 'high' else 'earlier'}) to a median |error| of 0.98 / 1.02 x the bound",
             lambda i, side=side: _design_case(side, i))
    for side in SIDES:
        both("index.outside", side, "transition", "INVx1 at 0.30 V: output transitions just "
             + ("above the largest" if side == "high" else "below the smallest") + " slew, share just under / over 5 %",
             lambda i, side=side: _outside_case(side, i))
    return out


def markdown() -> str:
    L = ["# Gates: every bound, with a case just inside and one just past it", "",
         "Regenerate: `.venv/bin/python tests/cases/gate_cases.py > reports/gates.md` (checked by "
         "`tests/test_gates.py`). Each case is built from real outputs (`tests/cases/gates/`, cut from a `make run` "
         "by `make_fixtures.py`) scaled or moved to just inside / just past the limit, and measured by the same "
         "function the stage uses. The measured figures of the last run: `reports/figures.csv`; the misses: "
         "`reports/unmet.md`.", "",
         "| gate | limit | measured by | side | kind | case | just inside | just past |",
         "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    cases = all_cases()
    keys = list(dict.fromkeys((c.gate, c.side, c.kind, c.how) for c in cases))
    for gate, side, kind, how in keys:
        g = GATES[gate]
        val = {c.inside: c.make() for c in cases if (c.gate, c.side, c.kind, c.how) == (gate, side, kind, how)}
        mark = lambda f, want: f"{g.show(f.measured)} ({'pass' if f.passed else 'fail'})"   # noqa: E731
        L.append(f"| `{gate}` | {g.bound} | `{g.command}` | {side} | {kind} | {how} | {mark(val[True], True)} | "
                 f"{mark(val[False], False)} |")
    L += ["", "## What each gate measures", "", "| gate | figure |", "| --- | --- |"]
    L += [f"| `{g.name}` | {g.what.replace('|', chr(92) + '|')} |" for g in GATES.values()]
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    sys.stdout.write(markdown())
