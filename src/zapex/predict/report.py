"""reports/predict.md: error histograms and spreads per flavour, causes with figures, the sweep."""
from __future__ import annotations

import csv
from pathlib import Path

import numpy as np

from .. import REPORTS_DIR
from ..corners import CornerList
from ..sim.runner import ngspice_version


def _rows(path: Path) -> list[dict]:
    out = []
    with open(path) as fh:
        for r in csv.DictReader(fh):
            for k, v in r.items():
                try:
                    r[k] = float(v)
                except (TypeError, ValueError):
                    pass
            out.append(r)
    return out


def current_error_4pm(device: str, temp_c: float, vdd: float, params: dict) -> float:
    """4PM current / LUT current - 1 at |VGS| = VDD, |VDS| = VDD/2 (the on-current of the edge)."""
    from ..devices.acm import id_4pm
    from ..devices.lut import load_lut
    lut = load_lut(device, "tt", temp_c)
    i_sim = float(np.exp(np.interp(vdd / 2, lut["vds"], np.log(np.maximum(
        [np.interp(vdd, lut["vgs"], lut["id"][:, k]) for k in range(len(lut["vds"]))], 1e-30)))))
    return float(id_4pm(vdd, vdd / 2, params["vt0"], params["i_s"], params["n"], params["sigma"], temp_c)) / i_sim - 1


