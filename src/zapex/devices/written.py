"""What `make devices` writes: the rows that pass their held-out gate, and the check that holds the gate over
the written files.

Judge, then write. Each (device, process, temperature) row of the 4PM (`params.csv`) and of the extended model
(`params_acmx.csv` and the drop-in cards) is judged on its own held-out worst error with its accuracy gate
(devices.heldout_4pm, devices.heldout_acmx); a fit that did not converge measures NaN. A row that misses is left
out of the written files and cards and named with its measured error and the worst held-out bias point and region
(`select`). Every candidate stays under out/devices/candidates/.

Check what is written. `check_written` reads the written parameter files, the LUTs of the runs
(out/devices/lut/*.npz, the raw simulation data) and the cards; it recomputes each written row's held-out worst
error from its written parameters, on the same held-out points the fit set aside (not from the row's own error
column), and finds every model of every card equal, to the digits written, to a written ACMX row. The figures
of both gates are the worst over the written rows of a process; a row whose LUT is missing or is not the run it
was fitted on, or a card model without its equal row, is a failed point (NaN). A process with nothing written
has no figure: every one of its rows stands left out.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Iterable

import numpy as np
import pandas as pd

from ..corners import is_extrapolated, temp_tag
from ..gates.catalogue import GATES
from ..gates.core import Figure
from ..gates.judge import LeftOut, judge
from . import acm, acmx, fit, fitx
from .lut import Lut, lut_paths

HELDOUT_SEED = 1            # the seed of the held-out split in the stage's fits (stage.analyse, fitx.fit_lut)
G4 = GATES["devices.heldout_4pm"]
GX = GATES["devices.heldout_acmx"]
CARD_DIGITS = 9             # card.model_line and params_acmx.csv write %.9g
CANDIDATES = "candidates"   # out/devices/candidates/: every row, written or not
PARAMS_4PM = "params.csv"
PARAMS_ACMX = "params_acmx.csv"
WRITTEN_CHECK = "written_check.csv"


# ------------------------------------------------------------------ names
def item_name(device: str, temp_c: float) -> str:
    """'nmos_slvt -55 C (extrapolated)': a row as the left-out list names it."""
    return f"{device} {float(temp_c):g} C" + (" (extrapolated)" if is_extrapolated(float(temp_c)) else "")


def card_name(process: str, temp_c: float) -> str:
    """acm_<process>_<temp>c.pm (zapex.devices.card.card_path without its folder)."""
    return f"acm_{process}_{temp_tag(float(temp_c))}c.pm"


def what_4pm() -> str:
    return f"4PM row ({PARAMS_4PM})"


def what_acmx(process: str, temp_c: float) -> str:
    return f"ACMX row ({PARAMS_ACMX}, card {card_name(process, temp_c)})"


def _num(x) -> float:
    try:
        return float(x)
    except (TypeError, ValueError):
        return float("nan")


def _true(x) -> bool:
    return str(x).strip().lower() in ("true", "1", "1.0")


# ------------------------------------------------------------------ held-out errors, recomputed
@dataclass(frozen=True)
class Heldout:
    """Worst |error| (%) over the held-out points of a fit, where it sits, and how many points were held out."""

    worst_pct: float
    vgs: float
    vds: float
    id_a: float
    n_heldout: int


def domain_of(row: dict) -> fit.Domain:
    """The 4PM's stated domain from its row (vgs_min_v .. vds_max_v)."""
    return fit.Domain(_num(row["vgs_min_v"]), _num(row["vgs_max_v"]), _num(row["vds_min_v"]), _num(row["vds_max_v"]))


def params_4pm(row: dict) -> dict[str, float]:
    return dict(vt0=_num(row["vt0_v"]), i_s=_num(row["i_s_a"]), n=_num(row["n"]), sigma=_num(row["sigma"]))


def params_acmx(row: dict) -> dict[str, float]:
    return {k: _num(row[k]) for k in acmx.ALL_PARAMS}


