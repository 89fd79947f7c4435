"""`make predict`: predicted delay per Liberty arc and table point, and the VDD sweep to breakdown.

Writes
  out/reports/predict_vs_liberty.csv  every arc/table point of every Liberty corner (contract columns
                                      plus the effective-current prediction and the source keys);
  out/reports/predict_sweep.csv       INVx1 and NAND2xp33 of each flavour, every VDD and temperature
                                      of the corner list: predicted and direct delay;
  out/reports/predict_sweep_<flavour>.png, predict_hist.png, reports/predict.md.
Nothing here is tuned to the Liberty: the 4PM parameters come from `make devices`, the
capacitances from AC runs, the slew term from the derivation in `delay.py`.
"""
from __future__ import annotations

import csv
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import REPO_ROOT
from ..cells.netlist import load_cell
from ..corners import Corner, CornerList, is_extrapolated
from ..kit import FLAVOUR_VT
from ..sim import run_jobs
from ..sim.cache import out_dir
from ..sim.runner import SimulationError, ngspice_version
from ..cells.kind import combinational_cells
from ..gates.catalogue import GATES
from ..gates.core import record
from ..gates.figures import predict_figures
from ..gates.judge import NEEDS, needs, record_left_out
from ..liberty.writer import cell_lib_path
from . import direct, model
from ..devices.params import LeftOutError
from .params import ParamSet, stage_params
from .topology import evaluate, parse_when, sensitising_states

SWEEP_SLEW = 20e-12
SWEEP_LOAD = 1e-15
PRED_BOUND = GATES["predict.arcs"].limit


def reports_dir() -> Path:
    d = out_dir() / "reports"
    d.mkdir(parents=True, exist_ok=True)
    return d


# --- Liberty side ------------------------------------------------------------------------------

_UNIT = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
         "f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}


def _time_unit(lib) -> float:
    m = re.match(r'"?\s*([\d.]+)\s*([a-zA-Z]+)', lib.attrs.get("time_unit", "1ns"))
    return float(m.group(1)) * _UNIT[m.group(2).lower()]


def _cap_unit(lib) -> float:
    c = lib.complex.get("capacitive_load_unit", [["1", "pf"]])[0]
    return float(c[0]) * _UNIT[c[1].strip().lower()]


@dataclass(frozen=True)
class LibTable:
    cell: str
    pin: str
    related_pin: str
    when: str
    table: str            # cell_rise / cell_fall
    slews: np.ndarray     # s
    loads: np.ndarray     # F
    values: np.ndarray    # s, shape (slews, loads)


def liberty_tables(path: Path) -> list[LibTable]:
    """cell_rise / cell_fall tables of every timing group of every cell in a Liberty file (SI)."""
    from ..liberty.parser import read_liberty   # issue-5 module
    lib = read_liberty(path)
    if lib.kind != "library":
        lib = lib.find("library")[0]
    tu, cu = _time_unit(lib), _cap_unit(lib)
    templates = {g.name: g for g in lib.find("lu_table_template")}
    out = []
    for cell in lib.find("cell"):
        for pin in cell.find("pin"):
            for tg in pin.find("timing"):
                if tg.attrs.get("timing_type", "combinational") != "combinational":
                    continue    # clock-to-output arcs of flops: not a gate-delay prediction
                for kind in ("cell_rise", "cell_fall"):
                    for t in tg.find(kind):
                        src = t if "index_1" in t.complex else templates[t.name]
                        i1, i2 = src.floats("index_1"), src.floats("index_2")
                        var1 = src.attrs.get("variable_1", "input_net_transition")
                        vals = np.array(t.table()) * tu
                        if not var1.startswith("input"):
                            i1, i2, vals = i2, i1, vals.T
                        out.append(LibTable(cell.name, pin.name, tg.attrs["related_pin"].strip('"'),
                                            tg.attrs.get("when", "").strip('"'), kind,
                                            np.array(i1) * tu, np.array(i2) * cu, vals))
    return out


# --- building arc models (parallel in processes) ---------------------------------------------

def _input_edge(net, pin: str, side: dict[str, int], out_rising: bool) -> bool:
    """Input edge that gives the wanted output edge under a side state."""
    y1 = evaluate(net, {**side, pin: 1})[net.outputs[0]]
    return bool(y1) == out_rising