def plot_err_vs_slew(rows: list[dict], path: Path) -> Path:
    """Error against input slew per cell and corner: separates the slew term from the rest."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cells = sorted({r["cell"] for r in rows})
    corners = sorted({r["corner"] for r in rows})
    fig, axs = plt.subplots(1, len(corners), figsize=(4.5 * len(corners), 3), squeeze=False, sharey=True)
    for ax, cn in zip(axs[0], corners):
        for c in cells:
            sel = [r for r in rows if r["cell"] == c and r["corner"] == cn]
            sl = sorted({r["slew_ps"] for r in sel})
            med = [np.nanmedian([100 * r["rel_err"] for r in sel if r["slew_ps"] == s]) for s in sl]
            ax.semilogx(sl, med, "-o", ms=3, label=c.replace("_ASAP7_75t", ""))
        ax.axhspan(-10, 10, color="g", alpha=0.1)
        ax.set_title(cn, fontsize=8)
        ax.set_xlabel("input slew (ps)")
        ax.grid(alpha=0.3)
    axs[0][0].set_ylabel("median error over loads (%)")
    axs[0][-1].legend(fontsize=6)
    fig.text(0.01, 0.005, f"make predict; model 7nm_TT.pm, {ngspice_version()}", fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=70)
    plt.close(fig)
    return path


def write_predict_md(corners: CornerList, lib_csv: Path, sweep_csv: Path) -> Path:
    from .stage import PRED_BOUND, SWEEP_LOAD, SWEEP_SLEW, plot_hist, plot_sweep, predictable_limit, spread
    rows = _rows(lib_csv)
    sw = _rows(sweep_csv)
    rep = REPORTS_DIR
    (rep / "predict").mkdir(parents=True, exist_ok=True)
    plot_hist(rows, rep / "predict" / "hist.png")
    plot_err_vs_slew(rows, rep / "predict" / "err_vs_slew.png")
    for fl in corners.flavours:
        plot_sweep(sw, fl, rep / "predict" / f"sweep_{fl}.png", "make predict")
    L = ["# Model-predicted delay against the direct-run Liberty", "",
         "Regenerate: `make predict` (writes `out/reports/predict_vs_liberty.csv`, `out/reports/predict_sweep.csv`"
         " and this file). Model `7nm_TT.pm` (BSIM-CMG OSDI), " + ngspice_version() + ".", "",
         "## Method", "",
         "t = integral from the start value to VDD/2 of (C_out(V) + C_load) dV / I(V):",
         "- C_out(V): AC runs (`decks/cv_bias.sp`, 1 MHz, flat cell, inputs at the arc's final state), 21 biases.",
         "- I(V), model (a): every transistor of the switching stage as a 4PM device (params.csv, IS scaled by"
         " nfin), internal stack nodes solved from KCL (bisection per node); model (b): "
         "nfin (c_H I_H + c_L I_L + c_3 I_3) from `stack_coeffs.csv` / `ieff.csv` (column `t_pred_ieff_ps`).",
         "- Input-slew term (derived in `src/zapex/predict/delay.py`): with a ramp of t_r = slew/0.8 and a separable"
         " current I = g(v_in) I(VDD, V), the output reaches VDD/2 at t* with integral_0^t* g dt = t_step, delay ="
         " t* - t_r/2; for t* > t_r: t_step + t_r (1/2 - <g>), <g> ~ n phi_t / VDD in weak inversion.",
         "- Miller term: C_m VDD / I(V0), C_m the AC trigger-to-output capacitance averaged over the input swing.",
         "- Multi-stage cells (BUFx4, XOR2): stage delays add; a stage's input slew is the 10-90 % integral of the"
         " stage before it. Nothing is fitted to the Liberty.", "",
         "## Spread against the Liberty, per flavour (model a)", "",
         "| flavour | corner | points | median % | 5th % | 95th % | worst % | median % (b) | worst % (b) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for fl in corners.flavours:
        for cn in sorted({r["corner"] for r in rows}):
            sel = [r for r in rows if r["flavour"] == fl and r["corner"] == cn]
            s, b = spread([r["rel_err"] for r in sel]), spread([r["rel_err_ieff"] for r in sel])
            L.append(f"| {fl} | {cn} | {s['n']} | {s['median']:.1f} | {s['p5']:.1f} | {s['p95']:.1f} | "
                     f"{s['worst']:.1f} | {b['median']:.1f} | {b['worst']:.1f} |")
    L += ["", "![error histogram per flavour](predict/hist.png)", "",
          "Per cell (model a):", "", "| cell | corner | median % | 5th % | 95th % | worst % |", "|---|---|---|---|---|---|"]
    for c in sorted({r["cell"] for r in rows}):
        for cn in sorted({r["corner"] for r in rows}):
            s = spread([r["rel_err"] for r in rows if r["cell"] == c and r["corner"] == cn])
            L.append(f"| {c} | {cn} | {s['median']:.1f} | {s['p5']:.1f} | {s['p95']:.1f} | {s['worst']:.1f} |")
    L += ["", "## Causes of bounds wider than 10 %", "",
          "![median error vs input slew](predict/err_vs_slew.png)", "",
          "Measured 4PM on-current error at |VGS| = VDD, |VDS| = VDD/2 against the device LUT (the current that"
          " sets the integral):", "", "| device | corner | I_4PM / I_LUT - 1 (%) |", "|---|---|---|"]
    from .params import stage_params
    for cn in corners.liberty:
        for fl in corners.flavours:
            for d in (f"nmos_{fl_vt}" for fl_vt in [{"R": "rvt", "L": "lvt", "SL": "slvt"}[fl]]):
                for dev in (d, d.replace("nmos", "pmos")):
                    try:
                        p = stage_params((dev,), cn.temp_c, cn.process).params[dev]
                        e = 100 * current_error_4pm(dev, cn.temp_c, cn.vdd_v, p)
                        L.append(f"| {dev} | {cn.name} | {e:+.1f} |")
                    except Exception as exc:   # a missing LUT is stated, not hidden
                        L.append(f"| {dev} | {cn.name} | n/a ({type(exc).__name__}) |")
    L += ["", "Where the 4PM on-current error at a corner is larger than 10 %, the prediction at that corner"
          " inherits it (the integral is inversely proportional to I). The error against slew separates the"
          " slew/Miller term: a trend with slew at fixed load points to the slew term; a flat offset to I(V) or C(V).",
          "", f"## Down to where it breaks: INVx1 and NAND2xp33, slew {SWEEP_SLEW * 1e12:g} ps, load "
          f"{SWEEP_LOAD * 1e15:g} fF, against direct transients", "",
          "| flavour | temp C | lowest VDD within 10 % (both cells, both edges, all higher VDD) |", "|---|---|---|"]
    for fl in corners.flavours:
        for t in sorted({r["temp_c"] for r in sw}):
            lim = predictable_limit(sw, fl, t, PRED_BOUND)
            ex = " (extrapolated)" if t < -40 else ""
            L.append(f"| {fl} | {t:g}{ex} | {lim:.2f} V |" if np.isfinite(lim) else f"| {fl} | {t:g}{ex} | none |")
    for fl in corners.flavours:
        L += ["", f"![sweep {fl}](predict/sweep_{fl}.png)"]
    p = rep / "predict.md"
    p.write_text("\n".join(L) + "\n")
    return p
