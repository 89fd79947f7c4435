"""`make report`: the space-team report (out/reports/space_report.md and reports/space_report.md).

Per flavour and temperature: the lowest VDD where all cells of the list switch rail to rail (DC transfer
criterion of `swing.py`), the lowest VDD where the predicted delay stays within 10 % of the direct
transient (from `make predict`'s sweep) and the measured cause below it, and how VT0, n, IS, delay
and leakage move from -55 to 125 C. Every number carries the cache key of the run it comes from;
every figure below -40 C is marked as an extrapolation.
"""
from __future__ import annotations

import csv
import shutil
from pathlib import Path

import numpy as np

from .. import REPORTS_DIR
from ..corners import CornerList, is_extrapolated
from ..kit import FLAVOUR_VT
from ..sim import run_jobs
from ..sim.cache import out_dir
from ..sim.runner import SimulationError, ngspice_version
from .swing import VARIANTS, swing_metrics, transfer_job

EXT = " (extrapolated)"
CMD = "make report"


def _k(key: str) -> str:
    """Short cache-key link text for a number's source run."""
    return f"`{key[:12]}`" if key else "`-`"


def _t(t: float) -> str:
    return f"{t:g} C" + (EXT if is_extrapolated(t) else "")


def comb_bases(corners: CornerList) -> list[str]:
    """Cell kinds of the list that the DC transfer check applies to: combinational (flops: reports/sequential.md)."""
    from ..cells.kinds import cell_kind
    return [b for b in corners.cell_bases() if cell_kind(f"{b}_ASAP7_75t_R") == "combinational"]


def swing_table(corners: CornerList, jobs: int) -> list[dict]:
    """DC transfer metrics of every cell, flavour, temperature, VDD. A run that fails or gives a
    non-physical solution is retried with the next operating-point strategy (swing.VARIANTS); the
    row says which strategy produced it, or why all failed."""
    items = [(fl, base, t, v) for fl in corners.flavours for base in comb_bases(corners) for t in corners.temps_c
             for v in corners.vdd_v]
    rows: dict[int, dict] = {}
    todo = list(range(len(items)))
    tried: dict[int, list[str]] = {k: [] for k in todo}
    for var in range(len(VARIANTS)):
        if not todo:
            break
        res = run_jobs([transfer_job(f"{items[k][1]}_ASAP7_75t_{items[k][0]}", items[k][3], items[k][2],
                                     corners.process, var) for k in todo], jobs, strict=False)
        left = []
        for k, r in zip(todo, res):
            fl, b, t, v = items[k]
            try:
                if isinstance(r, SimulationError):
                    raise ValueError(r.reason)
                m = swing_metrics(r, f"{b}_ASAP7_75t_{fl}", v)
            except ValueError as exc:     # a non-physical solution is a failed run, not a number
                tried[k].append(f"strategy {var}: {exc}")
                left.append(k)
                continue
            rows[k] = dict(flavour=fl, cell=b, temp_c=t, vdd_v=v, failed="", dc_strategy=var, **m)
        todo = left
    for k in todo:
        fl, b, t, v = items[k]
        rows[k] = dict(flavour=fl, cell=b, temp_c=t, vdd_v=v, failed="; ".join(tried[k]), dc_strategy=-1,
                       switches=False, gain=np.nan, leak_a=np.nan, vout_low_frac=np.nan, vout_high_frac=np.nan,
                       key="")
    cols = list(rows[min(k for k in rows if not rows[k]["failed"])].keys()) if any(
        not r["failed"] for r in rows.values()) else list(rows[0].keys())
    return [{c: rows[k].get(c, "") for c in cols} for k in range(len(items))]


def lowest_switching(rows: list[dict], fl: str, t: float, skip_failed: bool = False) -> tuple[float, str, str]:
    """Lowest VDD (contiguous from the top) where every cell switches; the first failing cell below.
    skip_failed: runs that failed (no DC solution) are left out instead of ending the search."""
    last, key, why = float("nan"), "", "all switch at every VDD of the list"
    for v in sorted({r["vdd_v"] for r in rows}, reverse=True):
        sel = [r for r in rows if r["flavour"] == fl and r["temp_c"] == t and r["vdd_v"] == v
               and not (skip_failed and r["failed"])]
        bad = [r for r in sel if not r["switches"]]
        if bad:
            b = bad[0]
            why = (f"{b['cell']} at {v:.2f} V: output {100 * b['vout_low_frac']:.0f}..{100 * b['vout_high_frac']:.0f} %"
                   f" of VDD, gain {b['gain']:.2f} {_k(b['key'])}") if not b["failed"] else f"{b['cell']}: run failed ({b['failed']})"
            break
        last, key = v, min(sel, key=lambda r: r["gain"])["key"]
    return last, key, why


