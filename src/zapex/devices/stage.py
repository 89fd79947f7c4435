"""The `devices` stage: LUTs, gm/ID extraction, sigma, lmfit refinement, validity domain, temperature laws.

`run(corners, jobs)` writes under out/devices/: lut/*.npz|csv, params.csv and params_acmx.csv (the rows that pass
their held-out gate; every row under candidates/), the cards, fit_report.csv, temp_laws.csv, fin_scaling.csv,
written_check.csv, gmid_sweeps.npz and plots/*.png, then calls zapex.devices.ieff (if present). Every row carries
the cache keys of the runs it comes from.
"""
from __future__ import annotations

import importlib
import importlib.util
import json
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from ..gates.core import record
from ..gates.judge import record_left_out
from ..corners import CornerList, is_extrapolated
from ..kit import FLAVOUR_VT, find_kit
from ..sim import Job, RunResult, SimulationError, run_jobs
from ..sim.cache import out_dir
from .. import REPORTS_DIR
from . import acm, extract, fit, written
from .floor import DOMAIN_VMAX_V, VDS_MIN_V, Floor, flavour_domain, floor_from_result, floor_job
from .lut import Lut, lut_from_result, lut_job, polarity, vgs_sweep_job, write_lut
from .params import write_params

FIN_SCALING_TEMP_C = 25.0


def devices_of(flavours: tuple[str, ...]) -> list[tuple[str, str]]:
    """[(device, flavour)] for both polarities of each flavour."""
    return [(f"{pol}_{FLAVOUR_VT[f]}", f) for f in flavours for pol in ("nmos", "pmos")]


@dataclass
class DeviceRuns:
    """The two ngspice runs behind one device and temperature."""

    lut: Lut
    vgs: np.ndarray      # gm/ID sweep at VDS = phi_t/2
    id: np.ndarray
    gmid_key: str
    floor: Floor | None = None


def sim_jobs(device: str, temp_c: float, process: str = "tt", model_card: Path | None = None,
             lut_step_v: float = 0.005, gmid_step_v: float = extract.GMID_VGS_STEP_V) -> tuple[Job, Job, Job]:
    """(LUT job, gm/ID sweep job at VDS = phi_t/2, current-floor job) for one device and temperature."""
    kit = find_kit()
    return (lut_job(kit, device, temp_c, process, step_v=lut_step_v, model_card=model_card),
            vgs_sweep_job(kit, device, temp_c, float(acm.phi_t(temp_c)) / 2, process,
                          vgs_start_v=extract.GMID_VGS_START_V, vgs_step_v=gmid_step_v, model_card=model_card),
            floor_job(kit, device, temp_c, process, model_card=model_card))


def collect(device: str, temp_c: float, process: str, jl: Job, jg: Job, rl: RunResult, rg: RunResult,
            rf: RunResult | None = None) -> DeviceRuns:
    """Turn the run results into a Lut (with its resolution floor), the gm/ID sweep arrays and the current floor."""
    lut = lut_from_result(rl, jl, device, process, temp_c)
    p = rg.raw.plot()
    vg = np.real(p["v(g)"]) * (-1 if polarity(device) == "pmos" else 1)
    idd = np.abs(np.real(p["i(vd)"]))
    q = extract.id_quantum(np.concatenate([lut.id.ravel(), idd]))
    lut.id_floor = extract.RESOLUTION_FACTOR * q
    fl = None
    if rf is not None:
        fl = floor_from_result(rf, device, temp_c)
        fl.quantum = max(fl.quantum, q)   # the resolution measured on the LUT and gm/ID sweep
    return DeviceRuns(lut, vg, idd, rg.key, fl)


def domains_of(runs: list[tuple[str, DeviceRuns]]) -> dict[str, tuple[fit.Domain, str]]:
    """The 4PM domain per flavour from the measured floors of all its devices and temperatures, and why."""
    out = {}
    for fl in dict.fromkeys(f for f, _ in runs):
        vmin, b = flavour_domain([r.floor for f, r in runs if f == fl])
        j = int(np.argmin(abs(b.vds - DOMAIN_VMAX_V)))
        why = (f"{b.device} at {b.temp_c:g} C: below VGS = {vmin:.3f} V the current falls under its floor "
               f"max(1000 quanta, 20 x leak) (leak at VDS = {DOMAIN_VMAX_V} V: {b.leak[j]:.2e} A, "
               f"{'GIDL' if b.gidl[j] else 'junction'}; floor sweep `{b.key[:12]}`)" if vmin > 0 else
               "VGS = 0 (grid start): above the floor at every temperature")
        out[fl] = (fit.Domain(vmin, DOMAIN_VMAX_V, VDS_MIN_V, DOMAIN_VMAX_V), why)
    return out


