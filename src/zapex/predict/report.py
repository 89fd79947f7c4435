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
    top = float(np.max(lut["vgs"]))
    if vdd > top + 1e-9:   # np.interp would hold the table's last value: the model at VDD against the table at top
        raise ValueError(f"VDD {vdd:g} V beyond the device table's {top:g} V")
    i_sim = float(np.exp(np.interp(vdd / 2, lut["vds"], np.log(np.maximum(
        [np.interp(vdd, lut["vgs"], lut["id"][:, k]) for k in range(len(lut["vds"]))], 1e-30)))))
    return id_scalar(vdd, vdd / 2, params, temp_c) / i_sim - 1



MULTI_STAGE = ("BUFx4", "XOR2xp5")     # cells whose arcs chain two stages (zapex.predict.topology)
SLOW_SLEW_PS = 80.0                     # input slews from here on test the separable-current slew term
BOUND = 0.10                            # the specification's 10 %: a wider bound states its measured cause


def _fin(rows: list[dict], key: str = "rel_err") -> list[dict]:
    return [r for r in rows if isinstance(r[key], float) and np.isfinite(r[key])]


def near_zero(r: dict) -> bool:
    """|t_lib| below 5 % of the input ramp (slew/0.8): the output crosses 50 % while the slow input is itself near
    50 %, so a ps shift is a large fraction of the delay."""
    return abs(r["t_lib_ps"]) < 0.05 * r["slew_ps"] / 0.8


def multi_stage(r: dict) -> bool:
    return str(r["cell"]).split("_")[0] in MULTI_STAGE


def abs_spread(errs) -> dict[str, float]:
    """Spread of |error| (fractions in, % out): n, median, p90, worst |error| and the signed worst and median."""
    e = np.asarray([x for x in errs if np.isfinite(x)], float)
    if e.size == 0:
        return dict(n=0, median=np.nan, p90=np.nan, worst=np.nan, worst_signed=np.nan, median_signed=np.nan,
                    beyond=np.nan)
    a = np.abs(e) * 100
    return dict(n=int(e.size), median=float(np.median(a)), p90=float(np.percentile(a, 90)), worst=float(a.max()),
                worst_signed=float(100 * e[np.argmax(a)]), median_signed=float(100 * np.median(e)),
                beyond=float(np.mean(a > 100 * BOUND)))


def flavour_spread(rows: list[dict], flavours: tuple[str, ...] = ("R", "L", "SL")) -> dict[str, dict]:
    """Per flavour, every Liberty corner pooled: `abs_spread` of the model (a) error, and the failed points."""
    out = {}
    for fl in flavours:
        sel = [r for r in rows if r["flavour"] == fl]
        if sel:
            out[fl] = dict(abs_spread([r["rel_err"] for r in sel]), failed=len(sel) - len(_fin(sel)))
    return out


def ramp_longer(r: dict) -> bool:
    """The input ramp (slew/0.8) lasts longer than the delay: the output crosses 50 % while the input still moves,
    so the input-slew term (separable current g(v_in) I(VDD, V)) sets most of the delay."""
    return r["slew_ps"] / 0.8 > abs(r["t_lib_ps"])


CAUSES: tuple[tuple[str, object], ...] = (
    ("near-zero delay (abs(t_lib) < 5 % of the input ramp)", near_zero),
    ("input ramp longer than the delay (slew/0.8 > abs(t_lib))", ramp_longer),
    (f"input slew >= {SLOW_SLEW_PS:g} ps", lambda r: r["slew_ps"] >= SLOW_SLEW_PS),
    ("multi-stage cell (BUFx4, XOR2)", multi_stage),
)


