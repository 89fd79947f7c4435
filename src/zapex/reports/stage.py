"""`make report`: the space-team report (out/reports/space_report.md and reports/space_report.md).

Per flavour and temperature: the lowest VDD where all cells of the list switch rail to rail (DC transfer
criterion of `swing.py`), the predictable window read from 0.70 V down to where the prediction (from
`make predict`'s sweep) or the playback on the ACMX card (`make playback`) first leaves 10 % of the direct
transient, with the measured cause there, and how VT0, n, IS, delay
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
from .swing import RAMP_TOL_FRAC, VARIANTS, swing_metrics, tran_transfer_table, transfer_job

EXT = " (extrapolated)"
CMD = "make report"


def _k(key: str) -> str:
    """Short cache-key link text for a number's source run."""
    return f"`{key[:12]}`" if key else "`-`"


def _t(t: float) -> str:
    return f"{t:g} C" + (EXT if is_extrapolated(t) else "")


def comb_bases(corners: CornerList) -> list[str]:
    """Cell kinds of the list that the DC transfer check applies to: combinational (flops: reports/sequential.md)."""
    from ..cells.kind import cell_kind
    return [b for b in corners.cell_bases() if cell_kind(f"{b}_ASAP7_75t_R") == "combinational"]


def swing_table(corners: CornerList, jobs: int) -> list[dict]:
    """Transfer metrics of every cell, flavour, temperature, VDD, from two methods checked one against
    the other: a slow transient ramp made quasi-static (swing.tran_transfer_table) and the DC sweep with
    each operating-point strategy (swing.VARIANTS). A DC solution is kept if it is physical and its
    switching voltage agrees with the ramp's within DC_RAMP_TOL_FRAC of VDD; otherwise the ramp stands
    (method `tran`, with the DC attempts in `dc_note`). A row fails only if neither gives a curve."""
    items = [(fl, base, t, v) for fl in corners.flavours for base in comb_bases(corners) for t in corners.temps_c
             for v in corners.vdd_v]
    tran = tran_transfer_table(items, corners.process, jobs)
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
                m = swing_metrics(r, f"{b}_ASAP7_75t_{fl}", v)   # a non-physical solution raises
                vt = tran[k].get("v_switch", np.nan)
                if np.isfinite(vt) and not abs(m["v_switch"] - vt) <= DC_RAMP_TOL_FRAC * v:
                    raise ValueError(f"switching voltage {m['v_switch']:.4g} V disagrees with the quasi-static "
                                     f"ramp's {vt:.4g} V (wrong DC branch) in run {r.key[:12]}")
            except ValueError as exc:
                tried[k].append(f"DC strategy {var}: {exc}")
                left.append(k)
                continue
            rows[k] = dict(flavour=fl, cell=b, temp_c=t, vdd_v=v, failed="", method=f"dc{var}", **m)
        todo = left
    blank = dict(switches=False, gain=np.nan, leak_a=np.nan, vout_low_frac=np.nan, vout_high_frac=np.nan,
                 v_switch=np.nan, key="")
    for k, (fl, b, t, v) in enumerate(items):
        tr = tran[k]
        if k not in rows:
            base = dict(flavour=fl, cell=b, temp_c=t, vdd_v=v)
            rows[k] = (dict(base, failed="", method="tran", **{c: tr[c] for c in blank}) if "failed" not in tr else
                       dict(base, failed="; ".join(tried[k] + [tr["failed"]]), method="none", **blank))
        rows[k].update(v_switch_tran=tr.get("v_switch", np.nan), ramp_s=tr.get("ramp_s", np.nan),
                       ramp_power_up=tr.get("power_up", ""), tran_failed=tr.get("failed", ""), dc_note="; ".join(tried[k]))
    cols = list(rows[0].keys())
    return [{c: rows[k].get(c, "") for c in cols} for k in range(len(items))]


DC_RAMP_TOL_FRAC = 2 * RAMP_TOL_FRAC   # DC and ramp agree: switching voltages within 1 % of VDD