def _build(args):
    cell, spec, vdd, temp_c, params, res_keys = args
    from ..sim.cache import lookup
    from ..sim.runner import RunResult
    import json
    res = []
    for k in res_keys:
        d = lookup(k)
        res.append(RunResult(k, "", d, json.loads((d / "meas.json").read_text()), True))
    try:
        return model.build_arc(load_cell(cell), spec, vdd, temp_c, params, res), ""
    except (RuntimeError, ValueError) as exc:
        return None, str(exc)


def build_arcs(items: list[tuple[str, model.ArcSpec, float, float, dict]], jobs: int, process: str = "tt"):
    """C-V runs (parallel ngspice) then the 4PM integrals (parallel processes) for many arcs."""
    all_jobs, spans = [], []
    for cell, spec, vdd, t, _ in items:
        js = model.arc_jobs(load_cell(cell), spec, vdd, t, process)
        spans.append((len(all_jobs), len(js)))
        all_jobs.extend(js)
    res = run_jobs(all_jobs, jobs)
    args = [(cell, spec, vdd, t, p, [r.key for r in res[a:a + n]])
            for (cell, spec, vdd, t, p), (a, n) in zip(items, spans)]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        return list(ex.map(_build, args, chunksize=4))


# --- effective-current model inputs ------------------------------------------------------------

def _read_csv(path: Path) -> list[dict]:
    if not path.is_file():
        return []
    with open(path) as fh:
        return [r for r in csv.DictReader(ln for ln in fh if not ln.startswith("#"))]


def ieff_inputs(process: str, temp_c: float, vdd: float) -> tuple[dict, dict]:
    """({(stack, polarity): (c_h, c_l, c_3)}, {device: (I_H, I_L, I_3)}) from `make devices` outputs."""
    d = out_dir() / "devices"
    co, ie = {}, {}
    def match(val: str, x: float) -> bool:
        try:
            return bool(np.isclose(float(val), x))
        except ValueError:
            return False

    rows = [r for r in _read_csv(d / "stack_coeffs.csv") if r["process"] == process]
    exact = [r for r in rows if match(r["temp_c"], temp_c) and match(r["vdd_v"], vdd)]
    per_vdd = [r for r in rows if r["temp_c"] == "all" and match(r["vdd_v"], vdd)]
    for r in exact or per_vdd or [r for r in rows if r["temp_c"] == "all" and r["vdd_v"] == "all"]:
        co[(int(r["stack"]), r["polarity"])] = (float(r["c_h"]), float(r["c_l"]), float(r["c_3"]))
    for r in _read_csv(d / "ieff.csv"):
        if r["process"] == process and match(r["temp_c"], temp_c) and match(r["vdd_v"], vdd):
            ie[r["device"]] = (float(r["i_h_a"]), float(r["i_l_a"]), float(r["i_3_a"]))
    return co, ie


def _devices(flavour: str) -> tuple[str, str]:
    return (f"nmos_{FLAVOUR_VT[flavour]}", f"pmos_{FLAVOUR_VT[flavour]}")


# --- the Liberty comparison ----------------------------------------------------------------------