def analyse(runs: DeviceRuns, flavour: str, domain: fit.Domain, seed: int = 1, domain_why: str = "") -> dict:
    """gm/ID extraction, sigma, lmfit on the flavour's domain for one device and temperature -> params row + report."""
    lut = runs.lut
    t = lut.temp_c
    g0 = extract.extract_gmid(runs.vgs, runs.id, t)
    sg = extract.extract_sigma(lut, g0.vgs_t)
    g = extract.extract_gmid(runs.vgs, runs.id, t, sg.sigma)
    p0 = dict(vt0=g.vt0, i_s=g.i_s, n=g.n, sigma=sg.sigma)
    ds = fit.fit_fixed(lut, domain, p0, seed=seed)
    if domain_why:
        ds.causes["vgs_min"] = domain_why
    f = ds.fit
    conv = bool(f.success)
    nan = float("nan")
    row = dict(device=lut.device, flavour=flavour, polarity=polarity(lut.device), process=lut.process, temp_c=t,
               extrapolated=is_extrapolated(t),
               vt0_v=f.vt0 if conv else nan, i_s_a=f.i_s if conv else nan, n=f.n if conv else nan,
               sigma=f.sigma if conv else nan,
               vt0_gmid_v=g.vt0, i_s_gmid_a=g.i_s, n_gmid=g.n, sigma_gmd_gm=sg.sigma,
               vgs_min_v=f.domain.vgs_min, vgs_max_v=f.domain.vgs_max, vds_min_v=f.domain.vds_min,
               vds_max_v=f.domain.vds_max, heldout_max_err_pct=f.heldout_max_err_pct,
               heldout_median_err_pct=f.heldout_median_err_pct, domain_max_err_pct=f.domain_max_err_pct,
               domain_meets_bound=ds.meets_bound, reaches_0p30v=ds.reaches_required, fit_converged=conv,
               fit_nfev=f.nfev, plateau_flatness_pct=g.plateau.flatness_pct, cache_key=lut.key,
               cache_key_gmid=runs.gmid_key, **written.cause_4pm(lut, f.params, f.domain))
    beyond = fit.beyond_domain(lut, f)
    report = dict(device=lut.device, process=lut.process, temp_c=t, extrapolated=is_extrapolated(t), fit_success=f.success,
                  fit_message=f.message, nfev=f.nfev, n_fit=f.n_fit, n_heldout=f.n_heldout, seed=f.seed,
                  stderr_vt0_v=f.stderr["vt0"], stderr_i_s_a=f.stderr["i_s"], stderr_n=f.stderr["n"],
                  stderr_sigma=f.stderr["sigma"], correl=json.dumps({k: round(v, 3) for k, v in f.correl.items()}),
                  worst_vgs_v=f.worst_vgs, worst_vds_v=f.worst_vds,
                  plateau_vgs_lo_v=g.plateau.vgs_lo, plateau_vgs_hi_v=g.plateau.vgs_hi,
                  plateau_gm_id_max=g.plateau.gm_id_max, plateau_flatness_pct=g.plateau.flatness_pct,
                  vgs_t_v=g.vgs_t, id_quantum_a=g.id_quantum, id_floor_a=lut.id_floor,
                  sigma_min=sg.sigma_min, sigma_max=sg.sigma_max,
                  **beyond, **{f"cause_{k}": v for k, v in ds.causes.items()}, cache_key=lut.key)
    return dict(row=row, report=report, gmid=dict(vgs=g.vgs, gm_id=g.gm_id, vgs_t=g.vgs_t, vt0=g.vt0,
                                                  gm_id_max=g.plateau.gm_id_max,
                                                  plateau=(g.plateau.vgs_lo, g.plateau.vgs_hi)))


def _analyse_star(a: tuple) -> dict:
    return analyse(*a)


def floor_runs(pairs: list[tuple[str, str]], temps: list[float], process: str, jobs: int | None,
               model_card: Path | None = None) -> list[tuple[str, Floor]]:
    """(flavour, Floor) of every device and temperature (the small floor sweeps only)."""
    kit = find_kit()
    keys = [(d, f, t) for d, f in pairs for t in temps]
    res = run_jobs([floor_job(kit, d, t, process, model_card) for d, _, t in keys], jobs)
    return [(f, floor_from_result(r, d, t)) for (d, f, t), r in zip(keys, res)]