def _read(path: Path) -> list[dict]:
    with open(path) as fh:
        rows = list(csv.DictReader(fh))
    for r in rows:
        for k, v in r.items():
            try:
                r[k] = float(v)
            except (TypeError, ValueError):
                pass
    return rows


def temp_plot(params, sweep, swing, fl: str, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 4, figsize=(11, 2.6))
    vt = FLAVOUR_VT[fl]
    for pol in ("nmos", "pmos"):
        sel = sorted([r for r in params if r["device"] == f"{pol}_{vt}"], key=lambda r: r["temp_c"])
        T = [r["temp_c"] for r in sel]
        axs[0].plot(T, [r["vt0_v"] for r in sel], "-o", ms=3, label=pol)
        axs[1].plot(T, [r["n"] for r in sel], "-o", ms=3, label=pol)
        axs[2].semilogy(T, [r["i_s_a"] for r in sel], "-o", ms=3, label=pol)
    sel = sorted([r for r in swing if r["flavour"] == fl and r["cell"] == "INVx1" and r["vdd_v"] == 0.3],
                 key=lambda r: r["temp_c"])
    axs[3].semilogy([r["temp_c"] for r in sel], [r["leak_a"] for r in sel], "-o", ms=3, label="INVx1 leak 0.30 V")
    for ax, ttl in zip(axs, ("VT0 (V)", "n", "IS (A/fin)", "leakage (A)")):
        ax.set_title(ttl, fontsize=8)
        ax.axvspan(-60, -40, color="grey", alpha=0.2, label="extrapolated (< -40 C)")
        ax.set_xlabel("T (C)")
        ax.legend(fontsize=5)
    fig.text(0.01, 0.005, f"{CMD}; model 7nm_TT.pm, {ngspice_version()}", fontsize=6)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(path, dpi=70)
    plt.close(fig)
    return path