def heldout_4pm(lut: Lut, p: dict[str, float], domain: fit.Domain, seed: int = HELDOUT_SEED,
                frac: float = fit.HELDOUT_FRAC) -> Heldout:
    """The 4PM's worst held-out error on a LUT: the domain's grid points above the LUT's resolution floor, the
    same seeded draw as zapex.devices.fit.fit_4pm."""
    gi, di = np.nonzero(domain.mask(lut))
    held = np.random.default_rng(seed).random(gi.size) < frac
    e = np.abs(fit.rel_err(lut, p))[gi, di] * 100
    if not held.any():
        return Heldout(float("nan"), float("nan"), float("nan"), float("nan"), 0)
    k = np.flatnonzero(held)[int(np.argmax(np.where(np.isfinite(e[held]), e[held], np.inf)))]
    return Heldout(float(e[k]), float(lut.vgs[gi[k]]), float(lut.vds[di[k]]), float(lut.id[gi[k], di[k]]),
                   int(held.sum()))


def heldout_acmx(lut: Lut, p: dict[str, float], seed: int = HELDOUT_SEED) -> Heldout:
    """ACMX's worst held-out error on a LUT: every point with VDS > 0 and ID >= 1 nA per fin, the same seeded
    draw as zapex.devices.fitx.fit_lut."""
    vg, vd, i_d = fitx.points(lut)
    held = fitx.split(vg.size, seed)
    if not held.any():
        return Heldout(float("nan"), float("nan"), float("nan"), float("nan"), 0)
    with np.errstate(all="ignore"):
        e = np.abs(acmx.id_acmx(vg[held], vd[held], p, lut.temp_c) / i_d[held] - 1.0) * 100.0
    k = int(np.argmax(np.where(np.isfinite(e), e, np.inf)))
    hv, hd, hi = vg[held], vd[held], i_d[held]
    return Heldout(float(e[k]), float(hv[k]), float(hd[k]), float(hi[k]), int(held.sum()))


def region_4pm(p: dict[str, float], vgs: float, vds: float, temp_c: float) -> str:
    """Operating region of a bias point under the 4PM (as zapex.devices.fit.miss_cause names it)."""
    pt = float(acm.phi_t(temp_c))
    i_f = float(acm.uicm_inv((vgs - p["vt0"] + p["sigma"] * vds) / p["n"] / pt))
    if vds < 3 * pt:
        return "deep linear region (VDS < 3 phi_t)"
    return f"moderate inversion (i_f = {i_f:.1f})" if i_f > 1 else f"weak inversion (i_f = {i_f:.2g})"


def cause_4pm(lut: Lut, p: dict[str, float], domain: fit.Domain) -> dict:
    """The worst held-out point of a 4PM fit and its region: the columns the fit's report carries."""
    h = heldout_4pm(lut, p, domain)
    reg = region_4pm(p, h.vgs, h.vds, lut.temp_c) if math.isfinite(h.vgs) and all(map(math.isfinite, p.values())) \
        else ""
    return dict(heldout_worst_vgs_v=h.vgs, heldout_worst_vds_v=h.vds, heldout_worst_region=reg,
                n_heldout=h.n_heldout)


# ------------------------------------------------------------------ judge each row, write what passes
def _at(vgs, vds, region) -> str:
    if not (math.isfinite(_num(vgs)) and math.isfinite(_num(vds))):
        return ""
    return f"VGS = {_num(vgs):.3f} V, VDS = {_num(vds):.3f} V" + (f", {region}" if region else "")


def judge_4pm(row: dict, report: dict | None = None) -> LeftOut | None:
    """A 4PM row against devices.heldout_4pm on its own held-out worst error (NaN when the fit did not converge);
    the cause names the worst held-out point and its region (the fit's report), or the fit's message."""
    rep = report or {}
    conv = _true(row.get("fit_converged", True))
    measured = _num(row["heldout_max_err_pct"]) / 100 if conv else float("nan")
    src = {**row, **rep}
    at = _at(src.get("heldout_worst_vgs_v"), src.get("heldout_worst_vds_v"), src.get("heldout_worst_region", ""))
    cause = (f"worst held-out point {at}" if at else "") if conv else \
        f"the 4PM fit did not converge ({src.get('fit_message', 'lmfit reported no success')})"
    return judge(G4, item_name(row["device"], row["temp_c"]), str(row["process"]), what_4pm(), measured, cause)


