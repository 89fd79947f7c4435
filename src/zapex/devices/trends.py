"""Trends against temperature per process: VT0, n, IS (4PM) and the ACMX parameters, with the slope of VT0.

Writes out/devices/trends.csv (one row per process, device, model and parameter: linear slope fitted on the
qualified temperatures -40..125 C, its residual, and how far the extrapolated rows lie from the line),
reports/trends.md and reports/trends/*.png. Nothing is simulated here: the inputs are the written rows of
params.csv and params_acmx.csv of `make devices` (the rows left out are named, not used).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from .. import REPORTS_DIR
from ..corners import is_extrapolated
from .acmx import CURRENT_PARAMS

CMD = "make devices"
MD = "trends.md"
# (model, column, name, unit scale, unit): VT0 slope in mV/K, the others per K in their own unit
PARAMS_4PM = (("4pm", "vt0_v", "vt0", 1e3, "mV"), ("4pm", "n", "n", 1.0, "1"), ("4pm", "i_s_a", "ln_i_s", 1.0, "ln A"))
PARAMS_ACMX = tuple(("acmx", k, k if k != "i_s" else "ln_i_s", 1e3 if k == "vt0" else 1.0,
                     "mV" if k == "vt0" else ("ln A" if k == "i_s" else "1")) for k in CURRENT_PARAMS)
PROCESS_ORDER = ("tt", "ss", "ff")
DEVICE_ORDER = ("nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt")


def linear_law(temp_c: np.ndarray, y: np.ndarray) -> tuple[float, float, float, float]:
    """Least-squares line y = a + b T on the given points: (a, b per K, max |residual|, rms residual)."""
    b, a = np.polyfit(temp_c, y, 1)
    r = y - (a + b * temp_c)
    return float(a), float(b), float(np.abs(r).max()), float(np.sqrt(np.mean(r ** 2)))


MIN_TEMPS = 3   # qualified temperatures needed for a slope and a residual


def slope_rows(df: pd.DataFrame, specs: tuple) -> list[dict]:
    """Per process, device and parameter: slope on -40..125 C, residuals, deviation of extrapolated rows."""
    rows = []
    for (proc, dev), g in df.groupby(["process", "device"], sort=False):
        g = g[g.fit_converged.astype(bool)].sort_values("temp_c")
        q = g[~g.temp_c.map(is_extrapolated)]
        ex = g[g.temp_c.map(is_extrapolated)]
        if len(q) < MIN_TEMPS:
            continue
        for model, col, name, scale, unit in specs:
            f = (lambda v: np.log(v)) if name == "ln_i_s" else (lambda v: v)
            a, b, rmax, rrms = linear_law(q.temp_c.to_numpy(float), f(q[col].to_numpy(float)) * scale)
            dev_ex = [f(v) * scale - (a + b * t) for t, v in zip(ex.temp_c, ex[col])]
            rows.append(dict(process=proc, device=dev, model=model, param=name, unit=unit, slope_per_k=b,
                             intercept_0c=a, max_abs_resid=rmax, rms_resid=rrms,
                             temps_fitted=" ".join(f"{t:g}" for t in q.temp_c),
                             extrapolated_temps=" ".join(f"{t:g}" for t in ex.temp_c),
                             extrapolated_dev=" ".join(f"{v:.3g}" for v in dev_ex),
                             value_lo=float(g[col].iloc[0]), value_hi=float(g[col].iloc[-1]),
                             t_lo=float(g.temp_c.iloc[0]), t_hi=float(g.temp_c.iloc[-1])))
    return rows


def _devs(df: pd.DataFrame) -> list[str]:
    return [d for d in DEVICE_ORDER if d in set(df.device)]


def plot_4pm(p4: pd.DataFrame, path: Path) -> Path:
    """VT0, n, IS against T: a row per process, a colour per device; extrapolated points hollow."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    procs = list(dict.fromkeys(p4.process))
    fig, axs = plt.subplots(len(procs), 3, figsize=(8.5, 1.9 * len(procs) + 0.4), squeeze=False, sharex=True)
    for i, proc in enumerate(procs):
        for k, dev in enumerate(_devs(p4)):
            g = p4[(p4.device == dev) & (p4.process == proc)].sort_values("temp_c")
            ex = g.temp_c.map(is_extrapolated).to_numpy(bool)
            for ax, col in zip(axs[i], ("vt0_v", "n", "i_s_a")):
                ax.plot(g.temp_c, g[col], "-", color=f"C{k}", lw=1, label=dev)
                ax.plot(g.temp_c[~ex], g[col][~ex], ".", color=f"C{k}", ms=3)
                ax.plot(g.temp_c[ex], g[col][ex], "o", mfc="none", color=f"C{k}", ms=3)
        for ax, t in zip(axs[i], ("VT0 (V)", "n", "IS (A/fin)")):
            ax.axvspan(-60, -40, color="grey", alpha=0.2)
            ax.set_title(f"{proc}: {t}", fontsize=7)
            ax.tick_params(labelsize=6)
            ax.grid(alpha=0.3)
        axs[i][2].set_yscale("log")
    for ax in axs[-1]:
        ax.set_xlabel("T (C); grey/hollow: extrapolated", fontsize=6)
    axs[0][0].legend(fontsize=5, ncol=2)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    _save_small(fig, path, 70)
    plt.close(fig)
    return path