def write_report(corners: CornerList, swing: list[dict], sweep: list[dict], params: list[dict],
                 dest: Path, fig_dir: Path, fig_rel: str) -> Path:
    from ..predict.stage import PRED_BOUND, SWEEP_LOAD, SWEEP_SLEW, plot_sweep, predictable_window
    fig_dir.mkdir(parents=True, exist_ok=True)
    L = ["# ZAPEX space report: how far below 0.70 V each flavour stays predictable, -55 to 125 C", "",
         f"Regenerate: `{CMD}` (after `make devices predict`). Model file `7nm_TT.pm` (BSIM-CMG OSDI), "
         f"{ngspice_version()}. Backquoted hex after a number = cache key (first 12 characters) of the ngspice "
         "run it comes from (`out/cache/<key>`). Temperatures below -40 C are outside the kit's qualified range:"
         f" every figure for them is marked{EXT}.", "",
         "## Lowest VDD at which the listed cells switch rail to rail", "",
         "Criterion (measured on DC transfer curves, input swept 0..VDD, side inputs sensitising): the output"
         " reaches <= 10 % and >= 90 % of VDD at the two ends, and |dVout/dVin| > 1 where Vout crosses VDD/2."
         f" Cells: {', '.join(comb_bases(corners))} in the flavour's own netlists. VDD list: "
         + ", ".join(f"{v:.2f}" for v in corners.vdd_v) + " V.", "",
         "A run whose DC solution fails or is non-physical is retried with other operating-point strategies"
         " (`swing.VARIANTS`); if all fail it is a failed run: the first column then says `none`, the second gives"
         " the limit over the cells that were measured and names the unmeasured ones.", "",
         "| flavour | temperature | lowest VDD (V) | same, failed runs left out | first failure below | failed runs |",
         "|---|---|---|---|---|---|"]
    for fl in corners.flavours:
        for t in corners.temps_c:
            v, key, why = lowest_switching(swing, fl, t)
            v2, key2, why2 = lowest_switching(swing, fl, t, skip_failed=True)
            fails = [r for r in swing if r["flavour"] == fl and r["temp_c"] == t and r["failed"]]
            fs = ", ".join(f"{r['cell']} {r['vdd_v']:.2f} V" for r in fails) or "-"
            a = f"{v:.2f} {_k(key)}" if np.isfinite(v) else "none"
            b = f"{v2:.2f} {_k(key2)}" if np.isfinite(v2) else "none"
            L.append(f"| {fl} | {_t(t)} | {a} | {b} | {why if fails and not np.isfinite(v) and False else why2} | {fs} |")
    L += ["", f"## Lowest VDD at which the predicted delay stays within {100 * PRED_BOUND:g} % of the direct transient",
          "", f"INVx1 and NAND2xp33 (pin A, both edges), input slew {SWEEP_SLEW * 1e12:g} ps, load "
          f"{SWEEP_LOAD * 1e15:g} fF; prediction = integral C dV / I with fitted 4PM devices (see reports/predict.md)."
          " Predictable window = the longest run of consecutive VDDs of the list where all four arcs are within the"
          " bound; `lowest VDD of the list` means nothing breaks it below within the corner list. The 4PM is fitted"
          " for |VGS|, |VDS| <= 0.30..0.40 V, so the window also has an upper end; the cause above it is stated too.",
          "",
          "| flavour | temperature | predictable from | up to | cause below | first failure above the window | cause above |",
          "|---|---|---|---|---|---|---|"]
    for fl in corners.flavours:
        for t in sorted({r["temp_c"] for r in sweep}):
            lo, hi = predictable_window(sweep, fl, t, PRED_BOUND)
            sel = [r for r in sweep if r["flavour"] == fl and r["temp_c"] == t]
            vs = sorted({r["vdd_v"] for r in sel})
            if not np.isfinite(lo):
                L.append(f"| {fl} | {_t(t)} | none | none | - | - | - |")
                continue
            at_lo = [r for r in sel if r["vdd_v"] == lo]
            k_lo = _k(max(at_lo, key=lambda r: abs(r["rel_err"]))["direct_key"])
            below = [v for v in vs if v < lo]
            if below:
                w = _worst_at(sel, below[-1])
                c_below = (f"{100 * w['rel_err']:+.1f} % at {below[-1]:.2f} V ({w['cell']}, {w['edge']}) "
                           f"{_k(w['direct_key'])}: {_cause(w, params)}")
            else:
                c_below = "none below (lowest VDD of the list)"
            above = [v for v in vs if v > hi]
            if above:
                w = _worst_at(sel, above[0])
                f_above = f"{100 * w['rel_err']:+.1f} % at {above[0]:.2f} V ({w['cell']}, {w['edge']}) {_k(w['direct_key'])}"
                c_above = _cause(w, params)
            else:
                f_above, c_above = "none (top VDD of the list)", "-"
            at_hi = [r for r in sel if r["vdd_v"] == hi]
            k_hi = _k(max(at_hi, key=lambda r: abs(r["rel_err"]))["direct_key"])
            L.append(f"| {fl} | {_t(t)} | {lo:.2f} V {k_lo} | {hi:.2f} V {k_hi} | {c_below} | {f_above} | {c_above} |")
    L += ["", "## Delay against VDD, per flavour (direct solid, predicted dashed, limit dotted)", ""]
    for fl in corners.flavours:
        p = plot_sweep(sweep, fl, fig_dir / f"space_delay_{fl}.png", f"{CMD} (data: make predict)", corners.sweep_cells)
        L += [f"![delay vs VDD, {fl}]({fig_rel}/{p.name})", "",
              f"Figure: `{CMD}`; model 7nm_TT.pm; {ngspice_version()}; curves below -40 C labelled{EXT}.", ""]
    L += ["## From -55 to 125 C: VT0, n, IS, delay, leakage", "",
          "| flavour | device | temperature | VT0 (V) | n | IS (A/fin) | key |", "|---|---|---|---|---|---|---|"]
    for fl in corners.flavours:
        for pol in ("nmos", "pmos"):
            for r in sorted([r for r in params if r["device"] == f"{pol}_{FLAVOUR_VT[fl]}"], key=lambda r: r["temp_c"]):
                L.append(f"| {fl} | {r['device']} | {_t(r['temp_c'])} | {r['vt0_v']:.4f} | {r['n']:.3f} | "
                         f"{r['i_s_a']:.3e} | {_k(str(r['cache_key']))} |")
    L += ["", "| flavour | temperature | INVx1 fall delay at 0.30 V (ps) | key | INVx1 leakage at 0.30 V (A) | key |",
          "|---|---|---|---|---|---|"]
    for fl in corners.flavours:
        for t in corners.temps_c:
            d = [r for r in sweep if r["flavour"] == fl and r["temp_c"] == t and r["vdd_v"] == 0.3
                 and r["cell"].startswith("INVx1_") and r["edge"] == "fall"]
            lk = [r for r in swing if r["flavour"] == fl and r["temp_c"] == t and r["vdd_v"] == 0.3 and r["cell"] == "INVx1"]
            ds = f"{d[0]['t_direct_ps']:.2f} | {_k(d[0]['direct_key'])}" if d else "n/a | `-`"
            ls = f"{lk[0]['leak_a']:.3e} | {_k(lk[0]['key'])}" if lk else "n/a | `-`"
            L.append(f"| {fl} | {_t(t)} | {ds} | {ls} |")
    for fl in corners.flavours:
        p = temp_plot(params, sweep, swing, fl, fig_dir / f"space_temp_{fl}.png")
        L += ["", f"![temperature trends {fl}]({fig_rel}/{p.name})", "",
              f"Figure: `{CMD}`; model 7nm_TT.pm; {ngspice_version()}; shaded band below -40 C{EXT}."]
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text("\n".join(L) + "\n")
    return dest


