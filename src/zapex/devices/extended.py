"""The extended-model part of `make devices`: ACMX fits per device and temperature, C-V fits, joint
temperature laws with leave-one-out, the compiled Verilog-A module and the drop-in cards.

Writes under out/devices/: params_acmx.csv (one row per device, process, temperature whose held-out worst error
passes its bound; every row in candidates/params_acmx.csv), ladder.csv (the term ladder's errors), laws_acmx.csv
and laws_acmx_temps.csv (laws, their residuals, leave-one-temperature-out), subfloor.csv (what dominates below
1 nA per fin), models/acmx.osdi and models/acm_<process>_<temp>c.pm (the written rows only).
"""
from __future__ import annotations

import hashlib
import pickle
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from ..corners import is_extrapolated
from ..kit import find_kit
from ..sim import Job, RunResult, render_deck, run_jobs
from ..sim.cache import out_dir
from . import acmx, card, fitx, laws, written
from .floor import Floor, subfloor_cause
from .lut import Lut, polarity

CV_FREQ_HZ = 1e6


def cv_jobs(device: str, temp_c: float, process: str = "tt") -> list[Job]:
    """AC jobs for the capacitance matrix of one fin: per VDS of fitx.CV_VDS, AC on the gate and on the drain."""
    kit = find_kit()
    card_ = kit.model_card(process)
    s = -1.0 if polarity(device) == "pmos" else 1.0
    jobs = []
    for vds in fitx.CV_VDS:
        for drive in ("g", "d"):
            circuit = (f"N1 d g 0 0 {device} l=20n nfin=1\n"
                       f"Vn_g g 0 dc 0 ac {1 if drive == 'g' else 0}\n"
                       f"Vn_d d 0 dc {s * vds:.6g} ac {1 if drive == 'd' else 0}")
            deck = render_deck("cv_bias.sp", title=f"C matrix {device} VDS={vds} AC on {drive}", model_card=card_,
                               netlist_include="", temp_c=f"{temp_c:g}", circuit=circuit,
                               bias_list=" ".join(f"{s * v:.6g}" for v in fitx.CV_VGS), bias_source="Vn_g",
                               freq_hz=f"{CV_FREQ_HZ:g}", saves="i(Vn_g) i(Vn_d)")
            jobs.append(Job(deck, (card_,), f"cmatrix {device} {process} {temp_c:g}C vds={vds} ac={drive}",
                            osdi=kit.osdi))
    return jobs


def _imag(res: RunResult, src: str) -> np.ndarray:
    out = []
    for p in res.raw.plots:
        name = next(n for n in (f"i({src})", f"{src}#branch", f"{src.lower()}#branch") if n in p)
        out.append(float(np.imag(p[name][0])) / (2 * np.pi * CV_FREQ_HZ))
    return np.array(out)


def cv_data(results: list[RunResult]) -> dict[str, np.ndarray]:
    """cgg, cdg (AC on the gate) and cdd, cgd (AC on the drain) per fin on the CV_VGS x CV_VDS grid."""
    cols: dict[str, list] = {k: [] for k in ("vgs", "vds", *fitx.CV_KEYS)}
    for k, vds in enumerate(fitx.CV_VDS):
        rg, rd = results[2 * k], results[2 * k + 1]
        cols["vgs"].append(fitx.CV_VGS)
        cols["vds"].append(np.full(fitx.CV_VGS.size, vds))
        cols["cgg"].append(-_imag(rg, "Vn_g"))
        cols["cdg"].append(_imag(rg, "Vn_d"))
        cols["cdd"].append(-_imag(rd, "Vn_d"))
        cols["cgd"].append(_imag(rd, "Vn_g"))
    return {k: np.concatenate(v) for k, v in cols.items()}


@dataclass
class DeviceFit:
    """Inputs of one device/temperature fit (picklable for a process pool)."""

    lut: Lut
    p4: dict[str, float]
    cv: dict[str, np.ndarray]
    floor: Floor
    flavour: str
    cv_keys: tuple[str, ...]


def fit_device(ds: list[DeviceFit]) -> list[dict]:
    """All temperatures of one device: the ladder at the temperature nearest 25 C, then outwards in
    temperature, each fit continued from its neighbour's parameters."""
    order = sorted(range(len(ds)), key=lambda k: abs(ds[k].lut.temp_c - 25.0))
    out: dict[int, dict] = {}
    k0 = order[0]
    out[k0] = fit_one(ds[k0])
    for side in (1, -1):
        prev = out[k0]["row"]
        for k in sorted((k for k in order[1:] if side * (ds[k].lut.temp_c - ds[k0].lut.temp_c) > 0),
                        key=lambda k: abs(ds[k].lut.temp_c - ds[k0].lut.temp_c)):
            out[k] = fit_one(ds[k], {n: prev[n] for n in acmx.CURRENT_PARAMS})
            prev = out[k]["row"]
    return [out[k] for k in range(len(ds))]


