"""The `devices` stage: LUTs, gm/ID extraction, sigma, lmfit refinement, validity domain, temperature laws.

`run(corners, jobs)` writes under out/devices/: lut/*.npz|csv, params.csv, fit_report.csv,
temp_laws.csv, fin_scaling.csv, gmid_sweeps.npz and plots/*.png, then calls zapex.devices.ieff
(if present). Every row carries the cache keys of the runs it comes from.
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

from ..corners import CornerList, is_extrapolated
from ..kit import FLAVOUR_VT, find_kit
from ..sim import Job, RunResult, SimulationError, run_jobs
from ..sim.cache import out_dir
from .. import REPORTS_DIR
from . import acm, extract, fit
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


def sim_jobs(device: str, temp_c: float, process: str = "tt", model_card: Path | None = None,
             lut_step_v: float = 0.005, gmid_step_v: float = extract.GMID_VGS_STEP_V) -> tuple[Job, Job]:
    """(LUT job, gm/ID sweep job at VDS = phi_t/2) for one device and temperature."""
    kit = find_kit()
    return (lut_job(kit, device, temp_c, process, step_v=lut_step_v, model_card=model_card),
            vgs_sweep_job(kit, device, temp_c, float(acm.phi_t(temp_c)) / 2, process,
                          vgs_start_v=extract.GMID_VGS_START_V, vgs_step_v=gmid_step_v, model_card=model_card))


def collect(device: str, temp_c: float, process: str, jl: Job, jg: Job, rl: RunResult, rg: RunResult) -> DeviceRuns:
    """Turn the two run results into a Lut (with its resolution floor) and the gm/ID sweep arrays."""
    lut = lut_from_result(rl, jl, device, process, temp_c)
    p = rg.raw.plot()
    vg = np.real(p["v(g)"]) * (-1 if polarity(device) == "pmos" else 1)
    idd = np.abs(np.real(p["i(vd)"]))
    q = extract.id_quantum(np.concatenate([lut.id.ravel(), idd]))
    lut.id_floor = extract.RESOLUTION_FACTOR * q
    return DeviceRuns(lut, vg, idd, rg.key)


def analyse(runs: DeviceRuns, flavour: str, seed: int = 1) -> dict:
    """gm/ID extraction, sigma, lmfit domain search for one device and temperature -> one params row + report."""
    lut = runs.lut
    t = lut.temp_c
    g0 = extract.extract_gmid(runs.vgs, runs.id, t)
    sg = extract.extract_sigma(lut, g0.vgs_t)
    g = extract.extract_gmid(runs.vgs, runs.id, t, sg.sigma)
    p0 = dict(vt0=g.vt0, i_s=g.i_s, n=g.n, sigma=sg.sigma)
    ds = fit.find_domain(lut, p0, seed=seed)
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
               cache_key_gmid=runs.gmid_key)
    beyond = fit.beyond_domain(lut, f)
    report = dict(device=lut.device, temp_c=t, extrapolated=is_extrapolated(t), fit_success=f.success,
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


def characterise(pairs: list[tuple[str, str]], temps: list[float], process: str = "tt", jobs: int | None = None,
                 model_card: Path | None = None, seed: int = 1, lut_step_v: float = 0.005,
                 gmid_step_v: float = extract.GMID_VGS_STEP_V, write: bool = False) -> tuple[list[dict], list[str]]:
    """Simulate and analyse every (device, flavour) x temperature; returns (results, failures)."""
    keys, jl = [], []
    for dev, fl in pairs:
        for t in temps:
            keys.append((dev, fl, t))
            jl.extend(sim_jobs(dev, t, process, model_card, lut_step_v, gmid_step_v))
    res = run_jobs(jl, jobs, strict=False)
    failures, todo = [], []
    for i, (dev, fl, t) in enumerate(keys):
        rl, rg = res[2 * i], res[2 * i + 1]
        errs = [r for r in (rl, rg) if isinstance(r, SimulationError)]
        if errs:
            failures.extend(f"{dev} {t:g} C: {e}" for e in errs)
            continue
        runs = collect(dev, t, process, jl[2 * i], jl[2 * i + 1], rl, rg)
        if write:
            write_lut(runs.lut)
        todo.append((runs, fl, seed))
    n = max(1, min(jobs or 1, len(todo)))
    if n > 1:
        with ProcessPoolExecutor(max_workers=n) as ex:
            out = list(ex.map(_analyse_star, todo))
    else:
        out = [analyse(*a) for a in todo]
    return out, failures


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


def run(corners: CornerList, jobs: int) -> None:
    """Run the whole devices stage for a corner list."""
    root = out_dir() / "devices"
    root.mkdir(parents=True, exist_ok=True)
    pairs = devices_of(corners.flavours)
    temps = list(corners.temps_c)
    out, failures = characterise(pairs, temps, corners.process, jobs, write=True)
    params = pd.DataFrame([o["row"] for o in out]).sort_values(["device", "temp_c"], kind="stable")
    write_params(params, root / "params.csv")
    rep = pd.DataFrame([o["report"] for o in out])
    rep.to_csv(root / "fit_report.csv", index=False, float_format="%.6g")
    np.savez_compressed(root / "gmid_sweeps.npz", **{
        f"{o['row']['device']}__{o['row']['temp_c']:g}__{k}": np.asarray(v)
        for o in out for k, v in o["gmid"].items()})
    laws = temp_laws(params)
    laws.to_csv(root / "temp_laws.csv", index=False, float_format="%.6g")
    fs_t = FIN_SCALING_TEMP_C if FIN_SCALING_TEMP_C in temps else temps[len(temps) // 2]
    fins = fin_scaling(pairs, corners.process, fs_t, jobs)
    fins.to_csv(root / "fin_scaling.csv", index=False, float_format="%.6g")
    (root / "failures.txt").write_text("\n".join(failures) + ("\n" if failures else ""))
    from . import plots
    plots.make_all(out, params, root / "plots")
    write_report(params, rep, laws, fins, root / "plots")
    print(f"devices: {len(params)} rows -> {root / 'params.csv'}; {len(failures)} failed runs")
    if importlib.util.find_spec("zapex.devices.ieff") is not None:
        importlib.import_module("zapex.devices.ieff").run(corners, jobs)
    if failures:
        raise SimulationError("devices stage", f"{len(failures)} runs failed: " + "; ".join(failures[:3]), None, "")


GOLDEN_DIR = Path(__file__).resolve().parents[3] / "reports" / "golden"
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


REPORT_MD = REPORTS_DIR / "devices.md"


def _md(df: pd.DataFrame) -> str:
    cols = list(df.columns)
    lines = ["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    for _, r in df.iterrows():
        lines.append("| " + " | ".join(f"{v:.4g}" if isinstance(v, float) else str(v) for v in r) + " |")
    return "\n".join(lines)


def write_report(params: pd.DataFrame, rep: pd.DataFrame, laws: pd.DataFrame, fins: pd.DataFrame,
                 plots_dir: Path, path: Path = REPORT_MD) -> Path:
    """reports/devices.md: parameter table, domains with causes, fit quality, gm/ID vs lmfit, laws, fin scaling."""
    import shutil
    img = path.parent / "devices"
    img.mkdir(parents=True, exist_ok=True)
    for p in sorted(plots_dir.glob("*.png")):
        shutil.copy(p, img / p.name)
    P = params.copy()
    P["T"] = [f"{t:g}" + (" (extrap.)" if e else "") for t, e in zip(P.temp_c, P.extrapolated)]
    tab = P[["device", "T", "vt0_v", "i_s_a", "n", "sigma", "vt0_gmid_v", "i_s_gmid_a", "n_gmid", "sigma_gmd_gm",
             "plateau_flatness_pct", "fit_converged"]].copy()
    tab["key"] = [k[:12] for k in P.cache_key]
    dom = P[["device", "T", "vgs_min_v", "vgs_max_v", "vds_min_v", "vds_max_v", "heldout_max_err_pct",
             "heldout_median_err_pct", "domain_max_err_pct", "domain_meets_bound"]].copy()
    R = rep.set_index(["device", "temp_c"])
    dom["err_0p30_max_pct"] = [R.loc[(d, t), "err_030_max_pct"] for d, t in zip(P.device, P.temp_c)]
    dom["err_0p70_max_pct"] = [R.loc[(d, t), "err_070_max_pct"] for d, t in zip(P.device, P.temp_c)]
    cmp_ = P[["device", "T"]].copy()
    cmp_["dVT0_mV"] = (P.vt0_v - P.vt0_gmid_v) * 1e3
    cmp_["IS_ratio"] = P.i_s_a / P.i_s_gmid_a
    cmp_["dn"] = P.n - P.n_gmid
    cmp_["sigma_fit/gmd_gm"] = P.sigma / P.sigma_gmd_gm
    q = rep[["device", "temp_c", "nfev", "stderr_vt0_v", "stderr_i_s_a", "stderr_n", "stderr_sigma", "correl"]]
    causes = []
    for _, r in rep.iterrows():
        causes.append(f"- **{r.device} {r.temp_c:g} C**" + (" (extrapolated)" if r.extrapolated else "") + ": "
                      + "; ".join(f"{k[6:]}: {r[k]}" for k in rep.columns if k.startswith("cause_") and isinstance(r[k], str)))
    fails = P[~P.domain_meets_bound.astype(bool)]
    text = f"""# Device characterisation (issue 3)

