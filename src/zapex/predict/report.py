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


def current_error(device: str, temp_c: float, vdd: float, params: dict, process: str = "tt") -> float:
    """Model current / LUT current - 1 at |VGS| = VDD, |VDS| = VDD/2 (the on-current of the edge); params of
    acmx (4PM: only vt0, i_s, n, sigma)."""
    from ..devices.acmx import id_scalar
    from ..devices.lut import load_lut
    lut = load_lut(device, process, temp_c)
    i_sim = float(np.exp(np.interp(vdd / 2, lut["vds"], np.log(np.maximum(
        [np.interp(vdd, lut["vgs"], lut["id"][:, k]) for k in range(len(lut["vds"]))], 1e-30)))))
    return id_scalar(vdd, vdd / 2, params, temp_c) / i_sim - 1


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
    from .stage import PRED_BOUND, SWEEP_LOAD, SWEEP_SLEW, of_process, plot_hist, plot_sweep, spread, window_from_top
    from ..cells.playback import read_csv
    from ..sim.cache import out_dir
    rows = _rows(lib_csv)
    pb_csv = out_dir() / "reports" / "playback.csv"
    pb = read_csv(pb_csv) if pb_csv.is_file() else None
    sw = _rows(sweep_csv)
    rep = REPORTS_DIR
    (rep / "predict").mkdir(parents=True, exist_ok=True)
    plot_hist(rows, rep / "predict" / "hist.png")
    plot_err_vs_slew(rows, rep / "predict" / "err_vs_slew.png")
    plot_err_vs_slew(rows, rep / "predict" / "err_vs_load.png", "load_ff", "load (fF)", "slews")
    procs = corners.processes
    for fl in corners.flavours:   # the pictures show the first process; the window table every process
        plot_sweep(of_process(sw, procs[0], procs[0]), fl, rep / "predict" / f"sweep_{fl}.png", "make predict",
                   corners.sweep_cells)
    L = ["# Model-predicted delay against the direct-run Liberty", "",
         "Regenerate: `make predict` (writes `out/reports/predict_vs_liberty.csv`, `out/reports/predict_sweep.csv`"
         " and this file). Direct runs and Liberty: the kit's card of each corner's process, `7nm_TT.pm`, `7nm_SS.pm`, `7nm_FF.pm` (BSIM-CMG OSDI), " + ngspice_version() + "; prediction:"
         " the extended ACM model (ACMX, `out/devices/params_acmx.csv`, reports/devices.md).", "",
         "## Method", "",
         "t = integral from the start value to VDD/2 of (C_out(V) + C_load) dV / I(V):",
         "- C_out(V): AC runs (`decks/cv_bias.sp`, 1 MHz, flat cell, inputs at the arc's final state), 21 biases.",
         "- I(V), model (a): every transistor of the switching stage as an ACMX device (params_acmx.csv, fitted over"
         " 0..0.70 V, current scaled by nfin), internal stack nodes solved from KCL (bisection per node); model (b): "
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
          "Measured on-current error at |VGS| = VDD, |VDS| = VDD/2 against the device LUT (the current that"
          " sets the integral), the 4PM (fitted on its 0.30 V domain) beside the ACMX the prediction uses:", "",
          "| device | corner | I_4PM / I_LUT - 1 (%) | I_ACMX / I_LUT - 1 (%) |", "|---|---|---|---|"]
    from .params import stage_params
    for cn in corners.liberty:
        for fl in corners.flavours:
            for d in (f"nmos_{fl_vt}" for fl_vt in [{"R": "rvt", "L": "lvt", "SL": "slvt"}[fl]]):
                for dev in (d, d.replace("nmos", "pmos")):
                    cells = []
                    for mdl in ("4pm", "acmx"):
                        try:
                            p = stage_params((dev,), cn.temp_c, cn.process, model=mdl).params[dev]
                            cells.append(f"{100 * current_error(dev, cn.temp_c, cn.vdd_v, p, cn.process):+.1f}")
                        except Exception as exc:   # a missing LUT or row is stated, not hidden
                            cells.append(f"n/a ({type(exc).__name__})")
                    L.append(f"| {dev} | {cn.name} | {cells[0]} | {cells[1]} |")
    L += ["", f"## Down to where it breaks: INVx1 and NAND2xp33, slew {SWEEP_SLEW * 1e12:g} ps, load "
          f"{SWEEP_LOAD * 1e15:g} fF, against direct transients", "",
          "Predictable window, read from the top VDD of the list down: every VDD from the top down to `predictable"
          " down to` has all four arcs (both cells, both edges) within 10 % of the direct transient, and (when"
          " `make playback` has run) the same cells on the ACMX card within 10 % of BSIM-CMG at every point of their"
          " playback sub-grid. `first failure` is the VDD just below, with what left the bound there.", "",
          "| process | flavour | temp C | predictable down to (V) | first failure (V) | what | worst prediction error there | worst playback error there |",
          "|---|---|---|---|---|---|---|---|"]
    for proc, fl in ((p, f) for p in procs for f in corners.flavours):
        swp, pbp = of_process(sw, proc, procs[0]), of_process(pb, proc)
        for t in sorted({r["temp_c"] for r in swp}):
            w = window_from_top(swp, fl, t, pbp, PRED_BOUND)
            ex = " (extrapolated)" if t < -40 else ""
            lo = f"{w.lo:.2f}" if np.isfinite(w.lo) else "none (the top VDD fails)"
            fv = f"{w.fail_vdd:.2f}" if np.isfinite(w.fail_vdd) else "none (bottom of the list)"
            pe = _fmt(w.pred_row)
            be = ("failed: " + w.play_row["failed_reason"] if w.play_row and w.play_row["failed_reason"] else
                  (f"{100 * w.play_row['rel_err']:+.1f} % ({w.play_row['cell'].split('_')[0]} {w.play_row['table']})"
                   if w.play_row else "-"))
            L.append(f"| {proc} | {fl} | {t:g}{ex} | {lo} | {fv} | {w.what or '-'} | {pe} | {be} |")
    notes = [r for r in sw if isinstance(r.get("direct_note"), str) and r["direct_note"]]
    if notes:
        L += ["", "Direct runs retried (first run failed, kept in out/failed/):", ""]
        L += [f"- {r.get('process', procs[0])} {r['cell']} {r['edge']} {r['vdd_v']:.2f} V {r['temp_c']:g} C: {r['direct_note']}; retry "
              + (f"key `{r['direct_key'][:12]}`" if r["direct_key"] else f"failed too: {r['failed_reason']}")
              for r in notes]
    for fl in corners.flavours:
        L += ["", f"![sweep {fl}](predict/sweep_{fl}.png)"]
    p = rep / "predict.md"
    p.write_text("\n".join(L) + "\n")
    return p


