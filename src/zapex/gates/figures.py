"""Measured figures from a stage's rows: small pure functions, one per shape of bound.

Each takes the rows a stage already writes (dicts, errors as fractions) and the scopes the corner list
expects; a scope with no rows, or with a failed point (NaN), measures NaN and so fails its gate.
"""
from __future__ import annotations

import math
from collections import defaultdict
from typing import Callable, Iterable

import numpy as np

from .catalogue import GATES
from .core import Figure, Gate

POLARITIES = ("nmos", "pmos")
VT_ORDER = ("slvt", "lvt", "rvt")   # SL < L < R


def _num(x) -> float:
    try:
        return float(x)
    except (TypeError, ValueError):
        return float("nan")


def median_abs(errs: Iterable[float]) -> float:
    """Median |error|; NaN for an empty set or when any point is NaN (a failed run)."""
    a = np.array([_num(e) for e in errs], float)
    return float(np.median(np.abs(a))) if a.size and np.all(np.isfinite(a)) else float("nan")


def worst_abs(errs: Iterable[float]) -> float:
    """Largest |error|; NaN for an empty set or when any point is NaN (a failed run)."""
    a = np.array([_num(e) for e in errs], float)
    return float(np.max(np.abs(a))) if a.size and np.all(np.isfinite(a)) else float("nan")


def _detail(gate: Gate, errs: list[float], labels: list[str], stat: Callable) -> str:
    a = np.array([_num(e) for e in errs], float)
    if not a.size:
        return "no points measured"
    bad = int(np.sum(~np.isfinite(a)))
    over = int(np.sum(np.abs(a[np.isfinite(a)]) > gate.limit))
    s = f"{a.size} points, {over} beyond {gate.show(gate.limit)}"
    if bad:
        s += f", {bad} failed (no number)"
    fin = np.where(np.isfinite(a))[0]
    if fin.size:
        k = fin[np.argmax(np.abs(a[fin]))]
        s += f"; worst {100 * a[k]:+.2f} % at {labels[k]}"
    return s


def per_scope(gate: Gate, rows: Iterable[dict], scopes: Iterable[str], scope_of: Callable[[dict], str],
              err_of: Callable[[dict], float], label_of: Callable[[dict], str], stat: Callable = worst_abs
              ) -> list[Figure]:
    """One figure per expected scope: `stat` over the errors of its rows (NaN where it has none)."""
    by: dict[str, list[dict]] = defaultdict(list)
    for r in rows:
        by[scope_of(r)].append(r)
    out = []
    for s in scopes:
        rs = by.get(s, [])
        errs = [err_of(r) for r in rs]
        out.append(gate.figure(s, stat(errs), _detail(gate, errs, [label_of(r) for r in rs], stat)))
    return out


def shipped_figures(entries: dict[str, list], expected: dict[str, tuple[str, ...]]) -> list[Figure]:
    """Median |error| per shipped corner and kind (`zapex.liberty.against_shipped.Entry` rows)."""
    out = []
    for corner, kinds in expected.items():
        rows = entries.get(corner, [])
        for kind in kinds:
            g = GATES[f"shipped.{kind}"]
            rs = [e for e in rows if e.kind == kind]
            errs = [e.err for e in rs]
            sign = f"median signed {100 * np.median(errs):+.1f} %; " if errs else ""
            out.append(g.figure(corner, median_abs(errs), sign + _detail(
                g, errs, [f"{e.cell} {e.pin} {e.related_pin} {e.table} {e.index}" for e in rs], median_abs)))
    return out


def heldout_figures(gate: Gate, rows: Iterable[dict], expected: dict[str, list[tuple[str, float]]],
                    col: str = "heldout_max_err_pct") -> list[Figure]:
    """Worst held-out error (a % column) per process over its expected (device, temperature) rows; a row that
    is missing (its run failed) counts as a failed point."""
    have = {(str(r["process"]), str(r["device"]), float(r["temp_c"])): _num(r[col]) / 100 for r in rows}
    out = []
    for p, grid in expected.items():
        errs = [have.get((p, d, float(t)), float("nan")) for d, t in grid]
        labels = [f"{d} {float(t):g} C" for d, t in grid]
        out.append(gate.figure(p, worst_abs(errs), _detail(gate, errs, labels, worst_abs).replace("points", "rows")))
    return out