def judge_acmx(row: dict) -> LeftOut | None:
    """An ACMX row against devices.heldout_acmx on its own held-out worst error (NaN when the fit did not
    converge); the cause names the worst held-out point and its region under the model."""
    conv = _true(row.get("fit_converged", True))
    measured = _num(row["heldout_max_err_pct"]) / 100 if conv else float("nan")
    at = _at(row.get("worst_vgs_v"), row.get("worst_vds_v"), row.get("worst_region", ""))
    cause = (f"worst held-out point {at}" if at else "") if conv else \
        "the ACMX fit did not converge (least squares reported no success)"
    return judge(GX, item_name(row["device"], row["temp_c"]), str(row["process"]),
                 what_acmx(str(row["process"]), _num(row["temp_c"])), measured, cause)


def select(rows: Iterable[dict], judge_row: Callable[[dict], LeftOut | None]) -> tuple[list[dict], list[LeftOut]]:
    """(rows that pass, in order; the LeftOut of every row that does not)."""
    keep, left = [], []
    for r in rows:
        lo = judge_row(r)
        (keep.append(r) if lo is None else left.append(lo))
    return keep, left


def failed_runs(expected: Iterable[tuple[str, str, float]], have: set[tuple[str, str, float]],
                why: dict[tuple[str, str, float], str]) -> list[LeftOut]:
    """Rows of the corner list with no candidate (a run failed): left out of both files, NaN measured."""
    out = []
    for p, d, t in expected:
        if (p, d, float(t)) in have:
            continue
        c = why.get((p, d, float(t)), "its ngspice runs failed (out/devices/failures.txt)")
        out.append(judge(G4, item_name(d, t), p, what_4pm(), float("nan"), c))
        out.append(judge(GX, item_name(d, t), p, what_acmx(p, t), float("nan"), c))
    return out


# ------------------------------------------------------------------ cards as written
@dataclass
class Card:
    """A drop-in card as written: its process and temperature (header) and each model's values as text."""

    name: str
    process: str
    temp_c: float
    models: dict[str, dict[str, str]] = field(default_factory=dict)


_HEAD = re.compile(r"^\*\s*ZAPEX ACMX model card: process (\w+), (-?[0-9.eE+]+) C")


def parse_card(name: str, text: str) -> Card:
    """The models of a card (`.model <device> acmx type=.. k=v ..`) and its process/temperature from the header."""
    proc, temp = "", float("nan")
    models: dict[str, dict[str, str]] = {}
    for ln in text.splitlines():
        m = _HEAD.match(ln)
        if m:
            proc, temp = m.group(1), float(m.group(2))
        t = ln.split()
        if len(t) >= 3 and t[0].lower() == ".model":
            models[t[1]] = dict(x.split("=", 1) for x in t[3:] if "=" in x)
            models[t[1]]["_module"] = t[2]
    return Card(name, proc, temp, models)


def _same(a, b, digits: int = CARD_DIGITS) -> bool:
    x, y = _num(a), _num(b)
    return math.isfinite(x) and math.isfinite(y) and f"{x:.{digits}g}" == f"{y:.{digits}g}"


def model_problems(device: str, model: dict[str, str], row: dict | None) -> list[str]:
    """How a card's model differs from its written ACMX row ([] when equal to the digits written)."""
    if row is None:
        return [f"{device}: no written ACMX row"]
    out = []
    if model.get("_module") != "acmx":
        out.append(f"{device}: module {model.get('_module')}, not acmx")
    typ = "-1" if device.startswith("pmos") else "1"
    if model.get("type") != typ:
        out.append(f"{device}: type={model.get('type')}, expected {typ}")
    for k in acmx.ALL_PARAMS:
        if k not in model:
            out.append(f"{device}: {k} missing")
        elif not _same(model[k], row[k]):
            out.append(f"{device}: {k} = {model[k]} on the card, {_num(row[k]):.{CARD_DIGITS}g} in {PARAMS_ACMX}")
    return out


# ------------------------------------------------------------------ the check over what is written
Key = tuple[str, str, float]


def _key(r: dict) -> Key:
    return (str(r["process"]), str(r["device"]), float(r["temp_c"]))