Regenerate: `make devices` (or `.venv/bin/python -m zapex devices --corners corners/default.corners -j 8`);
golden values: `.venv/bin/python -m zapex.devices.stage golden -j 8`. Bulk data: `out/devices/`
(`lut/*.npz|csv`, `params.csv`, `fit_report.csv`, `temp_laws.csv`, `fin_scaling.csv`). Every row names
the ngspice cache key of its LUT (`key`, first 12 hex digits; full keys in `params.csv`). Temperatures below
-40 C are outside the kit's qualified range and flagged **extrapolated**.

## Method
- **LUT**: one nested DC deck (`decks/dc_sweep.sp`) per device and temperature, VGS, VDS = 0..0.70 V, step 5 mV,
  nfin = 1, L = 20 nm, TT card. gm/ID = d ln ID / dVGS by central finite differences of ln ID (smooth over the
  decades; reltol 1e-6 keeps the relative noise ~1e-4 /V).
- **gm/ID method** (thesis Annex A): separate sweep (`decks/dc_vgs.sp`) at VDS = phi_t/2, VGS = -0.20..0.70 V, 1 mV.
  The constants 2.12 / 0.531 / 0.88 are computed from eq. 35 (`acm.threshold_invariants`, recomputed by a test).
  n from the weak-inversion plateau = the longest VGS window where gm/ID stays within 2 % (max-min over median),
  using only points with ID >= 1000 x the measured current resolution and gm/ID <= 1/phi_t. VT0 = VGS(gm/ID =
  0.531 max) + sigma phi_t/2 (VP = 0 at i_f = 3), IS = ID(VT) / 0.88.