def vt0_order_figures(rows: Iterable[dict], processes: Iterable[str], col: str = "vt0_v") -> list[Figure]:
    """Smallest VT0 step SL -> L -> R per process over polarities and temperatures (negative: out of order)."""
    gate = GATES["devices.vt0_order"]
    vt: dict[tuple, float] = {}
    for r in rows:
        pol, flav = str(r["device"]).split("_")
        vt[(str(r["process"]), pol, flav, float(r["temp_c"]))] = _num(r[col])
    out = []
    for p in processes:
        temps = sorted({k[3] for k in vt if k[0] == p})
        steps = []
        for pol in POLARITIES:
            for t in temps:
                v = [vt.get((p, pol, f, t), float("nan")) for f in VT_ORDER]
                steps += [(v[1] - v[0], f"{pol} L-SL {t:g} C"), (v[2] - v[1], f"{pol} R-L {t:g} C")]
        vals = [s for s, _ in steps]
        m = float(min(vals)) if vals and all(math.isfinite(s) for s in vals) else float("nan")
        where = min(steps, key=lambda x: x[0] if math.isfinite(x[0]) else -1e9)[1] if steps else "no rows"
        out.append(gate.figure(p, m, f"{len(steps)} steps; smallest at {where}"))
    return out


def count_figure(gate: Gate, scope: str, items: list[str]) -> Figure:
    """A count gate (problems, failed cells): the number of items, the first few named."""
    more = f" (+{len(items) - 3} more)" if len(items) > 3 else ""
    return gate.figure(scope, float(len(items)), "; ".join(items[:3]) + more if items else "none")


def _arc_label(r: dict) -> str:
    return (f"{r['cell']} {r['related_pin']}->{r['pin']} {r['table']} ({r['slew_ps']} ps, {r['load_ff']} fF)"
            + (f" failed: {r['failed_reason']}" if r.get("failed_reason") else ""))


def playback_reach_figures(reach: Iterable[dict], rows: Iterable[dict], corners: Iterable[str]) -> list[Figure]:
    """Worst |t_ACMX/t_BSIM - 1| per Liberty corner over the Liberty-arc rows of the cells the written reach
    states for it (out/devices/models/reach.csv, zapex.cells.playback): the gate holds over what is written.
    A stated cell without rows measures NaN; a corner with no cell in reach has no figure (its cells stand
    left out by name)."""
    g = GATES["playback.arcs"]
    stated = {(str(r["cell"]), str(r["corner"])) for r in reach}
    sel = [r for r in rows if r["part"] == "liberty" and (r["cell"], r["corner"]) in stated]
    have = {(r["cell"], r["corner"]) for r in sel}
    sel += [dict(cell=c, corner=k, pin="", related_pin="", table="", slew_ps="", load_ff="", rel_err=float("nan"),
                 failed_reason="stated in the reach, no playback rows") for c, k in sorted(stated - have)]
    out = []
    for f in per_scope(g, sel, [c for c in corners if any(k == c for _, k in stated)], lambda r: r["corner"],
                       lambda r: r["rel_err"], _arc_label):
        cells = sorted(c for c, k in stated if k == f.scope)
        out.append(Figure(f.gate, f.scope, f.measured, f"{len(cells)} cell(s) in the stated reach "
                          f"({', '.join(c.replace('_ASAP7_75t', '') for c in cells)}); {f.detail}"))
    return out


def flavour_spread_detail(rows: Iterable[dict]) -> str:
    """'R: median 2.1 %, p90 18.0 %, worst +262.3 % (2072 points); L: ...': the spread of |error| per flavour
    (the flavour column, or the cell name's suffix), as the specification asks it reported."""
    by: dict[str, list[float]] = defaultdict(list)
    for r in rows:
        by[str(r.get("flavour") or str(r["cell"]).rsplit("_", 1)[-1])].append(_num(r["rel_err"]))
    parts = []
    for fl in sorted(by, key=lambda f: ("R", "L", "SL").index(f) if f in ("R", "L", "SL") else 9):
        a = np.array(by[fl], float)
        fin = a[np.isfinite(a)]
        if not fin.size:
            parts.append(f"{fl}: no number ({a.size} points)")
            continue
        k = int(np.argmax(np.abs(fin)))
        parts.append(f"{fl}: median {100 * np.median(np.abs(fin)):.1f} %, p90 {100 * np.percentile(np.abs(fin), 90):.1f}"
                     f" %, worst {100 * fin[k]:+.1f} % ({fin.size} points" + (f", {a.size - fin.size} failed" if
                                                                                a.size > fin.size else "") + ")")
    return "; ".join(parts)


def predict_figures(rows: Iterable[dict], corners: Iterable[str]) -> list[Figure]:
    """Worst |t_pred/t_lib - 1| per Liberty corner over every table point (out/reports/predict_vs_liberty.csv);
    the detail carries the spread per flavour at that corner. A point whose prediction needs a device left out of
    what make devices wrote ('needs ...') is not predicted: it stands left out by name, not here."""
    from .judge import NEEDS
    rows = [r for r in rows if not str(r.get("failed_reason", "")).startswith(NEEDS)]
    out = []
    for f in per_scope(GATES["predict.arcs"], rows, corners, lambda r: r["corner"], lambda r: r["rel_err"],
                       _arc_label):
        sel = [r for r in rows if r["corner"] == f.scope]
        out.append(Figure(f.gate, f.scope, f.measured, f"{f.detail}; per flavour: {flavour_spread_detail(sel)}"
                          if sel else f.detail))
    return out