def check_rows(rows: list[dict], model: str, lut_of: Callable[[str, str, float], tuple[Lut | None, str]],
               cards: list[Card] | None = None) -> list[dict]:
    """Each written row with its held-out worst error recomputed from its written parameters on its LUT
    (`recomputed_pct`, NaN with `problems` when that is not possible, or when its card disagrees)."""
    card_of = {(c.process, float(c.temp_c)): c for c in (cards or [])}
    out = []
    for r in rows:
        p, d, t = _key(r)
        probs: list[str] = []
        lut, why = lut_of(d, p, t)
        h = None
        if lut is None:
            probs.append(why or f"no LUT for {d} {p} {t:g} C")
        elif str(lut.key) and str(r.get("cache_key", "")) and str(lut.key) != str(r["cache_key"]):
            probs.append(f"the LUT is run {str(lut.key)[:12]}, the row was fitted on {str(r['cache_key'])[:12]}")
        else:
            if model == "4pm":
                if not math.isfinite(lut.id_floor):
                    probs.append("the LUT carries no resolution floor (id_floor): rerun make devices")
                else:
                    h = heldout_4pm(lut, params_4pm(r), domain_of(r))
            else:
                h = heldout_acmx(lut, params_acmx(r))
            if h is not None and "n_heldout" in r and math.isfinite(_num(r["n_heldout"])) \
                    and int(_num(r["n_heldout"])) != h.n_heldout:
                probs.append(f"{h.n_heldout} held-out points on the LUT, {int(_num(r['n_heldout']))} in the fit")
        if model == "acmx":
            c = card_of.get((p, t))
            if c is None:
                probs.append(f"no card {card_name(p, t)}")
            elif d not in c.models:
                probs.append(f"not on its card {c.name}")
        rec = h.worst_pct if h is not None and not probs else float("nan")
        out.append(dict(model=model, process=p, device=d, temp_c=t, stated_pct=_num(r.get("heldout_max_err_pct")),
                        recomputed_pct=rec, worst_vgs_v=h.vgs if h else float("nan"),
                        worst_vds_v=h.vds if h else float("nan"), n_heldout=h.n_heldout if h else 0,
                        problems="; ".join(probs)))
    return out


def check_cards(cards: list[Card], rows: list[dict]) -> list[dict]:
    """One record per card model: the problems that keep it from equalling its written ACMX row."""
    by = {_key(r): r for r in rows}
    out = []
    for c in cards:
        if not c.process or not math.isfinite(c.temp_c):
            out.append(dict(model="card", process=c.process or "?", device="", temp_c=c.temp_c, card=c.name,
                            problems=f"{c.name}: no 'ZAPEX ACMX model card: process .., T C' header"))
            continue
        if c.name != card_name(c.process, c.temp_c):
            out.append(dict(model="card", process=c.process, device="", temp_c=c.temp_c, card=c.name,
                            problems=f"{c.name}: its header says {card_name(c.process, c.temp_c)}"))
        if not c.models:
            out.append(dict(model="card", process=c.process, device="", temp_c=c.temp_c, card=c.name,
                            problems=f"{c.name}: no model (a card with no written row is not written)"))
        for d, m in c.models.items():
            pr = model_problems(d, m, by.get((c.process, d, float(c.temp_c))))
            out.append(dict(model="card", process=c.process, device=d, temp_c=c.temp_c, card=c.name,
                            problems="; ".join(pr)))
    return out


def _worst_figure(gate, scope: str, recs: list[dict], n_cand: int | None, extra: list[dict]) -> Figure:
    vals = [r["recomputed_pct"] / 100 for r in recs] + [float("nan") for _ in extra]
    bad = [r for r in recs + extra if r["problems"]]
    fin = [r for r in recs if math.isfinite(r["recomputed_pct"])]
    meas = float(max(vals)) if vals and all(math.isfinite(v) for v in vals) else float("nan")
    of = f" of {n_cand} candidates" if n_cand is not None else ""
    det = (f"recomputed from the written parameters and LUTs over the {len(recs)} written rows{of} "
           f"(left-out rows are listed by name, not counted); "
           f"{sum(r['recomputed_pct'] > 100 * gate.limit for r in fin)} beyond {gate.show(gate.limit)}")
    if fin:
        w = max(fin, key=lambda r: r["recomputed_pct"])
        det += (f"; worst {w['recomputed_pct']:.2f} % at {item_name(w['device'], w['temp_c'])}, "
                f"VGS = {w['worst_vgs_v']:.3f} V, VDS = {w['worst_vds_v']:.3f} V")
    if bad:
        det += "; failed: " + "; ".join(f"{r['device']} {r['temp_c']:g} C: {r['problems']}" for r in bad[:3]) + \
               (f" (+{len(bad) - 3} more)" if len(bad) > 3 else "")
    return gate.figure(scope, meas, det)