def _worst_at(sel: list[dict], v: float) -> dict:
    """Sweep row with the largest |error| at VDD v (a failed run counts as worst)."""
    return max([r for r in sel if r["vdd_v"] == v],
               key=lambda r: abs(r["rel_err"]) if np.isfinite(r["rel_err"]) else np.inf)


def _cause(w: dict, params: list[dict]) -> str:
    """Measured cause at the first failing VDD: 4PM domain or the sweep run failure."""
    if isinstance(w.get("failed_reason"), str) and w["failed_reason"]:
        return f"run failed: {w['failed_reason']}"
    dev = ("pmos_" if w["edge"] == "rise" else "nmos_") + FLAVOUR_VT[w["flavour"]]
    pr = [r for r in params if r["device"] == dev and r["temp_c"] == w["temp_c"]]
    if pr and w["vdd_v"] > float(pr[0].get("vgs_max_v", np.inf)):
        sign = "too fast" if w["rel_err"] < 0 else "too slow"
        return (f"VDD {w['vdd_v']:.2f} V beyond the 4PM fit domain of {dev} (|VGS| <= {pr[0]['vgs_max_v']:.3f} V)"
                f" {_k(str(pr[0]['cache_key']))}: predicted {sign}")
    return (f"4PM current/C-V mismatch at {w['vdd_v']:.2f} V inside the fit domain "
            f"(predicted {w['t_pred_ps']:.3g} ps vs direct {w['t_direct_ps']:.3g} ps) {_k(w['direct_key'])}")


def run(corners: CornerList, jobs: int) -> None:
    from ..devices.params import load_params
    params = load_params().to_dict("records")
    params = [r for r in params if r.get("process", corners.process) == corners.process]
    sweep_csv = out_dir() / "reports" / "predict_sweep.csv"
    if not sweep_csv.is_file():
        raise FileNotFoundError(f"{sweep_csv} missing: run `make predict` first")
    sweep = _read(sweep_csv)
    swing = swing_table(corners, jobs)
    with open(out_dir() / "reports" / "swing.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(swing[0].keys()))
        w.writeheader()
        w.writerows(swing)
    full = write_report(corners, swing, sweep, params, out_dir() / "reports" / "space_report.md",
                        out_dir() / "reports" / "space", "space")
    short = write_report(corners, swing, sweep, params, REPORTS_DIR / "space_report.md",
                         REPORTS_DIR / "space", "space")
    print(f"report: wrote {full} and {short}")