def dc_vs_ramp_lines(swing: list[dict]) -> list[str]:
    """Report lines: the ramp's switching voltage against the DC sweep's, where both exist."""
    both = [r for r in swing if str(r["method"]).startswith("dc") and np.isfinite(r["v_switch"])
            and np.isfinite(r["v_switch_tran"])]
    wrong = [r for r in swing if "wrong DC branch" in str(r["dc_note"])]
    if not both:
        return ["", "No row has both a DC and a ramp switching voltage: the ramp is unchecked."]
    d = np.array([abs(r["v_switch_tran"] - r["v_switch"]) / r["vdd_v"] for r in both])
    w = both[int(d.argmax())]
    return ["", f"Check of one method against the other ({len(both)} rows with both a DC curve and a ramp): the "
            f"switching voltages differ by median {100 * np.median(d):.3f} %, worst {100 * d.max():.3f} % of VDD "
            f"({w['flavour']} {w['cell']}, {w['vdd_v']:.2f} V, {_t(w['temp_c'])}, DC {_k(w['key'])}). "
            f"{len(wrong)} DC solutions were rejected because they disagreed with the ramp by more than "
            f"{100 * DC_RAMP_TOL_FRAC:g} % of VDD (a wrong branch: e.g. output held at a mid-rail value);"
            f" {sum(1 for r in swing if r['method'] == 'tran')} rows use the ramp because no DC strategy gave an "
            f"accepted solution, {sum(1 for r in swing if r['method'] == 'tran' and r['ramp_power_up'] is True)} of them powered up from 0 V"
            " because ngspice found no initial operating point either."]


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


def temp_plot(params, sweep, swing, fl: str, path: Path, card: str = "7nm_TT.pm") -> Path:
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
    fig.text(0.01, 0.005, f"{CMD}; model {card}, {ngspice_version()}", fontsize=6)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(path, dpi=70)
    plt.close(fig)
    return path


def write_report(corners: CornerList, swing: list[dict], sweep: list[dict], params: list[dict],
                 dest: Path, fig_dir: Path, fig_rel: str) -> Path:
    """The space report: with several processes, the per-process summary (zapex.reports.space) first, then
    one section per process; rows without a `process` belong to the first process of the list."""
    from ..cells.playback import read_csv
    from ..predict.stage import of_process
    from .space import summary_lines
    fig_dir.mkdir(parents=True, exist_ok=True)
    procs = corners.processes
    pb_csv = out_dir() / "reports" / "playback.csv"
    pb = read_csv(pb_csv) if pb_csv.is_file() else None
    cards = ", ".join(f"`7nm_{p.upper()}.pm`" for p in procs)
    L = ["# ZAPEX space report: how far below 0.70 V each flavour stays predictable, -55 to 125 C", "",
         f"Regenerate: `{CMD}` (after `make devices predict`). Model file{'s' if len(procs) > 1 else ''} {cards} "
         f"(BSIM-CMG OSDI), {ngspice_version()}. Backquoted hex after a number = cache key (first 12 characters) of "
         "the ngspice run it comes from (`out/cache/<key>`). Temperatures below -40 C are outside the kit's qualified"
         f" range: every figure for them is marked{EXT}.", ""]
    if len(procs) > 1:
        L += summary_lines(corners, swing, sweep, pb, fig_dir, fig_rel)
    for k, p in enumerate(procs):
        body = _process_body(corners.for_process(p), of_process(swing, p, procs[0]), of_process(sweep, p, procs[0]),
                             [r for r in params if r.get("process", procs[0]) == p], of_process(pb, p),
                             fig_dir, fig_rel, "" if k == 0 else f"_{p}")
        if len(procs) > 1:
            body = [f"## Process {p} (`7nm_{p.upper()}.pm`)", ""] + [("#" + x if x.startswith("## ") else x) for x in body]
        L += body
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text("\n".join(L) + "\n")
    return dest