def written_figures(rows4: list[dict], rowsx: list[dict], lut_of: Callable[[str, str, float], tuple[Lut | None, str]],
                    cards: list[Card], processes: Iterable[str],
                    candidates: dict[str, dict[str, int]] | None = None) -> tuple[list[Figure], list[dict]]:
    """The figures of devices.heldout_4pm and devices.heldout_acmx per process over what is written (rows as read
    from the written files, their LUTs, the parsed cards), and every record behind them. A process gets a figure
    only where something of that model is written; a card model that is not equal to its row fails the ACMX
    figure of its process."""
    r4 = check_rows(rows4, "4pm", lut_of)
    rx = check_rows(rowsx, "acmx", lut_of, cards)
    rc = check_cards(cards, rowsx)
    cand = candidates or {}
    figs = []
    for p in processes:
        a = [r for r in r4 if r["process"] == p]
        if a:
            figs.append(_worst_figure(G4, p, a, cand.get("4pm", {}).get(p), []))
        b = [r for r in rx if r["process"] == p]
        c = [r for r in rc if r["process"] == p and r["problems"]]
        if b or any(r["process"] == p for r in rc):
            figs.append(_worst_figure(GX, p, b, cand.get("acmx", {}).get(p), c))
    others = sorted({r["process"] for r in r4 + rx + rc} - set(processes))
    stray = "a process this corner list does not name"
    for p in others:   # written rows or cards of a process the list does not name: nothing may stand unchecked
        a, b = [r for r in r4 if r["process"] == p], [r for r in rx if r["process"] == p]
        c = [dict(r, problems=r["problems"] or stray) for r in rc if r["process"] == p]
        if a:
            figs.append(_worst_figure(G4, p, a, None, [dict(a[0], problems=stray)]))
        if b or c:
            figs.append(_worst_figure(GX, p, b, None, c or [dict(b[0], problems=stray)]))
    return figs, r4 + rx + rc


# ------------------------------------------------------------------ thin I/O
def read_lut(device: str, process: str, temp_c: float, root: Path) -> tuple[Lut | None, str]:
    """A LUT as written (out/devices/lut/<device>_<process>_<temp>c.npz): (Lut, '') or (None, why)."""
    npz, _ = lut_paths(device, process, temp_c, root)
    if not npz.is_file():
        return None, f"LUT {npz.name} missing"
    with np.load(npz) as z:
        keys = set(z.files)
        if not {"vgs", "vds", "id"} <= keys:
            return None, f"LUT {npz.name} lacks vgs/vds/id"
        floor = float(z["id_floor"]) if "id_floor" in keys else float("nan")
        key = str(z["key"]) if "key" in keys else ""
        return Lut(device, process, float(temp_c), 1, z["vgs"], z["vds"], z["id"],
                   z["gm_id"] if "gm_id" in keys else np.zeros_like(z["id"]), key, "", floor), ""


def read_rows(path: Path) -> list[dict]:
    """Rows of a written params file ([] when it does not exist)."""
    return pd.read_csv(path).to_dict("records") if path.is_file() else []


def read_cards(models_dir: Path) -> list[Card]:
    return [parse_card(p.name, p.read_text()) for p in sorted(models_dir.glob("acm_*.pm"))]


def check_written(root: Path, processes: Iterable[str],
                  candidates: dict[str, dict[str, int]] | None = None) -> tuple[list[Figure], pd.DataFrame]:
    """Read out/devices/ (params.csv, params_acmx.csv, lut/*.npz, models/acm_*.pm) and measure both held-out
    figures over what is written; the records go to out/devices/written_check.csv."""
    root = Path(root)
    figs, recs = written_figures(read_rows(root / PARAMS_4PM), read_rows(root / PARAMS_ACMX),
                                 lambda d, p, t: read_lut(d, p, t, root / "lut"), read_cards(root / "models"),
                                 processes, candidates)
    df = pd.DataFrame(recs, columns=["model", "process", "device", "temp_c", "card", "stated_pct", "recomputed_pct",
                                     "worst_vgs_v", "worst_vds_v", "n_heldout", "problems"])
    df.to_csv(root / WRITTEN_CHECK, index=False, float_format="%.6g")
    return figs, df