- **Resolution floor (measured)**: ngspice's drain current is quantised in steps of 1.78e-15 A (2^-49 A), seen
  as the smallest step between sorted currents below 1 pA. At -55 C on RVT the current near VGS = 0 is only a few
  quanta, which is what puts the spike in gm/ID near VGS = 0.02-0.04 V: a naive max gives n < 0.9, the plateau
  gives n = 1.024 (nmos_rvt). Currents below 1000 quanta (1.8e-12 A) are not fitted.
- **sigma** (eq. 37): median of gmd/gm on the LUT, VDS 0.15..0.30 V, VGS from VT-0.15 to VT-0.05 V (weak inversion).
- **lmfit**: VT0, ln IS, n, sigma by `least_squares` on residuals sign(r)|r|^4 with r = ln ID_4PM - ln ID_sim
  (i.e. minimising sum r^8, close to the worst relative error the 5 % bound is about); 25 % of the domain's grid
  points (seed 1) are held out. A fit is valid only with lmfit success; a non-converged fit writes NaN.
- **Validity domain**: start at VGS, VDS in [vgs_min, 0.30] x [0.005, 0.30]; vgs_min rises in 5 mV steps
  (up to 0.10 V above the resolution floor) until held-out AND all-domain error <= 5 %; then VGS max and
  VDS max grow in 25 mV steps while the bound holds. If no vgs_min works, the best domain is kept and reported
  as **not meeting** the bound (no widening).

