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


def plot_err_vs_slew(rows: list[dict], path: Path, x: str = "slew_ps", xlabel: str = "input slew (ps)",
                     over: str = "loads") -> Path:
    """Median error against input slew (or load) per cell and corner: separates the slew term
    (trend with slew) from the C(V)/I(V) terms (offset, trend with load)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cells = sorted({r["cell"] for r in rows})
    corners = sorted({r["corner"] for r in rows})
    fig, axs = plt.subplots(1, len(corners), figsize=(4.5 * len(corners), 3), squeeze=False, sharey=True)
    for ax, cn in zip(axs[0], corners):
        for c in cells:
            sel = [r for r in rows if r["cell"] == c and r["corner"] == cn]
            sl = sorted({r[x] for r in sel})
            med = [np.nanmedian([100 * r["rel_err"] for r in sel if r[x] == s]) for s in sl]
            ax.semilogx(sl, med, "-o", ms=3, label=c.replace("_ASAP7_75t", ""))
        ax.axhspan(-10, 10, color="g", alpha=0.1)
        ax.set_title(cn, fontsize=8)
        ax.set_xlabel(xlabel)
        ax.grid(alpha=0.3)
    axs[0][0].set_ylabel(f"median error over {over} (%)")
    axs[0][-1].legend(fontsize=6)
    fig.text(0.01, 0.005, f"make predict; model 7nm_TT.pm, {ngspice_version()}", fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=70)
    plt.close(fig)
    return path


def write_predict_md(corners: CornerList, lib_csv: Path, sweep_csv: Path) -> Path:
    from .stage import PRED_BOUND, SWEEP_LOAD, SWEEP_SLEW, plot_hist, plot_sweep, predictable_window, spread
    rows = _rows(lib_csv)
    sw = _rows(sweep_csv)
    rep = REPORTS_DIR
    (rep / "predict").mkdir(parents=True, exist_ok=True)
    plot_hist(rows, rep / "predict" / "hist.png")
    plot_err_vs_slew(rows, rep / "predict" / "err_vs_slew.png")
    plot_err_vs_slew(rows, rep / "predict" / "err_vs_load.png", "load_ff", "load (fF)", "slews")
    for fl in corners.flavours:
        plot_sweep(sw, fl, rep / "predict" / f"sweep_{fl}.png", "make predict", corners.sweep_cells)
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
         "| flavour | corner | points | median % | 5th % | 95th % | worst % | share |err| > 10 % | median % (b) | worst % (b) |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for fl in corners.flavours:
        for cn in sorted({r["corner"] for r in rows}):
            sel = [r for r in rows if r["flavour"] == fl and r["corner"] == cn]
            s, b = spread([r["rel_err"] for r in sel]), spread([r["rel_err_ieff"] for r in sel])
            big = np.mean([abs(r["rel_err"]) > 0.1 for r in sel if np.isfinite(r["rel_err"])]) if sel else np.nan
            L.append(f"| {fl} | {cn} | {s['n']} | {s['median']:.1f} | {s['p5']:.1f} | {s['p95']:.1f} | "
                     f"{s['worst']:.1f} | {100 * big:.0f} % | {b['median']:.1f} | {b['worst']:.1f} |")
    L += ["", "![error histogram per flavour](predict/hist.png)", "",
          "Per cell (model a):", "", "| cell | corner | median % | 5th % | 95th % | worst % |", "|---|---|---|---|---|---|"]
    for c in sorted({r["cell"] for r in rows}):
        for cn in sorted({r["corner"] for r in rows}):
            s = spread([r["rel_err"] for r in rows if r["cell"] == c and r["corner"] == cn])
            L.append(f"| {c} | {cn} | {s['median']:.1f} | {s['p5']:.1f} | {s['p95']:.1f} | {s['worst']:.1f} |")
    L += ["", "## Causes of bounds wider than 10 %", "", *_causes(rows), "",
          "![median error vs input slew](predict/err_vs_slew.png)", "",
          "![median error vs load](predict/err_vs_load.png)", "",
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
    L += ["", "The 4PM parameters are fitted (make devices) over |VGS|, |VDS| <= 0.30..0.40 V (`vgs_max_v` in"
          " params.csv); at 0.70 V the devices run far outside that domain, and the 4PM current is too high by the"
          " figures above (mobility degradation / series resistance are not in the 4PM), so every 0.70 V prediction"
          " is too fast.",
          "", f"## Down to where it breaks: INVx1 and NAND2xp33, slew {SWEEP_SLEW * 1e12:g} ps, load "
          f"{SWEEP_LOAD * 1e15:g} fF, against direct transients", "",
          "Predictable window: the longest run of consecutive VDDs of the list at which all four arcs (both cells,"
          " both edges) are within 10 % of the direct transient. `none below` = the window reaches the lowest VDD"
          " of the list.", "",
          "| flavour | temp C | predictable from (V) | up to (V) | worst error above the window | worst error below |",
          "|---|---|---|---|---|---|"]
    for fl in corners.flavours:
        for t in sorted({r["temp_c"] for r in sw}):
            lo, hi = predictable_window(sw, fl, t, PRED_BOUND)
            ex = " (extrapolated)" if t < -40 else ""
            sel = [r for r in sw if r["flavour"] == fl and r["temp_c"] == t]
            L.append(f"| {fl} | {t:g}{ex} | {lo:.2f} | {hi:.2f} | {_worst(sel, lambda v: v > hi)} | "
                     f"{_worst(sel, lambda v: v < lo)} |")
    notes = [r for r in sw if isinstance(r.get("direct_note"), str) and r["direct_note"]]
    if notes:
        L += ["", "Direct runs retried (first run failed, kept in out/failed/):", ""]
        L += [f"- {r['cell']} {r['edge']} {r['vdd_v']:.2f} V {r['temp_c']:g} C: {r['direct_note']}; retry "
              + (f"key `{r['direct_key'][:12]}`" if r["direct_key"] else f"failed too: {r['failed_reason']}")
              for r in notes]
    for fl in corners.flavours:
        L += ["", f"![sweep {fl}](predict/sweep_{fl}.png)"]
    p = rep / "predict.md"
    p.write_text("\n".join(L) + "\n")
    return p


def _worst(sel: list[dict], where) -> str:
    """Worst |error| of the sweep rows at VDDs selected by `where`, with cell/edge/VDD, or 'none'."""
    import math
    sub = [r for r in sel if where(r["vdd_v"])]
    if not sub:
        return "none"
    w = max(sub, key=lambda r: abs(r["rel_err"]) if math.isfinite(r["rel_err"]) else math.inf)
    if not math.isfinite(w["rel_err"]):
        return f"run failed: {w['cell'].split('_')[0]} {w['edge']} {w['vdd_v']:.2f} V ({w['failed_reason']})"
    return f"{100 * w['rel_err']:+.1f} % ({w['cell'].split('_')[0]} {w['edge']}, {w['vdd_v']:.2f} V)"


def _causes(rows: list[dict]) -> list[str]:
    """Measured statements per Liberty corner: where the > 10 % points sit and the worst points."""
    out = []
    for cn in sorted({r["corner"] for r in rows}):
        sel = [r for r in rows if r["corner"] == cn and np.isfinite(r["rel_err"])]
        big = [r for r in sel if abs(r["rel_err"]) > 0.1]
        if not big:
            out.append(f"- **{cn}**: every point within 10 %.")
            continue
        small_load = np.mean([r["load_ff"] <= 0.72 for r in big])
        multi = np.mean([r["cell"].split("_")[0] in ("XOR2xp5", "BUFx4", "AOI22xp5") for r in big])
        neg = np.mean([r["rel_err"] < 0 for r in big])
        uniq = {(r["cell"], r["table"], r["slew_ps"], r["load_ff"]): r for r in sel}.values()
        worst = sorted(uniq, key=lambda r: -abs(r["rel_err"]))[:3]
        ws = "; ".join(f"{r['cell'].split('_ASAP7')[0]}_{r['flavour']} {r['table']} slew {r['slew_ps']:g} ps load "
                       f"{r['load_ff']:g} fF: t_pred {r['t_pred_ps']:.1f} ps vs t_lib {r['t_lib_ps']:.2f} ps"
                       for r in worst)
        out.append(f"- **{cn}**: {len(big)} of {len(sel)} points beyond 10 %; {100 * neg:.0f} % of them predicted too"
                   f" fast; {100 * small_load:.0f} % at loads <= 0.72 fF; {100 * multi:.0f} % in XOR2/BUFx4/AOI22."
                   f" Worst: {ws}.")
    out += ["", "Reading: at 0.30 V (inside the 4PM domain) the points beyond 10 % are predicted too slow and sit at"
            " the two smallest loads, mostly in the multi-stage cells (XOR2, BUFx4: the internal stage's delay and its"
            " 10-90 % slew handed to the next stage are both integral estimates) and AOI22 (stack-internal node"
            " charge): where the cell's own C_out dominates the integral. At 0.70 V the offset is the 4PM on-current"
            " error below (outside the fit domain), growing with input slew (err_vs_slew, right): the slew term uses"
            " g(v_in) from the same too-strong 4PM, so the output is predicted to start early; the largest relative"
            " errors are points where the Liberty delay itself is close to 0 ps (slow input ramp, small load), so"
            " their relative error is not a meaningful figure; their absolute error is what is listed."]
    return out