def _process_body(corners: CornerList, swing: list[dict], sweep: list[dict], params: list[dict],
                  pb: list[dict] | None, fig_dir: Path, fig_rel: str, suffix: str) -> list[str]:
    """The report sections of one process (corners narrowed to it); figures named with `suffix`."""
    from ..predict.stage import PRED_BOUND, SWEEP_LOAD, SWEEP_SLEW, plot_sweep, window_from_top
    card = f"7nm_{corners.process.upper()}.pm"
    L = ["## Lowest VDD at which the listed cells switch rail to rail", "",
         "Criterion (measured on DC transfer curves, input swept 0..VDD, side inputs sensitising): the output"
         " reaches <= 10 % and >= 90 % of VDD at the two ends, and |dVout/dVin| > 1 where Vout crosses VDD/2."
         f" Cells: {', '.join(comb_bases(corners))} in the flavour's own netlists. VDD list: "
         + ", ".join(f"{v:.2f}" for v in corners.vdd_v) + " V.", "",
         "Each curve is a DC sweep where one of the operating-point strategies (`swing.VARIANTS`) gives a physical"
         " solution, else a slow transient ramp of the input (`decks/tran_transfer.sp`), made 10x slower until the"
         f" switching voltage moves by less than {100 * RAMP_TOL_FRAC:g} % of VDD (quasi-static). A row is a failed run"
         " only if both fail; the first column then says `none`, the second gives the limit over the cells that were"
         " measured.", "",
         "| flavour | temperature | lowest VDD (V) | same, failed runs left out | first failure below | failed runs | from ramp (no DC solution) |",
         "|---|---|---|---|---|---|---|"]
    for fl in corners.flavours:
        for t in corners.temps_c:
            v, key, why = lowest_switching(swing, fl, t)
            v2, key2, why2 = lowest_switching(swing, fl, t, skip_failed=True)
            sel = [r for r in swing if r["flavour"] == fl and r["temp_c"] == t]
            fs = ", ".join(f"{r['cell']} {r['vdd_v']:.2f} V" for r in sel if r["failed"]) or "-"
            tr = ", ".join(f"{r['cell']} {r['vdd_v']:.2f} V" for r in sel if r["method"] == "tran") or "-"
            a = f"{v:.2f} {_k(key)}" if np.isfinite(v) else "none"
            b = f"{v2:.2f} {_k(key2)}" if np.isfinite(v2) else "none"
            L.append(f"| {fl} | {_t(t)} | {a} | {b} | {why2} | {fs} | {tr} |")
    L += dc_vs_ramp_lines(swing)
    L += ["", f"## Predictable window: from the top VDD down to where prediction or playback leaves {100 * PRED_BOUND:g} %",
          "", f"INVx1 and NAND2xp33 (pin A, both edges), input slew {SWEEP_SLEW * 1e12:g} ps, load "
          f"{SWEEP_LOAD * 1e15:g} fF. Prediction = integral C dV / I with the extended ACM devices (ACMX, fitted over"
          " 0..0.70 V, reports/devices.md) against the direct BSIM-CMG transient (reports/predict.md). Playback = the"
          " same cells run on the ACMX drop-in card against BSIM-CMG on a 3x3 table sub-grid (reports/playback.md)"
          + ("" if pb else "; **playback not run: the window reads the prediction only**") + ". The window starts"
          " at the top VDD of the list and ends at the last VDD before the first one where either leaves the bound;"
          " the cause there is measured.", "",
          "| flavour | temperature | predictable from (V) | down to (V) | first failure | what | cause there |",
          "|---|---|---|---|---|---|---|"]
    for fl in corners.flavours:
        for t in sorted({r["temp_c"] for r in sweep}):
            w = window_from_top(sweep, fl, t, pb, PRED_BOUND)
            at_hi = [r for r in sweep if r["flavour"] == fl and r["temp_c"] == t and r["vdd_v"] == w.hi]
            hi_s = f"{w.hi:.2f} V {_k(max(at_hi, key=lambda r: abs(r['rel_err']) if np.isfinite(r['rel_err']) else np.inf)['direct_key'])}"
            if not np.isfinite(w.lo):
                hi_s, lo_s = "none", "none (the top VDD fails)"
            else:
                at_lo = [r for r in sweep if r["flavour"] == fl and r["temp_c"] == t and r["vdd_v"] == w.lo]
                lo_s = f"{w.lo:.2f} V {_k(max(at_lo, key=lambda r: abs(r['rel_err']))['direct_key'])}"
            if not np.isfinite(w.fail_vdd):
                L.append(f"| {fl} | {_t(t)} | {hi_s} | {lo_s} | none (lowest VDD of the list) | - | - |")
                continue
            causes = []
            if "prediction" in w.what:
                r = w.pred_row
                causes.append(f"prediction {100 * r['rel_err']:+.1f} % ({r['cell'].split('_')[0]}, {r['edge']}) "
                              f"{_k(r['direct_key'])}: {_cause(r, params, corners.process)}")
            if "playback" in w.what:
                from ..cells.playback import cause as pb_cause
                r = w.play_row
                e = "failed" if r["failed_reason"] else f"{100 * r['rel_err']:+.1f} %"
                causes.append(f"playback {e} ({r['cell'].split('_')[0]} {r['table']}): {pb_cause(r, corners.process)}")
            L.append(f"| {fl} | {_t(t)} | {hi_s} | {lo_s} | {w.fail_vdd:.2f} V | {w.what} | {'; '.join(causes)} |")
    L += ["", "## Delay against VDD, per flavour (direct solid, predicted dashed, limit dotted)", ""]
    for fl in corners.flavours:
        p = plot_sweep(sweep, fl, fig_dir / f"space_delay_{fl}{suffix}.png", f"{CMD} (data: make predict)",
                       corners.sweep_cells, card)
        L += [f"![delay vs VDD, {fl}]({fig_rel}/{p.name})", "",
              f"Figure: `{CMD}`; model {card}; {ngspice_version()}; curves below -40 C labelled{EXT}.", ""]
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
        p = temp_plot(params, sweep, swing, fl, fig_dir / f"space_temp_{fl}{suffix}.png", card)
        L += ["", f"![temperature trends {fl}]({fig_rel}/{p.name})", "",
              f"Figure: `{CMD}`; model {card}; {ngspice_version()}; shaded band below -40 C{EXT}."]
    return L + [""]