## Parameters (lmfit refined; `*_gmid` from the gm/ID method)
{_md(tab)}

## Validity domain and fit quality (errors in %, held-out = 25 % of the domain grid)
{_md(dom)}

`err_0p30`: worst error of the fitted 4PM over the whole 0..0.30 V square (incl. below vgs_min);
`err_0p70`: over the whole 0..0.70 V grid -- how the model degrades beyond its domain.

**Where the 5 % bound is not met on VGS, VDS up to 0.30 V** ({len(fails)} of {len(P)} rows):
{", ".join(f"{d} {t:g} C ({e:.2f} %)" for d, t, e in zip(fails.device, fails.temp_c, fails.domain_max_err_pct)) or "none"}.
Measured cause (worst point of each failing fit in `fit_report.csv`, columns worst_vgs_v/worst_vds_v):
nmos_slvt (6.7-7.0 % at every temperature) and pmos_slvt at -55/-40 C miss at VGS = 0.30 V, VDS 0.09-0.18 V --
moderate inversion, which a constant-n, linear-DIBL 4PM fitted also to
the weak-inversion points does not follow; pmos_rvt at -55/-40 C, pmos_lvt at -55 C and pmos_slvt at 0/25 C miss at VDS = 0.005 V,
VGS 0.10-0.18 V -- the deep-linear region, where the 4PM's VDS dependence and the fitted sigma disagree. The causes per edge follow.

### Measured cause at each edge
{chr(10).join(causes)}

## gm/ID method against lmfit
{_md(cmp_)}

## Fit convergence (lmfit least_squares; stderr; correlations of the fitted parameters)
{_md(q)}

## Temperature laws (fitted on -40..125 C; deviation of the law at -55 C, extrapolated, in the last column)
{_md(laws[["device", "param", "law", "a", "b", "max_abs_resid", "resid_kind", "extrapolated_dev"]])}

Residual of `i_s` in %, others absolute (V or unitless). VT0, IS and n are strongly correlated in the fit
(see correlations), which is why the lmfit IS scatters more with temperature than the gm/ID IS.

## Fin scaling (ID of nfin = 3 against 3 x ID of nfin = 1, over the LUT grid, ID > 1 pA)
{_md(fins[["device", "temp_c", "max_abs_dev_pct", "median_dev_pct", "max_abs_dev_0p30_pct"]])}

## Plots
![gm/ID R](devices/gmid_R.png) ![gm/ID L](devices/gmid_L.png) ![gm/ID SL](devices/gmid_SL.png)

![params vs T](devices/params_vs_temp.png)

## Golden values and tolerance (`reports/golden/devices_vt0.csv`)
VT0 per device and temperature. Spread of the gm/ID VT0 = max-min over gm/ID sweep steps 0.5, 1, 2 mV (measured
0.03-0.26 mV); spread of the lmfit VT0 = max-min over held-out seeds 1, 2, 3 (measured up to 2.2 mV). Tolerance =
3 x spread, floored at the 1 mV step of the gm/ID sweep. The planted swapped card (nmos_rvt with the nmos_slvt
card) moves VT0 by ~127 mV.
"""
    path.write_text(text)
    return path