def _save_small(fig, path: Path, dpi: int) -> None:
    """PNG in a 64-colour palette: the same picture at a fraction of the bytes."""
    import io
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, dpi=dpi, format="png")
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(64).save(path, optimize=True)


def _md(df: pd.DataFrame) -> list[str]:
    out = ["| " + " | ".join(df.columns) + " |", "|" + "---|" * len(df.columns)]
    for r in df.itertuples(index=False):
        out.append("| " + " | ".join(f"{v:.4g}" if isinstance(v, float) else str(v) for v in r) + " |")
    return out


def _t(t: float) -> str:
    return f"{t:g}" + (" (extrap.)" if is_extrapolated(t) else "")


def left_out_md(left_out: list) -> list[str]:
    """The rows left out of what is written, by name, with the measured held-out error (the trends skip them)."""
    rows = [lo for lo in left_out if lo.what.startswith(("4PM", "ACMX"))]
    out = ["## Rows left out of what is written", "",
           "The trends use the written rows only (`params.csv`, `params_acmx.csv`: held-out worst error within its "
           "bound). Left out, with the measured held-out worst error (the cause of each: reports/devices.md "
           f"section 1 and 2): {len(rows)} rows.", ""]
    if not rows:
        return out + ["none", ""]
    out += ["| process | row | model | held-out worst |", "|---|---|---|---|"]
    out += [f"| {lo.scope} | {lo.item} | {lo.what.split()[0]} | {lo.shown()} |" for lo in rows]
    return out + [""]