def _worst_at(sel: list[dict], v: float) -> dict:
    """Sweep row with the largest |error| at VDD v (a failed run counts as worst)."""
    return max([r for r in sel if r["vdd_v"] == v],
               key=lambda r: abs(r["rel_err"]) if np.isfinite(r["rel_err"]) else np.inf)


def _cause(w: dict, params: list[dict], process: str = "tt") -> str:
    """Measured cause at a failing sweep VDD: the run failure, or the ACMX on-current error of the edge's device."""
    if isinstance(w.get("failed_reason"), str) and w["failed_reason"]:
        return f"run failed: {w['failed_reason']}"
    from ..predict.params import stage_params
    from ..predict.report import current_error
    dev = ("pmos_" if w["edge"] == "rise" else "nmos_") + FLAVOUR_VT[w["flavour"]]
    sign = "too fast" if w["rel_err"] < 0 else "too slow"
    try:
        p = stage_params((dev,), w["temp_c"], process).params[dev]
        e = 100 * current_error(dev, w["temp_c"], w["vdd_v"], p, process)
        dev_s = f"ACMX on-current error of {dev} at |VGS| = VDD, |VDS| = VDD/2: {e:+.1f} %"
        if abs(e) < 0.5 * abs(100 * w["rel_err"]):
            dev_s += (" -- well inside the delay error, so the miss is in the integral's other terms (C(V), Miller"
                      " charge, input-slew term), not in the device current")
    except Exception as exc:   # stated, not hidden
        dev_s = f"device error not available ({type(exc).__name__})"
    return f"predicted {sign} ({w['t_pred_ps']:.3g} ps vs direct {w['t_direct_ps']:.3g} ps); {dev_s}"


def run(corners: CornerList, jobs: int) -> None:
    from ..devices.params import load_params
    params = load_params().to_dict("records")
    params = [r for r in params if r.get("process", corners.process) in corners.processes]
    sweep_csv = out_dir() / "reports" / "predict_sweep.csv"
    if not sweep_csv.is_file():
        raise FileNotFoundError(f"{sweep_csv} missing: run `make predict` first")
    sweep = _read(sweep_csv)
    swing = [dict(r, process=p) for p in corners.processes for r in swing_table(corners.for_process(p), jobs)]
    with open(out_dir() / "reports" / "swing.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(swing[0].keys()))
        w.writeheader()
        w.writerows(swing)
    full = write_report(corners, swing, sweep, params, out_dir() / "reports" / "space_report.md",
                        out_dir() / "reports" / "space", "space")
    short = write_report(corners, swing, sweep, params, REPORTS_DIR / "space_report.md",
                         REPORTS_DIR / "space", "space")
    print(f"report: wrote {full} and {short}")