def characterise(pairs: list[tuple[str, str]], temps: list[float], process: str = "tt", jobs: int | None = None,
                 model_card: Path | None = None, seed: int = 1, lut_step_v: float = 0.005,
                 gmid_step_v: float = extract.GMID_VGS_STEP_V, write: bool = False,
                 domain_temps: list[float] | None = None, keep_runs: bool = False) -> tuple[list[dict], list[str]]:
    """Simulate and analyse every (device, flavour) x temperature; returns (results, failures).

    The 4PM domain of each flavour comes from the current floors at `domain_temps` (default: `temps`), so a
    run on a subset of the corner list's temperatures can use the same domain as the full list.
    """
    keys, jl = [], []
    for dev, fl in pairs:
        for t in temps:
            keys.append((dev, fl, t))
            jl.extend(sim_jobs(dev, t, process, model_card, lut_step_v, gmid_step_v))
    res = run_jobs(jl, jobs, strict=False)
    failures, done = [], []
    for i, (dev, fl, t) in enumerate(keys):
        rl, rg, rf = res[3 * i], res[3 * i + 1], res[3 * i + 2]
        errs = [r for r in (rl, rg, rf) if isinstance(r, SimulationError)]
        if errs:
            failures.extend(f"{dev} {t:g} C: {e}" for e in errs)
            continue
        runs = collect(dev, t, process, jl[3 * i], jl[3 * i + 1], rl, rg, rf)
        if write:
            write_lut(runs.lut)
        done.append((fl, runs))
    floors = [(f, r.floor) for f, r in done]
    extra = [t for t in (domain_temps or []) if t not in temps]
    if extra:
        q_ref = max((r.floor.quantum for _, r in done), default=0.0)
        for f, fl in floor_runs(pairs, extra, process, jobs, model_card):
            fl.quantum = max(fl.quantum, q_ref)   # the current resolution measured on the LUTs
            floors.append((f, fl))
    doms = domains_of([(f, _FloorOnly(fl)) for f, fl in floors]) if floors else {}
    todo = [(runs, fl, doms[fl][0], seed, doms[fl][1]) for fl, runs in done]
    n = max(1, min(jobs or 1, len(todo)))
    if n > 1:
        with ProcessPoolExecutor(max_workers=n) as ex:
            out = list(ex.map(_analyse_star, todo))
    else:
        out = [analyse(*a) for a in todo]
    if keep_runs:
        for o, (fl, runs) in zip(out, done):
            o["runs"] = runs
    return out, failures


@dataclass
class _FloorOnly:
    floor: Floor


def fin_scaling(pairs: list[tuple[str, str]], process: str, temp_c: float, jobs: int | None) -> pd.DataFrame:
    """ID(nfin=3) / (3 ID(nfin=1)) - 1 over the LUT grid (VDS > 0, ID above resolution), per device."""
    kit = find_kit()
    jl = [lut_job(kit, d, temp_c, process, nfin=nf) for d, _ in pairs for nf in (1, 3)]
    res = run_jobs(jl, jobs)
    rows = []
    for i, (d, _) in enumerate(pairs):
        l1 = lut_from_result(res[2 * i], jl[2 * i], d, process, temp_c, 1)
        l3 = lut_from_result(res[2 * i + 1], jl[2 * i + 1], d, process, temp_c, 3)
        ok = (l1.vds[None, :] > 0) & (l1.id > 1e-12)
        with np.errstate(divide="ignore", invalid="ignore"):
            r = (l3.id / (3 * l1.id) - 1)[ok] * 100
        sub = ok & (l1.vgs[:, None] <= 0.30 + 1e-9) & (l1.vds[None, :] <= 0.30 + 1e-9)
        with np.errstate(divide="ignore", invalid="ignore"):
            r3 = (l3.id / (3 * l1.id) - 1)[sub] * 100
        rows.append(dict(device=d, process=process, temp_c=temp_c, max_abs_dev_pct=float(np.abs(r).max()),
                         median_dev_pct=float(np.median(r)), max_abs_dev_0p30_pct=float(np.abs(r3).max()),
                         cache_key_nfin1=res[2 * i].key, cache_key_nfin3=res[2 * i + 1].key))
    return pd.DataFrame(rows)