def predict_liberty(corners: CornerList, jobs: int) -> Path:
    rows = []
    for corner in corners.liberty:
        lib_files = [cell_lib_path(c, corner) for c in combinational_cells(corners.cells)]
        missing = [p for p in lib_files if not p.is_file()]
        if missing:
            raise FileNotFoundError(f"no per-cell Liberty {missing[0]} for {corner.name} (run make lib)")
        tables = [t for f in lib_files for t in liberty_tables(f)]
        items, index = [], []
        pcache = {}
        for tb in tables:
            net = load_cell(tb.cell)
            fl = net.flavour
            if fl not in pcache:
                try:
                    pcache[fl] = stage_params(_devices(fl), corner.temp_c, corner.process)
                except LeftOutError as exc:     # a device the cell uses was left out of what make devices wrote
                    pcache[fl] = exc
            if isinstance(pcache[fl], LeftOutError):
                index.append((tb, None))
                continue
            states = [parse_when(tb.when)] if tb.when else sensitising_states(net, tb.related_pin)
            specs = []
            for st in states:
                side = tuple(sorted((k, v) for k, v in st.items() if k != tb.related_pin))
                spec = model.ArcSpec(tb.cell, tb.related_pin, side,
                                     _input_edge(net, tb.related_pin, dict(side), tb.table == "cell_rise"))
                specs.append(len(items))
                items.append((tb.cell, spec, corner.vdd_v, corner.temp_c, pcache[fl].params))
            index.append((tb, specs))
        built = build_arcs(items, jobs, corner.process)
        for tb, specs in index:
            net = load_cell(tb.cell)
            ps = pcache[net.flavour]
            co, ie = ieff_inputs(corner.process, corner.temp_c, corner.vdd_v)
            if specs is None:
                arcs, why, ps = [], left_out_reason(ps), ParamSet({}, {}, "")
            else:
                arcs = [built[k][0] for k in specs]
                why = "; ".join(built[k][1] for k in specs if built[k][0] is None)
            for i, s in enumerate(tb.slews):
                for j, c in enumerate(tb.loads):
                    if why:
                        tp = tb_ = float("nan")
                    else:
                        tp = max(a.delay(s, c) for a in arcs)
                        tb_ = max(a.delay_ieff(s, c, co, ie, net.flavour) for a in arcs)
                    tl = float(tb.values[i, j])
                    rows.append(dict(cell=tb.cell, flavour=net.flavour, corner=corner.name, pin=tb.pin,
                                     related_pin=tb.related_pin, table=tb.table, slew_ps=round(s * 1e12, 4),
                                     load_ff=round(c * 1e15, 4), t_pred_ps=tp * 1e12, t_lib_ps=tl * 1e12,
                                     rel_err=tp / tl - 1, when=tb.when, t_pred_ieff_ps=tb_ * 1e12,
                                     rel_err_ieff=tb_ / tl - 1, extrapolated=corner.extrapolated,
                                     failed_reason=why,
                                     cache_keys=" ".join(k for a in arcs if a for k in a.keys()),
                                     param_keys=" ".join(ps.keys.values())))
    p = reports_dir() / "predict_vs_liberty.csv"
    _write(p, rows)
    return p


def _write(path: Path, rows: list[dict]) -> None:
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0].keys()))
        w.writeheader()
        w.writerows(rows)


# --- the VDD sweep against direct transients ------------------------------------------------------

def sweep_arcs(flavour: str, bases: tuple[str, ...]) -> list[tuple[str, str, tuple, bool]]:
    """(cell, pin, side, input_rising) of the sweep: both edges of pin A of each cell kind in `bases`."""
    out = []
    for base in bases:
        cell = f"{base}_ASAP7_75t_{flavour}"
        net = load_cell(cell)
        side = tuple(sorted(sensitising_states(net, "A")[0].items()))
        for rising in (True, False):
            out.append((cell, "A", side, rising))
    return out