def fit_one(d: DeviceFit, p_prev: dict[str, float] | None = None) -> dict:
    """Full fit (ladder from the 4PM, or continued from p_prev), caps and sub-floor causes of one device and temperature."""
    if p_prev is None:
        lad = fitx.ladder(d.lut, d.p4)
        f = lad[-1][1]
    else:
        f = fitx.fit_next(d.lut, p_prev, d.p4)
        lad = []
    caps, cv_res = fitx.fit_caps(d.cv, f.params, d.lut.temp_c)
    p = {**f.params, **caps}
    lut = d.lut
    G, D = np.meshgrid(lut.vgs, lut.vds, indexing="ij")
    sub = (D > 0) & (lut.id < fitx.FLOOR_A) & (lut.id > 0)
    counts = {"quantum": 0, "gidl": 0, "junction": 0, "channel": 0}
    for i, j in zip(*np.nonzero(sub)):
        counts[subfloor_cause(d.floor, float(lut.id[i, j]), float(lut.vds[j]))] += 1
    row = dict(device=lut.device, flavour=d.flavour, polarity=polarity(lut.device), process=lut.process,
               temp_c=lut.temp_c, extrapolated=is_extrapolated(lut.temp_c),
               **{k: p[k] for k in acmx.ALL_PARAMS},
               heldout_max_err_pct=f.heldout_max_err_pct, heldout_median_err_pct=f.heldout_median_err_pct,
               all_max_err_pct=f.all_max_err_pct, worst_vgs_v=f.worst_vgs, worst_vds_v=f.worst_vds,
               meets_bound=bool(f.heldout_max_err_pct <= fitx.ERR_BOUND_PCT),
               all_within_bound=bool(f.all_max_err_pct <= fitx.ERR_BOUND_PCT),
               worst_region=fitx.region(f.params, f.worst_vgs, f.worst_vds, lut.temp_c),
               fit_converged=f.success, fit_nfev=f.nfev, n_fit=f.n_fit, n_heldout=f.n_heldout, floor_a=fitx.FLOOR_A,
               **cv_res, n_subfloor=int(sub.sum()), **{f"subfloor_{k}": v for k, v in counts.items()},
               cache_key=lut.key, cv_keys=" ".join(d.cv_keys), floor_key=d.floor.key)
    lrows = [dict(device=lut.device, process=lut.process, temp_c=lut.temp_c, level=name,
                  heldout_max_err_pct=x.heldout_max_err_pct, heldout_median_err_pct=x.heldout_median_err_pct,
                  all_max_err_pct=x.all_max_err_pct, worst_vgs_v=x.worst_vgs, worst_vds_v=x.worst_vds,
                  params=x.params) for name, x in lad]
    return dict(row=row, ladder=lrows)


_FIT_SOURCES = ("acmx.py", "fitx.py", "laws.py", "extended.py", "floor.py")


def fit_key(*parts) -> str:
    """Key of a fit result: its inputs (run cache keys, start values) and the source of the fitting code."""
    h = hashlib.sha256()
    here = Path(__file__).parent
    for f in _FIT_SOURCES:
        h.update((here / f).read_bytes())
    for p in parts:
        h.update(b"\0" + repr(p).encode())
    return h.hexdigest()


def _fit_cache(key: str) -> Path:
    return out_dir() / "cache" / "fits" / f"{key}.pkl"


def cached(key: str, fn, arg):
    """fn(arg), reused from out/cache/fits/ when the same inputs were fitted by the same code before."""
    p = _fit_cache(key)
    if p.is_file():
        with p.open("rb") as fh:
            return pickle.load(fh)
    res = fn(arg)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".tmp")
    with tmp.open("wb") as fh:
        pickle.dump(res, fh)
    tmp.replace(p)
    return res


def _fit_device_cached(a: tuple[str, list[DeviceFit]]) -> list[dict]:
    return cached(a[0], fit_device, a[1])


def _law_cached(a: tuple) -> dict:
    return cached(a[0], _law_star, a[1:])