def cause_measures(rows: list[dict]) -> list[dict]:
    """For each stated cause (`CAUSES`), over a set of points (model a): the points it names, the share of them
    beyond 10 %, the share of all points beyond 10 % it holds, the median abs and signed error inside and the
    median abs error outside; then the points beyond 10 % that no cause names (with the cells that hold most)."""
    fin = _fin(rows)
    big = [r for r in fin if abs(r["rel_err"]) > BOUND]
    out = []
    for name, f in CAUSES:
        ins = [r for r in fin if f(r)]
        rest = [r for r in fin if not f(r)]
        a, o = abs_spread([r["rel_err"] for r in ins]), abs_spread([r["rel_err"] for r in rest])
        m = dict(cause=name, n=len(ins), beyond_in=a["beyond"], share_of_beyond=(np.mean([f(r) for r in big]) if big
                 else np.nan), median_in=a["median"], median_out=o["median"], signed_in=a["median_signed"])
        if f is near_zero:
            nz = [r for r in big if near_zero(r)]
            m["shift_ps"] = float(np.median([abs(r["t_pred_ps"] - r["t_lib_ps"]) for r in nz])) if nz else np.nan
            m["shift_ramp"] = (float(np.median([abs(r["t_pred_ps"] - r["t_lib_ps"]) / (r["slew_ps"] / 0.8)
                                                for r in nz])) if nz else np.nan)
        out.append(m)
    none = [r for r in big if not any(f(r) for _, f in CAUSES)]
    where: dict[str, int] = {}
    for r in none:
        k = f"{str(r['cell']).split('_ASAP7')[0]} {r['corner']}"
        where[k] = where.get(k, 0) + 1
    a = abs_spread([r["rel_err"] for r in none])
    out.append(dict(cause="none of these", n=len(none), beyond_in=1.0 if none else np.nan,
                    share_of_beyond=len(none) / len(big) if big else np.nan, median_in=a["median"], median_out=np.nan,
                    signed_in=a["median_signed"],
                    where=", ".join(f"{k} {v}" for k, v in sorted(where.items(), key=lambda x: -x[1])[:3])))
    return out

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
    from .stage import PRED_BOUND, SWEEP_LOAD, SWEEP_SLEW, of_process, plot_hist, plot_sweep, window_from_top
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
         "- C_out(V): AC runs (`decks/cv_bias_op.sp`, 1 MHz, flat cell, inputs at the arc's final state), 21 biases;"
         " every other stage output is held by a source (the stages before the switching one at their final value,"
         " those after it at their start value: they switch later, and their Miller term books the coupling), and"
         " each bias's operating point is checked against a physical current bound (1 mA per fin of the cell): "
         "ngspice can report convergence off the circuit's branch (BUFx4_R at ff 0.77 V 0 C with its output left"
         " floating: 1e7 A through VDD, C(AN) read as 13 pF, the arc predicted at 25 ns for 9.5 ps); such a bias is"
         " a failed run.",
         "- I(V), model (a): every transistor of the switching stage as an ACMX device (params_acmx.csv, fitted over"
         " 0..0.70 V, current scaled by nfin), internal stack nodes solved from KCL (bisection per node); model (b): "
         "nfin (c_H I_H + c_L I_L + c_3 I_3) from `stack_coeffs.csv` / `ieff.csv` (column `t_pred_ieff_ps`).",
         "- Input-slew term (derived in `src/zapex/predict/delay.py`): with a ramp of t_r = slew/0.8 and a separable"
         " current I = g(v_in) I(VDD, V), the output reaches VDD/2 at t* with integral_0^t* g dt = t_step, delay ="
         " t* - t_r/2; for t* > t_r: t_step + t_r (1/2 - <g>), <g> ~ n phi_t / VDD in weak inversion.",
         "- Miller term: C_m VDD / I(V0), C_m the AC trigger-to-output capacitance averaged over the input swing.",
         "- Multi-stage cells (BUFx4, XOR2): stage delays add; a stage's input slew is the 10-90 % integral of the"
         " stage before it. Nothing is fitted to the Liberty.", "",
         "## Error spread per flavour (model a, against the direct-run Liberty)", "",
         "Every table point of every combinational Liberty arc (cell_rise, cell_fall), all Liberty corners pooled;"
         " |error| = |t_pred / t_lib - 1|. The specification asks for this spread per flavour; the bound is 10 %"
         " (`predict.arcs`, on reports/unmet.md), and every figure wider than it states its measured cause below."
         " Histograms: `predict/hist.png` (clipped to +-50 %, the count outside in each panel's title).", "",
         "| flavour | points | failed | median abs % | p90 abs % | worst % | beyond 10 % | median signed % |",
         "|---|---|---|---|---|---|---|---|"]
    fsp = flavour_spread(rows, tuple(corners.flavours))
    for fl, f in fsp.items():
        L.append(f"| {fl} | {f['n']} | {f['failed']} | {f['median']:.1f} | {f['p90']:.1f} | {f['worst_signed']:+.1f} | "
                 f"{100 * f['beyond']:.0f} % | {f['median_signed']:+.1f} |")
    L += ["", "Per flavour and corner (model a; model (b), the effective-current stack model, beside it):", "",
          "| flavour | corner | points | median abs % | p90 abs % | worst % | beyond 10 % | median signed % | "
          "median abs % (b) | worst % (b) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for fl in corners.flavours:
        for cn in sorted({r["corner"] for r in rows}):
            sel = [r for r in rows if r["flavour"] == fl and r["corner"] == cn]
            if not sel:
                continue
            a, b = abs_spread([r["rel_err"] for r in sel]), abs_spread([r["rel_err_ieff"] for r in sel])
            L.append(f"| {fl} | {cn} | {a['n']} | {a['median']:.1f} | {a['p90']:.1f} | {a['worst_signed']:+.1f} | "
                     f"{100 * a['beyond']:.0f} % | {a['median_signed']:+.1f} | {b['median']:.1f} | "
                     f"{b['worst_signed']:+.1f} |")
    L += ["", "![error histogram per flavour](predict/hist.png)", "",
          "Per cell (model a):", "", "| cell | corner | median abs % | p90 abs % | worst % | beyond 10 % |",
          "|---|---|---|---|---|---|"]
    for c in sorted({r["cell"] for r in rows}):
        for cn in sorted({r["corner"] for r in rows}):
            a = abs_spread([r["rel_err"] for r in rows if r["cell"] == c and r["corner"] == cn])
            L.append(f"| {c} | {cn} | {a['median']:.1f} | {a['p90']:.1f} | {a['worst_signed']:+.1f} | "
                     f"{100 * a['beyond']:.0f} % |")
    L += ["", "## Causes of bounds wider than 10 %, each with the numbers that measure it", "", *_cause_section(rows,
          tuple(corners.flavours)), *_causes(rows), "",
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
                        except ValueError as exc:  # VDD beyond the table: not comparable there
                            cells.append(f"n/a ({exc})")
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


def _pct(x: float) -> str:
    return "-" if not np.isfinite(x) else f"{100 * x:.0f} %"


def _num(x: float, fmt: str = ".1f") -> str:
    return "-" if not np.isfinite(x) else format(x, fmt)


def _cause_table(rows: list[dict], groups: list[tuple[str, list[dict]]]) -> list[str]:
    """One row per group and stated cause (`cause_measures`)."""
    L = ["| points of | cause | points | beyond 10 % there | share of all beyond 10 % | median abs % there | "
         "median abs % elsewhere | median signed % there | measured there |", "|---|---|---|---|---|---|---|---|---|"]
    for g, sel in groups:
        fin = _fin(sel)
        nb = sum(abs(r["rel_err"]) > BOUND for r in fin)
        for m in cause_measures(sel):
            extra = ""
            if "shift_ps" in m:
                extra = (f"abs(t_pred - t_lib) of those beyond 10 %: median {_num(m['shift_ps'])} ps = "
                         f"{_pct(m['shift_ramp'])} of the input ramp")
            if "where" in m:
                extra = f"most in {m['where']}" if m["where"] else ""
            L.append(f"| {g} ({len(fin)} points, {nb} beyond 10 %) | {m['cause']} | {m['n']} | {_pct(m['beyond_in'])} | "
                     f"{_pct(m['share_of_beyond'])} | {_num(m['median_in'])} | {_num(m['median_out'])} | "
                     f"{_num(m['signed_in'], '+.1f')} | {extra} |")
    return L


def _cause_section(rows: list[dict], flavours: tuple[str, ...]) -> list[str]:
    """Per flavour (then per corner): each stated cause with the points it names and their measured error."""
    L = ["Each cause names a set of points (model a) and is measured there: how many of them lie beyond 10 %,"
         " what share of all points beyond 10 % they hold, and their median error against the points outside."
         " The sets overlap; the last row of each group counts the points beyond 10 % that no cause names.",
         "- **near-zero delay**: the output crosses 50 % while the slow input is itself near 50 %, so the relative"
         " error of any shift is large; the shift is given in ps and as a share of the input ramp (where the"
         " prediction, not the metric, is off).",
         "- **input ramp longer than the delay**, and the specification's example, **input slew >= "
         f"{SLOW_SLEW_PS:g} ps**: the input-slew term assumes a separable current g(v_in) I(VDD, V), taken at the"
         " output's start value (zapex.predict.delay); it sets most of the delay where the ramp outlasts it.",
         "- **multi-stage cell** (BUFx4, XOR2): stage delays add, and the second stage's input slew is the first"
         " stage's 10-90 % integral for a step input (zapex.predict.model).", "",
         "Per flavour, every Liberty corner pooled:", ""]
    L += _cause_table(rows, [(fl, [r for r in rows if r["flavour"] == fl]) for fl in flavours
                             if any(r["flavour"] == fl for r in rows)])
    L += ["", "Per corner, every flavour pooled:", ""]
    L += _cause_table(rows, [(cn, [r for r in rows if r["corner"] == cn]) for cn in sorted({r["corner"] for r in rows})])
    return L + ["", "Per corner, the worst points:", ""]


def _causes(rows: list[dict]) -> list[str]:
    """Per Liberty corner: points beyond 10 %, the share predicted too fast, the worst three points."""
    out = []
    for cn in sorted({r["corner"] for r in rows}):
        sel = [r for r in rows if r["corner"] == cn]
        fin = _fin(sel)
        big = [r for r in fin if abs(r["rel_err"]) > BOUND]
        if not big:
            out.append(f"- **{cn}**: every point within 10 %.")
            continue
        neg = np.mean([r["rel_err"] < 0 for r in big])
        uniq = {(r["cell"], r["table"], r["slew_ps"], r["load_ff"]): r for r in fin}.values()
        worst = sorted(uniq, key=lambda r: -abs(r["rel_err"]))[:3]
        ws = "; ".join(f"{r['cell'].split('_ASAP7')[0]}_{r['flavour']} {r['table']} slew {r['slew_ps']:g} ps load "
                       f"{r['load_ff']:g} fF: t_pred {r['t_pred_ps']:.1f} ps vs t_lib {r['t_lib_ps']:.2f} ps"
                       for r in worst)
        failed = len(sel) - len(fin)
        out.append(f"- **{cn}**: {len(big)} of {len(fin)} points beyond 10 %" + (f" ({failed} failed, no number)"
                   if failed else "") + f"; {100 * neg:.0f} % of them predicted too fast. Worst: {ws}.")
    return out