def sweep(corners: CornerList, jobs: int, temps: tuple[float, ...] | None = None,
          vdds: tuple[float, ...] | None = None, flavours: tuple[str, ...] | None = None,
          params_fn=None) -> list[dict]:
    """Prediction and direct transient for the sweep arcs at every VDD and temperature."""
    temps = temps or corners.temps_c
    vdds = vdds or corners.vdd_v
    flavours = flavours or corners.flavours
    params_fn = params_fn or (lambda fl, t: stage_params(_devices(fl), t, corners.process))
    items = []
    pk = {}
    gone: dict[tuple[str, float], str] = {}
    for fl in flavours:
        for t in temps:
            try:
                ps = params_fn(fl, t)
            except LeftOutError as exc:     # no prediction without the device: the rows say which and why
                gone[(fl, t)] = left_out_reason(exc)
                continue
            pk[(fl, t)] = ps
            for vdd in vdds:
                for cell, pin, side, rising in sweep_arcs(fl, corners.sweep_cells):
                    items.append((cell, model.ArcSpec(cell, pin, side, rising), vdd, t, ps.params))
    built = build_arcs(items, jobs, corners.process)
    tjobs, tidx = [], []
    for k, ((cell, spec, vdd, t, _), (am, why)) in enumerate(zip(items, built)):
        if am is None:
            continue
        tp = am.delay(SWEEP_SLEW, SWEEP_LOAD)
        est = tp if np.isfinite(tp) else 1e-9
        tjobs.append(direct.tran_job(cell, spec.pin, dict(spec.side), spec.input_rising, am.out_rising, vdd, t,
                                     SWEEP_SLEW, SWEEP_LOAD, est, corners.process))
        tidx.append(k)
    tres = dict(zip(tidx, run_jobs(tjobs, jobs, strict=False)))
    # A direct run that fails (seen: "timestep too small" within the first 0.1 ps, i.e. at the
    # operating point) is retried once without the operating point (decks/tran_arc_uic.sp); the
    # first failure stays in out/failed/ and the row says so (`direct_note`). If the retry fails
    # too, the row stays failed.
    retry = [k for k in tidx if isinstance(tres[k], SimulationError)]
    notes = {}
    if retry:
        rj = []
        for k in retry:
            cell, spec, vdd, t, _ = items[k]
            am = built[k][0]
            tp = am.delay(SWEEP_SLEW, SWEEP_LOAD)
            est = tp if np.isfinite(tp) else 1e-9
            rj.append(direct.tran_job(cell, spec.pin, dict(spec.side), spec.input_rising, am.out_rising, vdd, t,
                                      SWEEP_SLEW, SWEEP_LOAD, est, corners.process, uic=True))
        for k, r in zip(retry, run_jobs(rj, jobs, strict=False)):
            notes[k] = f"first direct run failed ({tres[k].reason}); retried without operating point (uic)"
            tres[k] = r
    rows = []
    for k, ((cell, spec, vdd, t, _), (am, why)) in enumerate(zip(items, built)):
        fl = cell.rsplit("_", 1)[1]
        r = tres.get(k)
        ok = r is not None and not isinstance(r, SimulationError)
        td = r.measures["delay1"] if ok else float("nan")
        tp = am.delay(SWEEP_SLEW, SWEEP_LOAD) if am else float("nan")
        co, ie = ieff_inputs(corners.process, t, vdd)
        tb = am.delay_ieff(SWEEP_SLEW, SWEEP_LOAD, co, ie, fl) if am else float("nan")
        reason = why or ("" if ok else (r.reason if isinstance(r, SimulationError) else "no run"))
        rows.append(dict(cell=cell, flavour=fl, pin=spec.pin, edge="rise" if am and am.out_rising else
                         ("fall" if am else ("fall" if spec.input_rising else "rise")),
                         vdd_v=vdd, temp_c=t, extrapolated=is_extrapolated(t), slew_ps=SWEEP_SLEW * 1e12,
                         load_ff=SWEEP_LOAD * 1e15, t_direct_ps=td * 1e12, t_pred_ps=tp * 1e12,
                         t_pred_ieff_ps=tb * 1e12, rel_err=tp / td - 1, rel_err_ieff=tb / td - 1,
                         direct_key=r.key if ok else "", cv_keys=" ".join(am.keys()) if am else "",
                         param_keys=" ".join(pk[(fl, t)].keys.values()), failed_reason=reason,
                         direct_note=notes.get(k, "")))
    nan = float("nan")
    for (fl, t), why in gone.items():
        for vdd in vdds:
            for cell, pin, side, rising in sweep_arcs(fl, corners.sweep_cells):
                rows.append(dict(cell=cell, flavour=fl, pin=pin, edge="fall" if rising else "rise", vdd_v=vdd, temp_c=t,
                                 extrapolated=is_extrapolated(t), slew_ps=SWEEP_SLEW * 1e12,
                                 load_ff=SWEEP_LOAD * 1e15, t_direct_ps=nan, t_pred_ps=nan, t_pred_ieff_ps=nan,
                                 rel_err=nan, rel_err_ieff=nan, direct_key="", cv_keys="", param_keys="",
                                 failed_reason=why, direct_note=""))
    return rows


def left_out_reason(exc: LeftOutError) -> str:
    """'needs pmos_slvt at ss -55 C (ACMX held-out, worst 5.22 % (<= 5.00 %), ...)': the row's failed reason."""
    return NEEDS + "; ".join(f"{d} at {exc.process} {exc.temp_c:g} C ({why})" for d, why in exc.reasons.items())


def left_out_items(rows: list[dict], process_of) -> list:
    """One left-out item per (flavour, process and temperature) of the sweep, and per (cell, corner) of the Liberty
    comparison, whose prediction needs a device left out (zapex.gates.judge)."""
    seen: dict[tuple[str, str, str], str] = {}
    for r in rows:
        if str(r.get("failed_reason", "")).startswith(NEEDS):
            if "corner" in r:
                key = (r["cell"], r["corner"], "predicted delay (Liberty arcs)")
            else:
                key = (f"prediction sweep {r['flavour']}", f"{process_of(r)} {float(r['temp_c']):g} C",
                       "predicted delay (predictable window)")
            seen.setdefault(key, r["failed_reason"][len(NEEDS):])
    return [needs(i, s, w, [m], "make predict") for (i, s, w), m in sorted(seen.items())]