def run_extended(out4: list[dict], process: str, jobs: int) -> dict:
    """ACMX fits for every device and temperature of the 4PM results (with runs kept), laws, cards.

    Each row is judged on its own held-out worst error (zapex.devices.written.judge_acmx): `params` holds the rows
    that pass, `candidates` every row (column `written`), `left_out` the LeftOut of each other row. The laws are
    fitted on the written rows' temperatures and each card (`cards`: temperature -> path) carries the written rows
    of its temperature only; a temperature with none gets no card.
    Returns dict(params, candidates, ladder, laws, law_temps, cards, left_out, luts); raises on failed C-V runs.
    """
    items = [o for o in out4 if "runs" in o]
    jl = [j for o in items for j in cv_jobs(o["row"]["device"], o["row"]["temp_c"], process)]
    res = run_jobs(jl, jobs)
    n = len(fitx.CV_VDS) * 2
    todo = []
    for k, o in enumerate(items):
        r = res[k * n:(k + 1) * n]
        row = o["row"]
        p4 = dict(vt0=row["vt0_v"], i_s=row["i_s_a"], n=row["n"], sigma=row["sigma"])
        if not all(np.isfinite(list(p4.values()))):
            p4 = dict(vt0=row["vt0_gmid_v"], i_s=row["i_s_gmid_a"], n=row["n_gmid"], sigma=row["sigma_gmd_gm"])
        todo.append(DeviceFit(o["runs"].lut, p4, cv_data(r), o["runs"].floor, row["flavour"],
                              tuple(x.key for x in r)))
    print(f"devices: extended-model fits of {len(todo)} device/temperature pairs on {jobs} processes", flush=True)
    groups = [[k for k, d in enumerate(todo) if d.lut.device == dev] for dev in dict.fromkeys(d.lut.device for d in todo)]
    fits: list[dict] = [{}] * len(todo)
    args = []
    for g in groups:
        ds = [todo[k] for k in g]
        args.append((fit_key("device", [(d.lut.key, d.floor.key, d.cv_keys, sorted(d.p4.items())) for d in ds]), ds))
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(groups)))) as ex:
        for g, res in zip(groups, ex.map(_fit_device_cached, args)):
            for k, r in zip(g, res):
                fits[k] = r
    cand = pd.DataFrame([f["row"] for f in fits]).sort_values(["device", "temp_c"], kind="stable")
    lad = pd.DataFrame([r for f in fits for r in f["ladder"]])
    # judge each row on its own held-out error: only the rows that pass are written, carded and enter the laws
    verdicts = [written.judge_acmx(r) for r in cand.to_dict("records")]
    cand = cand.assign(written=[v is None for v in verdicts])
    params = cand[cand.written].drop(columns=["written"])
    kept = set(zip(params.device, params.temp_c))
    # joint temperature laws per device (parallel over devices), on the written rows' temperatures
    devs = list(dict.fromkeys(params.device))
    largs = []
    for dev in devs:
        sel = [(d, f) for d, f in zip(todo, fits) if d.lut.device == dev and (dev, d.lut.temp_c) in kept]
        per_t = {d.lut.temp_c: {k: f["row"][k] for k in acmx.CURRENT_PARAMS} for d, f in sel}
        if sum(not is_extrapolated(t) for t in per_t) >= 3:
            largs.append((fit_key("laws", dev, [d.lut.key for d, _ in sel], sorted((t, sorted(p.items()))
                                                                                      for t, p in per_t.items())),
                          dev, [d.lut for d, _ in sel], per_t))
    print(f"devices: joint temperature laws and leave-one-out for {len(largs)} devices", flush=True)
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(largs) or 1))) as ex:
        lres = list(ex.map(_law_cached, largs))
    law_par = pd.DataFrame([dict(r, process=process) for x in lres for r in x["param_rows"]])
    law_tmp = pd.DataFrame([dict(r, process=process) for x in lres for r in x["temp_rows"]])
    card.compile_model()
    cards = {}
    for t, g in params.groupby("temp_c"):   # a temperature with no written row gets no card
        pp = {r.device: {k: float(getattr(r, k)) for k in acmx.ALL_PARAMS} for r in g.itertuples()}
        out = sorted(d for d in cand[np.isclose(cand.temp_c, t)].device if d not in pp)
        cards[float(t)] = card.write_card(
            process, float(t), pp, provenance="Fitted per temperature (params_acmx.csv); only the devices whose "
            "held-out worst error passes its bound" + (f"; left out here: {', '.join(out)}." if out else "."))
    return dict(params=params, candidates=cand, ladder=lad, laws=law_par, law_temps=law_tmp, cards=cards,
                left_out=[v for v in verdicts if v is not None],
                luts={(d.lut.process, d.lut.device, d.lut.temp_c): d.lut for d in todo})


def _law_star(a: tuple) -> dict:
    dev, luts, per_t = a
    return laws.law_report(dev, luts, per_t)


def write_outputs(res: dict, root=None) -> None:
    """params_acmx.csv (the written rows), candidates/params_acmx.csv (every row, with `written`), ladder.csv,
    laws_acmx.csv, laws_acmx_temps.csv under out/devices/."""
    root = Path(root or out_dir() / "devices")
    (root / "candidates").mkdir(parents=True, exist_ok=True)
    res["candidates"].to_csv(root / "candidates" / "params_acmx.csv", index=False, float_format="%.9g")
    res["params"].to_csv(root / "params_acmx.csv", index=False, float_format="%.9g")
    res["ladder"].drop(columns=["params"]).to_csv(root / "ladder.csv", index=False, float_format="%.6g")
    res["laws"].to_csv(root / "laws_acmx.csv", index=False, float_format="%.6g")
    res["law_temps"].to_csv(root / "laws_acmx_temps.csv", index=False, float_format="%.6g")