def temp_laws(params: pd.DataFrame) -> pd.DataFrame:
    """Per device and parameter: law fitted on -40..125 C rows, residual there, and error at extrapolated rows."""
    rows = []
    for dev, g in params.groupby("device", sort=False):
        g = g[g.fit_converged.astype(bool)]
        q = g[~g.extrapolated.astype(bool)]
        if len(q) < 3:
            continue
        for name, col in (("vt0", "vt0_v"), ("i_s", "i_s_a"), ("n", "n"), ("sigma", "sigma")):
            law = fit.fit_temp_law(name, q.temp_c.to_numpy(), q[col].to_numpy())
            ex = g[g.extrapolated.astype(bool)]
            ext = [float(fit.eval_temp_law(name, law, t)) for t in ex.temp_c]
            dev_ext = [((v / e - 1) * 100 if name == "i_s" else v - e) for v, e in zip(ex[col], ext)]
            rows.append(dict(device=dev, param=name, law=law["law"], a=law["a"], b=law["b"],
                             max_abs_resid=law["max_abs_resid"], resid_kind=law["resid_kind"],
                             temps_fitted=" ".join(f"{t:g}" for t in q.temp_c),
                             extrapolated_temps=" ".join(f"{t:g}" for t in ex.temp_c),
                             extrapolated_dev=" ".join(f"{v:.3g}" for v in dev_ext)))
    cols = ["device", "param", "law", "a", "b", "max_abs_resid", "resid_kind", "temps_fitted",
            "extrapolated_temps", "extrapolated_dev"]
    return pd.DataFrame(rows, columns=cols)   # empty (with its columns) when < 3 qualified temperatures


def vt0_figures(candidates: pd.DataFrame, processes: tuple[str, ...], flavours: tuple[str, ...]) -> list:
    """devices.vt0_order per process (the specification's invariant on fitted VT0, SL < L < R) over every converged
    4PM fit, written or left out: not an accuracy gate, so it holds over the candidates (none when the list lacks
    a flavour)."""
    from ..gates.figures import vt0_order_figures
    if not {"R", "L", "SL"} <= set(flavours):
        return []
    conv = candidates[candidates.fit_converged.astype(str).str.lower().isin(("true", "1"))]
    return [f.gate.figure(f.scope, f.measured, "over every converged 4PM fit (out/devices/candidates/params.csv: "
                          f"{int((conv.process == f.scope).sum())} of {int((candidates.process == f.scope).sum())} "
                          f"rows), written or left out; {f.detail}")
            for f in vt0_order_figures(conv.to_dict("records"), processes)]


def device_gates(params: pd.DataFrame, acmx_params: pd.DataFrame, processes: tuple[str, ...],
                 flavours: tuple[str, ...], temps: dict[str, tuple[float, ...]]) -> list:
    """Held-out error of the 4PM and of ACMX per process from the rows' own held-out column over every expected
    row, and the VT0 order SL < L < R when the list has all three flavours. A fit that did not converge, or a
    missing row, counts as a failed point. The gate cases (tests/cases/gate_cases.py) use this; the stage itself
    measures the held-out figures over what it writes (zapex.devices.written.check_written)."""
    from ..gates.catalogue import GATES
    from ..gates.figures import heldout_figures, vt0_order_figures

    def rows(df: pd.DataFrame) -> list[dict]:
        out = df.to_dict("records")
        for r in out:
            if "fit_converged" in r and not bool(r["fit_converged"]):
                r["heldout_max_err_pct"] = float("nan")
        return out
    expected = {p: [(d, t) for d, _ in devices_of(flavours) for t in temps[p]] for p in processes}
    return (heldout_figures(GATES["devices.heldout_4pm"], rows(params), expected)
            + heldout_figures(GATES["devices.heldout_acmx"], rows(acmx_params), expected)
            + (vt0_order_figures(params.to_dict("records"), processes)
               if {"R", "L", "SL"} <= set(flavours) else []))


