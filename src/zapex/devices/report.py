"""reports/devices.md: the 4PM on its stated domain and the extended model (ACMX) over 0..0.70 V, side by side,
with the term ladder, residual maps, sub-floor causes, C-V fit, temperature laws and the Verilog-A check.
Counts and tables are of the written rows; the rows left out are listed by name with their measured error."""
from __future__ import annotations

import shutil
from pathlib import Path

import numpy as np
import pandas as pd

from .. import REPORTS_DIR
from . import acmx, fit, fitx
from .floor import LEAK_SHARE

REPORT_MD = REPORTS_DIR / "devices.md"


def _md(df: pd.DataFrame) -> str:
    cols = list(df.columns)
    lines = ["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    for _, r in df.iterrows():
        lines.append("| " + " | ".join(f"{v:.4g}" if isinstance(v, float) else str(v) for v in r) + " |")
    return "\n".join(lines)


def _T(df: pd.DataFrame) -> list[str]:
    return [f"{t:g}" + (" (extrap.)" if e else "") for t, e in zip(df.temp_c, df.extrapolated.astype(bool))]


def _per_process(written: pd.DataFrame, cand: pd.DataFrame) -> str:
    """'tt 22 of 36, ss 28 of 42': written rows of the candidates, per process."""
    return ", ".join(f"{p} {int((written.process == p).sum())} of {int((cand.process == p).sum())}"
                     for p in dict.fromkeys(cand.process))


def left_out_lines(left_out: list, what: str) -> list[str]:
    """One Markdown bullet per row left out of `what` ('4PM', 'ACMX'): item, process, measured error, cause."""
    out = []
    for lo in left_out:
        if not lo.what.startswith(what):
            continue
        out.append(f"- **{lo.scope} {lo.item}**: {lo.shown()} held-out worst"
                   + (f" -- {lo.cause}" if lo.cause else "") + f" ({lo.what})")
    return out or ["- none"]


def write_report(params: pd.DataFrame, rep: pd.DataFrame, laws: pd.DataFrame, fins: pd.DataFrame,
                 plots_dir: Path, ext: dict, domains: dict, va: pd.DataFrame, path: Path = REPORT_MD,
                 left_out: list | None = None, candidates: pd.DataFrame | None = None) -> Path:
    """Write reports/devices.md (plots copied to reports/devices/): the written rows (those that pass their
    held-out gate), counted as written, and every row left out by name with its measured error and cause."""
    left_out = list(left_out or [])
    cand4 = candidates if candidates is not None else params
    candx = ext.get("candidates", ext["params"])
    img = path.parent / "devices"
    img.mkdir(parents=True, exist_ok=True)
    for p in sorted(plots_dir.glob("*.png")):
        shutil.copy(p, img / p.name)
    P = params.copy()
    P["T"] = _T(P)
    first = list(domains)[0] if domains else P.process.iloc[0]   # the corner list's first process
    tab = P[["process", "device", "T", "vt0_v", "i_s_a", "n", "sigma", "vt0_gmid_v", "i_s_gmid_a", "n_gmid",
             "sigma_gmd_gm", "fit_converged"]].copy()
    tab["key"] = [k[:12] for k in P.cache_key]
    R = rep.set_index(["process", "device", "temp_c"]) if "process" in rep.columns else \
        rep.assign(process=P.process.iloc[0]).set_index(["process", "device", "temp_c"])
    dom = P[["process", "device", "T", "vgs_min_v", "vgs_max_v", "vds_max_v", "heldout_max_err_pct",
             "heldout_median_err_pct", "domain_max_err_pct", "domain_meets_bound"]].copy()
    dom["err_0p70_max_pct"] = [R.loc[(p, d, t), "err_070_max_pct"] for p, d, t in zip(P.process, P.device, P.temp_c)]
    fails = P[~P.domain_meets_bound.astype(bool)]
    miss = [f"- **{r.process} {r.device} {r.temp_c:g} C**" + (" (extrapolated)" if r.extrapolated else "") + f": "
            f"{R.loc[(r.process, r.device, r.temp_c), 'cause_bound']}" for r in fails.itertuples()
            if (r.process, r.device, r.temp_c) in R.index and isinstance(R.loc[(r.process, r.device, r.temp_c),
                                                                                  'cause_bound'], str)]
    dom_lines = [f"- {proc} {fl}: VGS {v:.3f}..0.30 V, VDS 0.005..0.30 V -- {why}"
                 for proc, d in domains.items() for fl, (v, why) in d.items()]
    X = ext["params"].copy()
    X["T"] = _T(X)
    xfit = X[["process", "device", "T", "heldout_max_err_pct", "heldout_median_err_pct", "all_max_err_pct",
              "worst_vgs_v", "worst_vds_v", "worst_region", "meets_bound", "fit_converged"]].copy()
    xpar = X[["process", "device", "T", "vt0", "i_s", "n", "sigma", "zeta", "theta", "clm", "nd", "sigma2", "uc",
              "qc", "cinv", "cgso", "cgdo", "cj"]]
    xall = X[~X.all_within_bound.astype(bool)]
    side = X[["process", "device", "T"]].copy()

    def _p4(r) -> float:   # the 4PM of the same row, if it was written
        m = P[(P.process == r.process) & (P.device == r.device) & (P.temp_c == r.temp_c)]
        return float(m.domain_max_err_pct.iloc[0]) if len(m) else float("nan")
    side["4PM_domain_max_pct"] = [_p4(r) for r in X.itertuples()]
    side["4PM_0..0.70_max_pct"] = [R.loc[(r.process, r.device, r.temp_c), "err_070_max_pct"] for r in X.itertuples()]
    side["ACMX_0..0.70_heldout_max_pct"] = X.heldout_max_err_pct
    side["ACMX_heldout_median_pct"] = X.heldout_median_err_pct
    lad = ext["ladder"]
    lad = lad[lad.process == first]   # the ladder is built on the first process
    t_lad = 25.0 if 25.0 in set(lad.temp_c) else sorted(set(lad.temp_c))[len(set(lad.temp_c)) // 2]
    lsum = []
    for name, _, why in fitx.LADDER:
        g = lad[(lad.level == name) & np.isclose(lad.temp_c, t_lad)]
        lsum.append(dict(level=name, why=why, **{f"worst_{t_lad:g}C_pct": float(g.heldout_max_err_pct.max()),
                                                  f"median_{t_lad:g}C_pct": float(g.heldout_median_err_pct.median())}))
    ladder_dev = lad[np.isclose(lad.temp_c, t_lad)].pivot_table(index="device", columns="level",
                                                                values="heldout_max_err_pct", sort=False)
    ladder_dev = ladder_dev[[n for n, _, _ in fitx.LADDER]].reset_index()
    sub = X[["process", "device", "T", "n_subfloor", "subfloor_quantum", "subfloor_junction", "subfloor_gidl",
             "subfloor_channel"]].copy()
    med, p90 = [], []
    for r in X.itertuples():
        lut = ext["luts"].get((r.process, r.device, r.temp_c))
        if lut is None:
            med.append(float("nan"))
            p90.append(float("nan"))
            continue
        e = np.abs(fitx.rel_err(lut, {k: float(getattr(r, k)) for k in acmx.ALL_PARAMS}))
        G, D = np.meshgrid(lut.vgs, lut.vds, indexing="ij")
        m = (D > 0) & (lut.id > 0) & (lut.id < fitx.FLOOR_A)
        med.append(float(np.median(e[m])) if m.any() else float("nan"))
        p90.append(float(np.percentile(e[m], 90)) if m.any() else float("nan"))
    sub["acmx_median_err_pct"] = med
    sub["acmx_p90_err_pct"] = p90
    cvt = X[["process", "device", "T"] + [f"{m}_{s}_err_pct" for m in fitx.CV_KEYS for s in ("median", "max")]]
    lp = ext["laws"]
    lt = ext["law_temps"].copy()
    if len(lt):
        lt["T"] = _T(lt)
        lt = lt[["process", "device", "T", "pert_max_err_pct", "law_max_err_pct", "law_median_err_pct", "loto_max_err_pct",
                 "loto_median_err_pct"]]
        lp = lp[["process", "device", "param", "law", "value_lo", "value_hi", "max_abs_resid", "resid_kind", "extrapolated"]]
    laws_md = (f"{_md(lp)}\n\n{_md(lt)}" if len(lt) else "(fewer than 3 qualified temperatures in the corner list: no laws)")
    def _nolaw(w: pd.DataFrame, c: pd.DataFrame) -> str:   # devices with < 3 written qualified temperatures
        out = []
        for (pr, d), g in c.groupby(["process", "device"], sort=False):
            q = w[(w.process == pr) & (w.device == d) & (w.temp_c >= -40)]
            if len(q) < 3:
                out.append(f"{pr} {d} ({len(q)} written of {int((g.temp_c >= -40).sum())})")
        return ("No law where fewer than 3 qualified temperatures are written: " + ", ".join(out) + ".") if out \
            else "Every device has at least 3 written qualified temperatures."
    procs = list(domains)
    pics = sorted(p.name for p in plots_dir.glob("*.png"))
    models_png = [p for p in pics if p.startswith("models_")]
    ladder_png = [p for p in pics if p.startswith("ladder_")]
    laws_png = [p for p in pics if p.startswith("laws_")]
    text = f"""# Device characterisation: the 4PM on a stated domain and the extended ACM model (ACMX) over 0..0.70 V

Regenerate: `make devices` (or `.venv/bin/python -m zapex devices --corners corners/default.corners -j 2`);
golden values: `.venv/bin/python -m zapex.devices.stage golden -j 2`. Bulk data under `out/devices/`: `lut/`,
`params.csv` (4PM), `params_acmx.csv` (ACMX), `ladder.csv`, `laws_acmx.csv`, `laws_acmx_temps.csv`, `va_check.csv`,
`fit_report.csv`, `models/acmx.osdi` and the drop-in cards `models/acm_<process>_<temp>c.pm`. Processes: {", ".join(procs)}.
Temperatures below -40 C are outside the kit's qualified range: flagged **extrapolated** everywhere.

## 1. The 4PM (gm/ID method of the thesis, Annex A, then lmfit) on one stated domain per flavour
- LUT: nested DC sweep (`decks/dc_sweep.sp`), VGS, VDS 0..0.70 V, 5 mV, nfin = 1, L = 20 nm. gm/ID sweep at
  VDS = phi_t/2 (`decks/dc_vgs.sp`); 2.12 / 0.531 / 0.88 computed from eq. 35. n from the weak-inversion plateau.
- lmfit on VT0, ln IS, n, sigma with **n >= 1** (n = 1 + C_dep/C_ox cannot be below 1); residual sign(r)|r|^4,
  r = ln ID_4PM - ln ID_sim; 25 % of the domain's grid points (seed 1) held out.
- **Domain per flavour, the same at every temperature**: VGS from vgs_min to 0.30 V, VDS 0.005..0.30 V. vgs_min is
  set by a measured current floor (`decks/dc_floor.sp`, `floor.py`): at VGS = -0.20 V the channel is off and what
  flows is the gate-independent leakage; the 4PM has no such term, so a point is usable only where that leakage is
  at most {LEAK_SHARE * 100:g} % of the current (and above 1000 quanta of ngspice's current resolution). vgs_min is the
  smallest VGS above which every device of the flavour is above its floor at every VDS and listed temperature:
{chr(10).join(dom_lines)}
- The domain is never shrunk to pass: where the 4PM misses 5 % there, the row says so and the cause is measured.

### What is written, and what is left out
A row is written to `params.csv` only when its own worst held-out error on the stated domain is within
{fit.ERR_BOUND_PCT:g} % (a fit that did not converge is left out); every candidate row stays in
`out/devices/candidates/params.csv`. **Written: {len(P)} of {len(cand4)} rows** ({_per_process(P, cand4)}).
The tables below hold the written rows only. **Left out ({sum(lo.what.startswith("4PM") for lo in left_out)} rows)**,
with the measured held-out worst error and the worst held-out point, its inversion level and region:
{chr(10).join(left_out_lines(left_out, "4PM"))}

### 4PM parameters (lmfit; `*_gmid` from the gm/ID method), written rows
{_md(tab)}

### 4PM fit quality on the stated domain (errors in %), written rows
{_md(dom)}

`err_0p70_max_pct`: the 4PM over the whole 0..0.70 V grid (outside its domain), for comparison with ACMX.

**Written rows over 5 % somewhere on the stated domain (training points included; the bound is on the held-out
points): {len(fails)} of {len(P)}.** Measured cause (worst grid point, its inversion level and region):
{chr(10).join(miss) or "- none"}

## 2. The extended ACM model (ACMX) over the whole 0..0.70 V square
Equations: `src/zapex/devices/acmx.py` (docstring), the same in `models/acmx.va`. Fitted per device and temperature
on every LUT point with VDS > 0 and ID >= {fitx.FLOOR_A:g} A per fin; {fitx.HELDOUT_FRAC * 100:g} % of those points (seed 1)
never enter the fit; the bound ({fitx.ERR_BOUND_PCT:g} %) is on the worst held-out error (and on every point, `all_max`).

### Term ladder: each term added because the residual of the level before asked for it
Built on process {first}. Every level is refitted from the previous one, at {t_lad:g} C (the other temperatures are continued from their
neighbour's full fit); worst held-out error per level over the devices:
{_md(pd.DataFrame(lsum))}

Per device at {t_lad:g} C (worst held-out %):
{_md(ladder_dev)}

{chr(10).join(f"![ladder]({'devices/' + p})" for p in ladder_png)}

The residual maps above are the "before and after" of every term: zeta alone leaves the strong-inversion corner
(high VGS, low VDS) far too high; theta removes it; the saturated region's slope against VDS then shows (clm);
then the weak-inversion VDS dependence of the slope (nd), DIBL curvature (sigma2), a hump in moderate inversion
(uc, qc), each visible as a band in the map of the level before it.

### Both models side by side (same LUTs; written ACMX rows, `nan` where the 4PM row was left out)
{_md(side)}

{chr(10).join(f"![both models]({'devices/' + p})" for p in models_png)}

### What is written, and what is left out
A row is written to `params_acmx.csv` and its card only when its own worst held-out error is within
{fitx.ERR_BOUND_PCT:g} %; a card carries only the written rows of its process and temperature (none written: no card).
Every candidate stays in `out/devices/candidates/params_acmx.csv`. **Written: {len(X)} of {len(candx)} rows**
({_per_process(X, candx)}). **Left out ({sum(lo.what.startswith("ACMX") for lo in left_out)} rows)**, with the
measured held-out worst error and the worst held-out point and region under the model:
{chr(10).join(left_out_lines(left_out, "ACMX"))}

The held-out figures of both models are measured over what is written: `zapex.devices.written` reads the written
files, recomputes each row's held-out worst error from its written parameters on its LUT, and checks every card
model against its row (`out/devices/written_check.csv`).

### ACMX fit quality (errors in %, held-out = {fitx.HELDOUT_FRAC * 100:g} % of the points with ID >= 1 nA), written rows
{_md(xfit)}

Written rows with every grid point (training and held-out) within 5 %: {len(X) - len(xall)} of {len(X)}. {"Over 5 % somewhere on the grid: " + "; ".join(f"{r.process} {r.device} {r.temp_c:g} C {r.all_max_err_pct:.2f} %" for r in xall.itertuples()) + " -- the worst point of each row is in the table (region from the model's own charges); the margin to the held-out figure is what a random 25 % draw misses." if len(xall) else ""}

### ACMX parameters (per fin; caps in F)
{_md(xpar)}

### Below the floor (ID < 1 nA per fin): what dominates, counted over the grid points
`quantum`: below 1000 current quanta of ngspice; `junction` / `gidl`: the gate-independent current at VGS = -0.20 V
(flat / rising as VGS goes more negative) is at least half of the current; `channel`: neither, i.e. the
subthreshold channel current itself (the model is simply not fitted there). The last two columns: the ACMX error
over those points anyway (extrapolated below its fit floor; leakage and the current quantum are not in the model).
{_md(sub)}

### Capacitances (AC on gate and drain, `extended.cv_jobs`; VGS 0..0.70 V x VDS 0, 0.35, 0.70 V)
cinv (ACM inversion charge, Ward-Dutton partition), cgso/cgdo (overlap + fringe) and cj (junction) by non-negative
least squares on the relative errors of cgg, cgd, cdd, cdg. Errors in %:
{_md(cvt)}

## 3. Temperature laws, fitted jointly on all qualified temperatures
Every current parameter is linear in T (ln IS linear in ln T_K), fitted at once on the LUTs of -40..125 C
(`laws.py`); law residual = law value minus the per-temperature fit (IS in %). ID errors on the held-out points:
`pert` = the per-temperature fit, `law` = the joint laws, `loto` = the laws fitted without that temperature,
predicting it. Rows below -40 C are extrapolations of the laws. The laws are fitted on the temperatures whose
per-temperature row is written (those left out are listed in section 2). {_nolaw(X, candx)}
{laws_md}

{chr(10).join(f"![laws]({'devices/' + p})" for p in laws_png)}

VT0, IS and the mobility terms trade against each other, so a parameter's law residual can be large while
the ID error of the law stays small; the ID columns are the figure of merit. The drop-in cards use the
per-temperature fits.

## 4. The model in Verilog-A and the drop-in cards
`models/acmx.va` (module `acmx`), compiled at run time by openvaf into `out/devices/models/acmx.osdi`. One card per
process and temperature, `out/devices/models/acm_<process>_<temp>c.pm`, defines the written devices among
`.model nmos_rvt` .. `.model pmos_slvt` with the kit's names (a device left out is not on the card, and a stage that
needs it reports that combination as left out); its header gives the ngspice line that loads the module (`osdi <path>` in .spiceinit, or
`pre_osdi <path>` in a .control block). ngspice DC of the compiled model against the Python equations at random bias
points (both VDS signs, nfin 1..4, every device of the card):
{_md(va[["process", "temp_c", "card", "n_points", "max_err_pct", "median_err_pct", "worst"]]) if len(va) else "(not run)"}

## 5. 4PM temperature laws (per-temperature parameters, fitted on -40..125 C)
Fitted on the written rows. {_nolaw(P, cand4)}

{_md(laws[["process", "device", "param", "law", "a", "b", "max_abs_resid", "resid_kind", "extrapolated_dev"]]) if len(laws) else "(fewer than 3 qualified temperatures)"}

## Fin scaling (ID of nfin = 3 against 3 x ID of nfin = 1, ID > 1 pA)
{_md(fins[["process", "device", "temp_c", "max_abs_dev_pct", "median_dev_pct", "max_abs_dev_0p30_pct"]])}

## gm/ID plots (process {first}; trends of every process: reports/trends.md)
![gm/ID R](devices/gmid_R.png) ![gm/ID L](devices/gmid_L.png) ![gm/ID SL](devices/gmid_SL.png)

![params vs T](devices/params_vs_temp.png)

## Golden values (`tests/cases/golden/devices_vt0.csv`)
VT0 per device and temperature; tolerance = 3 x the spread over gm/ID sweep steps 0.5/1/2 mV (gm/ID VT0) and over
held-out seeds 1/2/3 (lmfit VT0), floored at the 1 mV gm/ID step.
"""
    path.write_text(text)
    return path