def _fmt(r: dict | None) -> str:
    import math
    if r is None:
        return "-"
    if not math.isfinite(r["rel_err"]):
        return f"run failed: {r['cell'].split('_')[0]} {r['edge']} ({r['failed_reason']})"
    return f"{100 * r['rel_err']:+.1f} % ({r['cell'].split('_')[0]} {r['edge']})"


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
        near0 = np.mean([abs(r["t_lib_ps"]) < 0.05 * r["slew_ps"] / 0.8 for r in big])
        slow = np.mean([r["slew_ps"] >= 80 for r in big])
        uniq = {(r["cell"], r["table"], r["slew_ps"], r["load_ff"]): r for r in sel}.values()
        worst = sorted(uniq, key=lambda r: -abs(r["rel_err"]))[:3]
        ws = "; ".join(f"{r['cell'].split('_ASAP7')[0]}_{r['flavour']} {r['table']} slew {r['slew_ps']:g} ps load "
                       f"{r['load_ff']:g} fF: t_pred {r['t_pred_ps']:.1f} ps vs t_lib {r['t_lib_ps']:.2f} ps"
                       for r in worst)
        out.append(f"- **{cn}**: {len(big)} of {len(sel)} points beyond 10 %; {100 * neg:.0f} % of them predicted too"
                   f" fast; {100 * small_load:.0f} % at loads <= 0.72 fF; {100 * multi:.0f} % in XOR2/BUFx4/AOI22;"
                   f" {100 * near0:.0f} % are near-zero delays (|t_lib| < 5 % of the input ramp, where the output crosses"
                   " 50 % while the slow input is itself near 50 %: a relative error there is not a meaningful figure);"
                   f" {100 * slow:.0f} % at input slews >= 80 ps (the input-slew term, whose separable current"
                   " g(v_in) I(VDD, V) is the approximation that slow ramps test)."
                   f" Worst: {ws}.")
    return out