def run(corners: CornerList, jobs: int) -> None:
    """Run the whole devices stage for a corner list (every listed process, each at the list's temperatures
    plus those of its Liberty corners, e.g. 100 C for ss_0p63v_100c).

    Each 4PM and ACMX row is judged on its own held-out worst error (zapex.devices.written): every row goes to
    out/devices/candidates/, only the rows that pass to params.csv, params_acmx.csv and the cards; the others are
    recorded as left out, by name. The held-out figures are then measured over the written files."""
    from . import extended, plots, trends
    from .card import check_card, models_dir
    root = out_dir() / "devices"
    root.mkdir(parents=True, exist_ok=True)
    for old in [*models_dir().glob("acm_*.pm"), models_dir() / "reach.csv"]:   # cards of an earlier run, and
        old.unlink(missing_ok=True)               # the reach playback stated for them, never stand for this one
    pairs = devices_of(corners.flavours)
    out, failures, ext, doms, checks, laws, fins = [], [], [], {}, [], [], []
    failed_why: dict[tuple[str, str, float], str] = {}
    for process in corners.processes:
        temps = list(corners.temps_of(process))
        o, f = characterise(pairs, temps, process, jobs, write=True, keep_runs=True)
        out += o
        failures += f
        for msg in f:   # '<device> <T> C: <error>'
            dev, t = msg.split()[:2]
            failed_why.setdefault((process, dev, float(t)), f"its ngspice run failed: {msg.split(': ', 1)[-1]}")
        doms[process] = {r["row"]["flavour"]: (r["row"]["vgs_min_v"], r["report"].get("cause_vgs_min", ""))
                         for r in o}
        x = extended.run_extended(o, process, jobs)
        ext.append(x)
        for t, g in x["params"].groupby("temp_c"):
            c = x["cards"][float(t)]
            pp = {r.device: {k: float(getattr(r, k)) for k in extended.acmx.ALL_PARAMS} for r in g.itertuples()}
            chk = check_card(c, float(t), pp, jobs=jobs)
            checks.append(dict(process=process, temp_c=float(t), card=c.name, **chk))
        fs_t = FIN_SCALING_TEMP_C if FIN_SCALING_TEMP_C in temps else temps[len(temps) // 2]
        fins.append(fin_scaling(pairs, process, fs_t, jobs))
    for o in out:
        o.pop("runs", None)
    srt = sorted(out, key=lambda o: (o["row"]["process"], o["row"]["device"], o["row"]["temp_c"]))
    verdicts = [written.judge_4pm(o["row"], o["report"]) for o in srt]
    cand = pd.DataFrame([o["row"] for o in srt]).assign(written=[v is None for v in verdicts])
    rep = pd.DataFrame([o["report"] for o in out])
    params = cand[cand.written].drop(columns=["written"])
    write_params(cand, root / written.CANDIDATES / written.PARAMS_4PM)
    write_params(params, root / written.PARAMS_4PM)
    rep.to_csv(root / "fit_report.csv", index=False, float_format="%.6g")
    np.savez_compressed(root / "gmid_sweeps.npz", **{
        f"{o['row']['process']}__{o['row']['device']}__{o['row']['temp_c']:g}__{k}": np.asarray(v)
        for o in out for k, v in o["gmid"].items()})
    for process in corners.processes:
        lw = temp_laws(params[params.process == process])
        lw.insert(1, "process", process)
        laws.append(lw)
    laws = pd.concat(laws, ignore_index=True)
    laws.to_csv(root / "temp_laws.csv", index=False, float_format="%.6g")
    comb = {k: pd.concat([x[k] for x in ext], ignore_index=True)
            for k in ("params", "candidates", "ladder", "laws", "law_temps")}
    comb["luts"] = {k: v for x in ext for k, v in x["luts"].items()}
    extended.write_outputs(comb, root)
    expected = [(p, d, float(t)) for p in corners.processes for d, _ in pairs for t in corners.temps_of(p)]
    left = ([v for v in verdicts if v is not None] + [v for x in ext for v in x["left_out"]]
            + written.failed_runs(expected, set(zip(cand.process, cand.device, cand.temp_c.astype(float))),
                                  failed_why))
    va = pd.DataFrame(checks)
    va.to_csv(root / "va_check.csv", index=False, float_format="%.6g")
    fins = pd.concat(fins, ignore_index=True)
    fins.to_csv(root / "fin_scaling.csv", index=False, float_format="%.6g")
    (root / "failures.txt").write_text("\n".join(failures) + ("\n" if failures else ""))
    first = corners.processes[0]   # the gm/ID pictures show the first process; trends show every process
    plots.make_all([o for o in out if o["row"]["process"] == first], params[params.process == first],
                   root / "plots")
    for process in corners.processes:
        plots.extended_plots(params, comb, root / "plots", process)
    from .report import write_report
    write_report(params, rep, laws, fins, root / "plots", comb, doms, va, left_out=left, candidates=cand)
    trends.write_trends(params, comb["params"], left_out=left)
    n_cand = {"4pm": cand.groupby("process").size().to_dict(),
              "acmx": comb["candidates"].groupby("process").size().to_dict()}
    figs, _ = written.check_written(root, corners.processes, n_cand)
    record("devices", corners, figs + vt0_figures(cand, corners.processes, corners.flavours))
    record_left_out("devices", corners, left)
    print(f"devices: written {len(params)} of {len(cand)} 4PM rows -> {root / 'params.csv'}, "
          f"{len(comb['params'])} of {len(comb['candidates'])} ACMX rows -> {root / 'params_acmx.csv'}, "
          f"{sum(len(x['cards']) for x in ext)} cards; candidates in {root / written.CANDIDATES}; "
          f"{len(failures)} failed runs")
    if importlib.util.find_spec("zapex.devices.ieff") is not None:
        importlib.import_module("zapex.devices.ieff").run(corners, jobs)
    if failures:
        raise SimulationError("devices stage", f"{len(failures)} runs failed: " + "; ".join(failures[:3]), None, "")


GOLDEN_DIR = Path(__file__).resolve().parents[3] / "tests" / "cases" / "golden"   # a test input ZAPEX writes
GOLDEN_GMID_STEPS_V = (0.0005, 0.001, 0.002)
GOLDEN_SEEDS = (1, 2, 3)
GOLDEN_K = 3.0   # tolerance = 3 x the measured spread (but never below the gm/ID sweep step, 1 mV)


def measure_golden(corners: CornerList, jobs: int) -> pd.DataFrame:
    """Golden VT0 (gm/ID and lmfit) per device and temperature with the spread over reruns.

    Spread of vt0_gmid: max - min over gm/ID sweep steps 0.5, 1, 2 mV. Spread of vt0 (lmfit):
    max - min over held-out seeds 1, 2, 3. Tolerance = GOLDEN_K x spread, floored at the 1 mV
    resolution of the gm/ID sweep (the golden values themselves come from the 1 mV sweep, seed 1).
    """
    pairs = devices_of(corners.flavours)
    temps = list(corners.temps_c)
    runs = {}
    for st in GOLDEN_GMID_STEPS_V:
        for sd in (GOLDEN_SEEDS if st == extract.GMID_VGS_STEP_V else (1,)):
            out, fails = characterise(pairs, temps, corners.process, jobs, seed=sd, gmid_step_v=st)
            if fails:
                raise SimulationError("golden", "; ".join(fails[:3]), None, "")
            runs[(st, sd)] = {(o["row"]["device"], o["row"]["temp_c"]): o["row"] for o in out}
    base = runs[(extract.GMID_VGS_STEP_V, 1)]
    rows = []
    for (dev, t), r in base.items():
        g = [runs[(st, 1)][(dev, t)]["vt0_gmid_v"] for st in GOLDEN_GMID_STEPS_V]
        f = [runs[(extract.GMID_VGS_STEP_V, sd)][(dev, t)]["vt0_v"] for sd in GOLDEN_SEEDS]
        sg, sf = float(np.ptp(g)), float(np.ptp(f))
        rows.append(dict(device=dev, temp_c=t, extrapolated=is_extrapolated(t),
                         vt0_gmid_v=r["vt0_gmid_v"], vt0_gmid_spread_v=sg,
                         vt0_gmid_tol_v=max(GOLDEN_K * sg, extract.GMID_VGS_STEP_V),
                         vt0_v=r["vt0_v"], vt0_spread_v=sf, vt0_tol_v=max(GOLDEN_K * sf, extract.GMID_VGS_STEP_V),
                         n_gmid=r["n_gmid"], i_s_gmid_a=r["i_s_gmid_a"], cache_key=r["cache_key"],
                         cache_key_gmid=r["cache_key_gmid"]))
    df = pd.DataFrame(rows).sort_values(["device", "temp_c"])
    GOLDEN_DIR.mkdir(parents=True, exist_ok=True)
    df.to_csv(GOLDEN_DIR / "devices_vt0.csv", index=False, float_format="%.6g")
    return df


if __name__ == "__main__":   # python -m zapex.devices.stage golden [-j N]
    import sys
    from ..corners import load_corners
    from ..sim.runner import default_jobs
    if sys.argv[1:2] == ["golden"]:
        j = int(sys.argv[3]) if sys.argv[2:3] == ["-j"] else default_jobs()
        print(measure_golden(load_corners(), j).to_string())