def _passes(rows: list[dict], flavour: str, temp_c: float, v: float, bound: float) -> bool:
    errs = [r["rel_err"] for r in rows if r["flavour"] == flavour and r["temp_c"] == temp_c and r["vdd_v"] == v]
    return bool(errs) and all(np.isfinite(e) and abs(e) <= bound for e in errs)


@dataclass(frozen=True)
class Window:
    """The predictable window of one flavour and temperature, read from the top VDD down."""

    lo: float            # lowest VDD reached from the top with prediction and playback within the bound (nan: none)
    hi: float            # the top VDD of the list
    fail_vdd: float      # the first VDD below the window (nan: the window reaches the bottom of the list)
    what: str            # 'prediction', 'playback', 'prediction and playback', or '' (no failure)
    pred_row: dict | None     # worst prediction row at fail_vdd
    play_row: dict | None     # worst playback row at fail_vdd


def window_from_top(rows: list[dict], flavour: str, temp_c: float, playback: list[dict] | None = None,
                    bound: float = PRED_BOUND) -> Window:
    """From the top VDD of the list down to the VDD where the prediction or the playback first leaves the bound.

    Prediction: every sweep arc (both cells, both edges) within `bound` of the direct transient. Playback (when
    given, out/reports/playback.csv): the same cells' delays on the ACMX card within `bound` of BSIM-CMG at the
    same slew and load (`playback.window_row`). A failed run fails the VDD.
    """
    from ..cells.playback import window_row
    vdds = sorted({r["vdd_v"] for r in rows if r["flavour"] == flavour and r["temp_c"] == temp_c}, reverse=True)
    lo = float("nan")
    for v in vdds:
        p_ok = _passes(rows, flavour, temp_c, v, bound)
        pw = window_row(playback, flavour, temp_c, v) if playback else None
        b_ok = pw is None or (np.isfinite(pw["rel_err"]) and abs(pw["rel_err"]) <= bound)
        if p_ok and b_ok:
            lo = v
            continue
        what = " and ".join(w for w, ok in (("prediction", p_ok), ("playback", b_ok)) if not ok)
        sel = [r for r in rows if r["flavour"] == flavour and r["temp_c"] == temp_c and r["vdd_v"] == v]
        pr = max(sel, key=lambda r: abs(r["rel_err"]) if np.isfinite(r["rel_err"]) else np.inf)
        return Window(lo, vdds[0], v, what, pr, pw)
    return Window(lo, vdds[0] if vdds else float("nan"), float("nan"), "", None, None)


def predictable_window(rows: list[dict], flavour: str, temp_c: float, bound: float = PRED_BOUND,
                       playback: list[dict] | None = None) -> tuple[float, float]:
    """(lowest, highest) VDD of the window read from the top (see `window_from_top`); (nan, top) if the top fails."""
    w = window_from_top(rows, flavour, temp_c, playback, bound)
    return (w.lo, w.hi) if np.isfinite(w.lo) else (float("nan"), float("nan"))


def predictable_limit(rows: list[dict], flavour: str, temp_c: float, bound: float = PRED_BOUND) -> float:
    """Lowest VDD of the predictable window (see `window_from_top`)."""
    return predictable_window(rows, flavour, temp_c, bound)[0]