def write_trends(p4: pd.DataFrame, px: pd.DataFrame, root: Path | None = None, md_dir: Path | None = None,
                 left_out: list | None = None) -> Path:
    """trends.csv under out/devices and reports/trends.md with its plots, from the written rows; the rows left out
    are named (`left_out`: zapex.gates.judge.LeftOut of the devices stage)."""
    from ..sim.cache import out_dir
    root = root or out_dir() / "devices"
    md_dir = md_dir or REPORTS_DIR
    lo_md = left_out_md(list(left_out or []))
    order = lambda df: df.sort_values(["process", "device", "temp_c"], kind="stable",
                                      key=lambda c: c.map(PROCESS_ORDER.index) if c.name == "process" else c)
    p4, px = order(p4), order(px)
    rows = slope_rows(p4, PARAMS_4PM) + slope_rows(px, PARAMS_ACMX)
    tr = pd.DataFrame(rows)
    tr.to_csv(root / "trends.csv", index=False, float_format="%.6g")
    if tr.empty:   # a short corner list: no law to fit, and the report says so instead of inventing one
        md_dir.mkdir(parents=True, exist_ok=True)
        dest = md_dir / MD
        dest.write_text("# Device parameters against temperature, per process\n\n"
                        f"Regenerate: `{CMD}`. No trend: every device has fewer than {MIN_TEMPS} written rows at "
                        "qualified temperatures (-40..125 C) in this corner list.\n\n" + "\n".join(lo_md))
        return dest
    fig = md_dir / "trends"
    a = plot_4pm(p4, fig / "trends_4pm.png")
    procs = list(dict.fromkeys(p4.process))
    L = ["# Device parameters against temperature, per process", "",
         f"Regenerate: `{CMD}` (data: `out/devices/params.csv`, `params_acmx.csv`; slopes: `out/devices/trends.csv`). "
         f"Processes: {', '.join(procs)} (kit cards `7nm_<PROCESS>.pm`). Temperatures below -40 C are outside the "
         "kit's qualified range and marked **extrapolated**; they are not used for the slopes. Only written rows "
         f"(held-out worst error within its bound) enter; a device with fewer than {MIN_TEMPS} written qualified "
         "temperatures has no slope. The rows left out are listed at the end.", "",
         "## Slope of VT0 with temperature (mV/K), per device", "",
         "Least-squares line VT0 = a + b T over the qualified temperatures (-40..125 C) of each process; residual = "
         "the per-temperature VT0 minus the line (mV), max and rms; `-55 C off the line` = how far the extrapolated "
         "row lies from the line continued (mV).", "",
         "| process | device | model | slope (mV/K) | max resid (mV) | rms resid (mV) | -55 C off the line (mV) | temperatures |",
         "|---|---|---|---|---|---|---|---|"]
    vt = tr[tr.param == "vt0"]
    for r in vt.itertuples():
        L.append(f"| {r.process} | {r.device} | {r.model} | {r.slope_per_k:+.3f} | {r.max_abs_resid:.2f} | "
                 f"{r.rms_resid:.2f} | {r.extrapolated_dev or '-'} (extrapolated) | {r.temps_fitted} |")
    L += ["", "A residual of a few mV against a total VT0 change of tens of mV says the linear law holds; where it "
          "does not, the per-temperature values (below) bend, and the line is only a summary.", "",
          "## Slopes of n and ln IS (per K, 4PM; linear fit on -40..125 C)", "",
          "| process | device | dn/dT (1/K) | max resid n | d ln IS / dT (1/K) | max resid ln IS |", "|---|---|---|---|---|---|"]
    for (proc, dev), g in tr[tr.model == "4pm"].groupby(["process", "device"], sort=False):
        n, i = g[g.param == "n"].iloc[0], g[g.param == "ln_i_s"].iloc[0]
        L.append(f"| {proc} | {dev} | {n.slope_per_k:+.3e} | {n.max_abs_resid:.3g} | {i.slope_per_k:+.3e} | "
                 f"{i.max_abs_resid:.3g} |")
    L += ["", "## ACMX parameters: slope per K and linear residual", "",
          "Linear in T for every current parameter (ln IS for IS); the joint laws used by the model are in "
          "reports/devices.md section 3. `value at T_lo / T_hi` = the per-temperature fit at the coldest and hottest "
          "listed temperature.", "",
          "| process | device | param | unit | slope per K | max resid | value at T_lo | value at T_hi |",
          "|---|---|---|---|---|---|---|---|"]
    for r in tr[tr.model == "acmx"].itertuples():
        L.append(f"| {r.process} | {r.device} | {r.param} | {r.unit} | {r.slope_per_k:+.4g} | {r.max_abs_resid:.3g} | "
                 f"{r.value_lo:.4g} ({_t(r.t_lo)} C) | {r.value_hi:.4g} ({_t(r.t_hi)} C) |")
    L += ["", f"![4PM trends](trends/{a.name})", "",
          "ACMX parameters against temperature, per process (dots: per-temperature fits; lines: the joint laws; "
          "from `make devices`, reports/devices.md section 3):", ""]
    L += [f"![ACMX {p}](devices/laws_{p}.png)" for p in procs]
    L += ["",
          "## 4PM parameters per process and temperature", ""]
    t4 = p4[["process", "device", "temp_c", "vt0_v", "n", "i_s_a", "sigma"]].copy()
    t4["temp_c"] = [_t(t) for t in t4.temp_c]
    t4["key"] = [str(k)[:12] for k in p4.cache_key]
    L += _md(t4)
    L += ["", "## ACMX current parameters per process and temperature", ""]
    tx = px[["process", "device", "temp_c"] + list(CURRENT_PARAMS)].copy()
    tx["temp_c"] = [_t(t) for t in tx.temp_c]
    L += _md(tx)
    L += [""] + lo_md
    p = md_dir / MD
    p.write_text("\n".join(L) + "\n")
    return p