def plot_sweep(rows: list[dict], flavour: str, path: Path, cmd: str, bases: tuple[str, ...],
               card: str = "7nm_TT.pm") -> Path:
    """Delay vs VDD: a curve per temperature, direct (solid) and predicted (dashed), limit marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    temps = sorted({r["temp_c"] for r in rows if r["flavour"] == flavour})
    fig, axs = plt.subplots(1, len(bases), figsize=(4.5 * len(bases), 3.8), sharey=True, squeeze=False)
    axs = axs[0]
    cmap = plt.get_cmap("coolwarm")
    for ax, base in zip(axs, bases):
        for k, t in enumerate(temps):
            col = cmap(k / max(1, len(temps) - 1))
            sel = [r for r in rows if r["flavour"] == flavour and r["temp_c"] == t and r["cell"].startswith(base + "_")
                   and r["edge"] == "fall"]
            sel.sort(key=lambda r: r["vdd_v"])
            v = [r["vdd_v"] for r in sel]
            lab = f"{t:g} C" + (" (extrapolated)" if is_extrapolated(t) else "")
            ax.semilogy(v, [r["t_direct_ps"] for r in sel], "-o", color=col, ms=3, label=lab + " direct")
            ax.semilogy(v, [r["t_pred_ps"] for r in sel], "--x", color=col, ms=3, label=lab + " predicted")
            lo, hi = predictable_window(rows, flavour, t)
            if np.isfinite(lo):
                ax.axvline(lo, color=col, lw=0.8, ls=":")
                ax.axvline(hi, color=col, lw=0.8, ls=":")
        ax.set_title(f"{base}_{flavour}, fall, {SWEEP_SLEW * 1e12:g} ps / {SWEEP_LOAD * 1e15:g} fF")
        ax.set_xlabel("VDD (V)")
        ax.grid(alpha=0.3)
    axs[0].set_ylabel("delay (ps)")
    axs[1].legend(fontsize=5, ncol=2)
    fig.text(0.01, 0.005, f"{cmd}; direct: {card} (BSIM-CMG OSDI), prediction: ACMX devices, {ngspice_version()};"
             f" dotted: ends of the predictable window from 0.70 V down (all arcs |err| <= 10 %)", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=70)
    plt.close(fig)
    return path


def plot_hist(rows: list[dict], path: Path, clip: float = 50.0) -> Path:
    """Histogram of rel_err per flavour (R, L, SL) of the Liberty comparison, per corner, on +-clip % (points
    outside are counted in the title, not dropped silently)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fls = sorted({r["flavour"] for r in rows}, key=lambda f: ("R", "L", "SL").index(f) if f in ("R", "L", "SL") else 9)
    fig, axs = plt.subplots(1, len(fls), figsize=(3.2 * len(fls), 2.8), squeeze=False)
    bins = np.linspace(-clip, clip, 41)
    for ax, fl in zip(axs[0], fls):
        outside = 0
        for cn in sorted({r["corner"] for r in rows}):
            e = np.array([100 * r["rel_err"] for r in rows if r["flavour"] == fl and r["corner"] == cn], float)
            e = e[np.isfinite(e)]
            outside += int(np.sum(np.abs(e) > clip))
            ax.hist(np.clip(e, -clip, clip), bins=bins, alpha=0.6, label=cn)
        ax.axvspan(-10, 10, color="g", alpha=0.08)
        ax.set_title(f"flavour {fl} ({outside} beyond +-{clip:g} %, at the edges)", fontsize=7)
        ax.set_xlabel("t_pred / t_lib - 1 (%)")
        ax.legend(fontsize=6)
    fig.text(0.01, 0.005, f"make predict; model 7nm_TT.pm, {ngspice_version()}", fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=70)
    plt.close(fig)
    return path


def spread(errs) -> dict[str, float]:
    e = np.asarray([x for x in errs if np.isfinite(x)], float) * 100
    if e.size == 0:
        return dict(n=0, median=np.nan, p5=np.nan, p95=np.nan, worst=np.nan)
    return dict(n=int(e.size), median=float(np.median(e)), p5=float(np.percentile(e, 5)),
                p95=float(np.percentile(e, 95)), worst=float(e[np.argmax(np.abs(e))]))


def of_process(rows: list[dict] | None, process: str, default: str = "tt") -> list[dict] | None:
    """The rows of one process: sweep rows by their `process` (rows without one are `default`'s), playback
    rows by their corner name."""
    if rows is None:
        return None
    return [r for r in rows if (r["process"] if "process" in r else
                                str(r["corner"]).split("_")[0] if "corner" in r else default) == process]


def run(corners: CornerList, jobs: int) -> None:
    from .report import write_predict_md
    lib_csv = predict_liberty(corners, jobs)
    rows = [dict(r, process=p) for p in corners.processes for r in sweep(corners.for_process(p), jobs)]
    sp = reports_dir() / "predict_sweep.csv"
    _write(sp, rows)
    write_predict_md(corners, lib_csv, sp)
    record_left_out("predict", corners, left_out_items(rows, lambda r: r["process"])
                    + left_out_items(_read_csv(lib_csv), lambda r: r["corner"].split("_")[0]))
    record("predict", corners, predict_figures(_read_csv(lib_csv), [c.name for c in corners.liberty]))
    print(f"predict: wrote {lib_csv}, {sp}")
