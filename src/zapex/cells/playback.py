"""Playback: the cells' Liberty arcs run on the ACMX drop-in card in place of BSIM-CMG, against BSIM-CMG.

Two parts, both through `characterise_cell` with a substituted model set (nothing of the characterisation
is copied):
  - every Liberty arc of the corner list's cells on its full table grid at every Liberty corner;
  - the corner list's `sweep_cells` of every flavour at every VDD and temperature, on a 3 x 3 grid: the first and
    last slew and load of the shipped index grid and, between them, the prediction sweep's own point (20 ps,
    1 fF; `zapex.predict.stage.SWEEP_SLEW/LOAD`), so the predictable window compares like with like.
No table point is a point the model was fitted on: ACMX is fitted on DC sweeps and AC capacitances of
single devices, never on a transient.

The card's stated reach: each (cell, Liberty corner) is judged by the gate `playback.arcs` on the worst
|t_ACMX/t_BSIM - 1| over that cell's Liberty-arc points (a failed point leaves it out). The pairs within the
bound are written to out/devices/models/reach.csv beside the cards (`REACH_COLS`); the others are left out of
the reach by name (zapex.gates.judge), with their measured worst error and its cause. The figure
`playback.arcs <corner>` is then measured by `check_reach`, which reads the written reach file and playback.csv:
the worst over the cells the reach states (a corner with no cell in reach records no figure).

Writes out/reports/playback.csv (cell, flavour, corner, pin, related_pin, table, slew_ps, load_ff,
t_model_ps, t_bsim_ps, rel_err, plus part, vdd_v, temp_c, extrapolated, failed_reason), the reach file and
reports/playback.md.
"""
from __future__ import annotations

import csv
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import REPORTS_DIR
from ..corners import Corner, CornerList, is_extrapolated
from ..kit import FLAVOUR_VT
from ..sim.cache import out_dir
from ..sim.runner import SimulationError, ngspice_version
from .kind import combinational_cells
from .characterise import TABLES, CellResult, ModelSet, characterise_cell
from ..gates.catalogue import GATES
from ..gates.core import Figure, record
from ..gates.figures import playback_reach_figures, worst_abs
from ..gates.judge import NEEDS, LeftOut, judge, needs, record_left_out
from .function import liberty_arcs
from .netlist import load_cell

BOUND = GATES["playback.arcs"].limit
COLS = ("cell", "flavour", "corner", "pin", "related_pin", "table", "slew_ps", "load_ff", "t_model_ps", "t_bsim_ps",
        "rel_err", "part", "vdd_v", "temp_c", "extrapolated", "failed_reason")
CMD = "make playback"
REACH_COLS = ("process", "temp_c", "corner", "vdd_v", "cell", "flavour", "worst_err", "points")
REACH_WHAT = "ACMX card's reach"


class CardLeftOut(RuntimeError):
    """The ACMX card of a process and temperature does not carry a device the cell uses (its row was left
    out by `make devices`: zapex.devices.params.LeftOutError)."""

    def __init__(self, missing: list[str]):
        super().__init__(", ".join(missing))
        self.missing = missing


def _models(corner: Corner, flavour: str | None = None) -> ModelSet:
    """The ACMX card of the corner's process and temperature; CardLeftOut when it lacks the nmos or pmos device
    of `flavour` (each named with the measured error that left it out)."""
    from ..devices.card import model_set
    from ..devices.params import LeftOutError
    devs = [f"{pol}_{FLAVOUR_VT[flavour]}" for pol in ("nmos", "pmos")] if flavour else None
    try:
        return model_set(corner.process, corner.temp_c, devs)
    except LeftOutError as exc:
        raise CardLeftOut([f"{d} at {exc.process} {exc.temp_c:g} C ({why})" for d, why in exc.reasons.items()]) \
            from exc


def _why(exc: SimulationError) -> str:
    if ".measure failed" in exc.reason and "probe" in exc.label:
        op = ("; the deck's operating point at t = 0 was not found (gmin and source stepping failed), so the"
              " output started from an unsettled state" if "source stepping failed" in exc.log_tail else "")
        return (f"{exc.reason}: no output edge within the probe window even at 1000x its first guess{op} "
                f"({exc.deck_path})")
    return f"{exc.reason} ({exc.deck_path})"


def _run(item: tuple) -> tuple[CellResult | None, CellResult | None, str]:
    cell, corner, grid, jobs = item
    try:
        ms = _models(corner, load_cell(cell).flavour)
    except CardLeftOut as exc:   # nothing to play back on: no run, the item needs the device row
        return None, None, f"{NEEDS}{', '.join(exc.missing)}, left out of the card"
    try:
        bs = characterise_cell(cell, corner, jobs, grid=grid)
    except SimulationError as exc:
        return None, None, f"BSIM-CMG run failed: {_why(exc)}"
    try:
        ac = characterise_cell(cell, corner, jobs, grid=grid, models=ms)
    except SimulationError as exc:
        return bs, None, f"ACMX run failed: {_why(exc)}"
    return bs, ac, ""


def sweep_grid(cell: str):
    """First and last index slew and load of the cell's shipped grid, with the prediction sweep's point between."""
    from ..liberty.shipped import CellGrid, cell_grid
    from ..predict.stage import SWEEP_LOAD, SWEEP_SLEW
    g = cell_grid(cell)
    return CellGrid((g.slews_s[0], SWEEP_SLEW, g.slews_s[-1]), (g.loads_f[0], SWEEP_LOAD, g.loads_f[-1]))


def compare(cell: str, corner: Corner, part: str, bs: CellResult | None, ac: CellResult | None, why: str) -> list[dict]:
    """One row per Liberty arc, table and index point (failed runs: one row per arc and table, no numbers)."""
    net = load_cell(cell)
    base = dict(cell=cell, flavour=net.flavour, corner=corner.name, part=part, vdd_v=corner.vdd_v,
                temp_c=corner.temp_c, extrapolated=corner.extrapolated)
    rows = []
    if bs is None or ac is None:
        for arc, _ in liberty_arcs(net):
            rp = arc.related_pin + (f" when {arc.when}" if arc.when else "")
            for k in TABLES:
                rows.append(dict(base, pin=arc.pin, related_pin=rp, table=k, slew_ps="", load_ff="", t_model_ps="",
                                 t_bsim_ps="", rel_err="", failed_reason=why))
        return rows
    for (arc, tb), (_, ta) in zip(bs.liberty_arcs(net), ac.liberty_arcs(net)):
        rp = arc.related_pin + (f" when {arc.when}" if arc.when else "")
        for k in TABLES:
            for i, s in enumerate(bs.slews_s):
                for j, c in enumerate(bs.loads_f):
                    b, m = tb[k][i, j], ta[k][i, j]
                    rows.append(dict(base, pin=arc.pin, related_pin=rp, table=k, slew_ps=f"{s * 1e12:g}",
                                     load_ff=f"{c * 1e15:g}", t_model_ps=f"{m * 1e12:.5g}", t_bsim_ps=f"{b * 1e12:.5g}",
                                     rel_err=f"{m / b - 1:.5f}", failed_reason=""))
    return rows


def items(corners: CornerList, jobs: int, liberty: bool = True, sweep: bool = True,
          sweep_temps: tuple[float, ...] | None = None, sweep_vdds: tuple[float, ...] | None = None,
          flavours: tuple[str, ...] | None = None) -> list[tuple[str, str, Corner, object]]:
    """(part, cell, corner, grid) of every playback characterisation."""
    out = []
    if liberty:
        out += [("liberty", cell, c, None) for c in corners.liberty
                for cell in combinational_cells(corners.cells)]
    if sweep:
        for proc in corners.processes:
            for fl in flavours or corners.flavours:
                for t in sweep_temps or corners.temps_c:
                    for v in sweep_vdds or corners.vdd_v:
                        for base in corners.sweep_cells:
                            cell = f"{base}_ASAP7_75t_{fl}"
                            out.append(("sweep", cell, Corner(proc, v, t), sweep_grid(cell)))
    return out


def playback(its: list[tuple[str, str, Corner, object]], jobs: int) -> list[dict]:
    """Run BSIM-CMG and ACMX for every item (one cell and corner per worker, one ngspice each)."""
    rows = []
    done = 0
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for (part, cell, corner, grid), (bs, ac, why) in zip(its, ex.map(_run, [(c, k, g, 1) for _, c, k, g in its])):
            rows += compare(cell, corner, part, bs, ac, why)
            done += 1
            if done % 20 == 0 or done == len(its):
                print(f"playback: {done}/{len(its)} cell-corners", flush=True)
    return rows


def write_csv(rows: list[dict], path: Path | None = None) -> Path:
    from ..gates.core import write_rows
    return write_rows(path or out_dir() / "reports" / "playback.csv", COLS, rows)


def read_csv(path: Path | None = None) -> list[dict]:
    p = path or out_dir() / "reports" / "playback.csv"
    with open(p) as fh:
        rows = list(csv.DictReader(fh))
    for r in rows:
        for k in ("slew_ps", "load_ff", "t_model_ps", "t_bsim_ps", "rel_err", "vdd_v", "temp_c"):
            r[k] = float(r[k]) if r[k] not in ("", None) else float("nan")
        r["extrapolated"] = r["extrapolated"] == "True"
    return rows


def corner_worst(rows: list[dict], flavour: str, temp_c: float, vdd: float, part: str = "sweep") -> dict | None:
    """The sweep row with the largest |rel_err| at one flavour, temperature and VDD (a failed run counts as worst)."""
    sel = [r for r in rows if r["part"] == part and r["flavour"] == flavour and r["temp_c"] == temp_c
           and abs(r["vdd_v"] - vdd) < 1e-9]
    if not sel:
        return None
    return max(sel, key=lambda r: abs(r["rel_err"]) if np.isfinite(r["rel_err"]) else np.inf)


def window_row(rows: list[dict], flavour: str, temp_c: float, vdd: float) -> dict | None:
    """The worst sweep delay row (cell_rise/cell_fall) at the prediction sweep's slew and load: what the
    predictable window compares (a failed run counts as worst)."""
    from ..predict.stage import SWEEP_LOAD, SWEEP_SLEW
    sel = [r for r in rows if r["part"] == "sweep" and r["flavour"] == flavour and r["temp_c"] == temp_c
           and abs(r["vdd_v"] - vdd) < 1e-9 and (r["failed_reason"] or (
               r["table"] in ("cell_rise", "cell_fall") and abs(r["slew_ps"] - SWEEP_SLEW * 1e12) < 1e-6
               and abs(r["load_ff"] - SWEEP_LOAD * 1e15) < 1e-6))]
    if not sel:
        return None
    return max(sel, key=lambda r: abs(r["rel_err"]) if np.isfinite(r["rel_err"]) else np.inf)


def device_error(flavour: str, process: str, temp_c: float, vdd: float) -> dict[str, float]:
    """ACMX on-current error against the LUT at its grid point nearest |VGS| = VDD, |VDS| = VDD/2 (both evaluated there),
    nmos and pmos (%), the LUT current and the point used."""
    import pandas as pd
    from ..devices import acmx
    from ..devices.lut import load_lut
    df = pd.read_csv(out_dir() / "devices" / "params_acmx.csv")
    out = {}
    for pol in ("nmos", "pmos"):
        dev = f"{pol}_{FLAVOUR_VT[flavour]}"
        r = df[(df.device == dev) & (df.process == process) & np.isclose(df.temp_c, temp_c)].iloc[0]
        lut = load_lut(dev, process, temp_c)
        i = int(np.argmin(abs(lut["vgs"] - vdd)))
        j = int(np.argmin(abs(lut["vds"] - vdd / 2)))
        i_sim = float(lut["id"][i, j])
        i_mod = float(acmx.id_acmx(lut["vgs"][i], lut["vds"][j], {k: float(r[k]) for k in acmx.ALL_PARAMS}, temp_c))
        out[f"{pol}_err_pct"] = (i_mod / i_sim - 1) * 100
        out[f"{pol}_id_a"] = i_sim
        out["vgs_v"], out["vds_v"] = float(lut["vgs"][i]), float(lut["vds"][j])
        out[f"{pol}_cgg_med_pct"] = float(r["cgg_median_err_pct"])
    return out


def device_cause(w: dict, process: str) -> str:
    """The card's device-level errors at a playback point's corner: on-current of the polarity that draws its
    table and of the other one, and the median Cgg fit error."""
    d = device_error(w["flavour"], process, w["temp_c"], w["vdd_v"])
    pol = "pmos" if w["table"] in ("cell_rise", "rise_transition") else "nmos"
    floor = " (below the 1 nA fit floor: not fitted)" if d[f"{pol}_id_a"] < 1e-9 else ""
    return (f"{w['table']} drawn by {pol}: ACMX on-current error at VGS = {d['vgs_v']:.2f} V, VDS = {d['vds_v']:.2f} V "
            "(magnitudes; the device table's point nearest VDD, VDD/2) "
            f"{d[f'{pol}_err_pct']:+.1f} % (ID {d[f'{pol}_id_a']:.3g} A/fin{floor}); other polarity "
            f"{d[('nmos' if pol == 'pmos' else 'pmos') + '_err_pct']:+.1f} %; median Cgg fit error "
            f"{d[f'{pol}_cgg_med_pct']:.1f} %")


def cause(w: dict, process: str) -> str:
    """Measured cause of a playback miss: the failed run, or the device-level errors at that corner."""
    if w["failed_reason"]:
        return w["failed_reason"]
    ramp = w["slew_ps"] / 0.8
    dt = w["t_model_ps"] - w["t_bsim_ps"]
    near0 = ""
    if near_zero(w):
        near0 = (f"near-zero delay: t_BSIM = {w['t_bsim_ps']:.3g} ps, t_ACMX = {w['t_model_ps']:.3g} ps, |dt| = "
                 f"{abs(dt):.3g} ps = {100 * abs(dt) / ramp:.2g} % of the {ramp:g} ps input ramp (the output crosses"
                 " 50 % while the slow input is itself near 50 %, so a small shift of the switching point is a large"
                 " fraction of the delay); ")
    return near0 + device_cause(w, process)


# ------------------------------------------------------------------ the card's stated reach
def _failed(r: dict) -> str:
    """How a report names a point with no number: a device left out of the card, or a failed run."""
    return "left out (device)" if r["failed_reason"].startswith(NEEDS) else "failed"


def near_zero(r: dict) -> bool:
    """A delay point whose BSIM-CMG delay is below 5 % of the input ramp (slew/0.8): the output crosses 50 %
    while the slow input is itself near 50 %, so a sub-ps shift of the switching point is a large fraction."""
    return str(r["table"]).startswith("cell_") and abs(r["t_bsim_ps"]) < 0.05 * r["slew_ps"] / 0.8


def _pt(r: dict) -> str:
    return (f"{r['related_pin']}->{r['pin']} {r['table']} slew {r['slew_ps']:g} ps load {r['load_ff']:g} fF: "
            f"t_ACMX {r['t_model_ps']:.4g} ps vs t_BSIM {r['t_bsim_ps']:.4g} ps")


def reach_cause(rs: list[dict], process: str, device: bool = True) -> str:
    """Measured cause of a (cell, corner) outside the reach: its failed runs, or how many points miss, how many
    of those are near-zero delays (with their largest shift in ps), the worst other point, and the worst point
    with the card's device errors there (`cause`; `device=False` leaves those out, e.g. without out/devices)."""
    if not rs:
        return "no playback rows: the cell was not played back at this corner"
    failed = [r for r in rs if r["failed_reason"]]
    if failed:
        arcs = {(r["pin"], r["related_pin"]) for r in failed}
        return f"{len(arcs)} arc(s) without numbers: {failed[0]['failed_reason']}"
    over = [r for r in rs if abs(r["rel_err"]) > BOUND]
    nz = [r for r in over if near_zero(r)]
    other = [r for r in over if not near_zero(r)]
    s = f"{len(over)} of {len(rs)} points beyond {100 * BOUND:g} %"
    if nz:
        dt = max(abs(r["t_model_ps"] - r["t_bsim_ps"]) for r in nz)
        s += (f"; {len(nz)} of them near-zero delays (t_BSIM below 5 % of the input ramp; there t_ACMX and t_BSIM "
              f"differ by at most {dt:.3g} ps)")
    if other:
        wo = max(other, key=lambda r: abs(r["rel_err"]))
        s += (f"; {'the other ' if nz else ''}{len(other)} {('is' if len(other) == 1 else 'are') if nz else 'of them'}"
              f" not near zero, worst "
              f"{100 * wo['rel_err']:+.2f} % at {_pt(wo)}")
    w = max(rs, key=lambda r: abs(r["rel_err"]))
    s += f"; worst point {100 * w['rel_err']:+.1f} % at {_pt(w)}"
    if device:
        try:
            s += f" ({device_cause(w, process)})"
        except (OSError, LookupError, ValueError) as exc:   # no device tables to measure it on: said, not hidden
            s += f" (device error not measured: {type(exc).__name__})"
    return s


def judge_reach(rows: list[dict], corners, cells: list[str], device: bool = True
                ) -> tuple[list[dict], list[LeftOut]]:
    """Each (cell, Liberty corner) judged by `playback.arcs` on the worst |error| over its Liberty-arc points
    (`read_csv` rows; a failed point is NaN and leaves it out). Returns (reach rows, items left out)."""
    g = GATES["playback.arcs"]
    by: dict[tuple[str, str], list[dict]] = {}
    for r in rows:
        if r["part"] == "liberty":
            by.setdefault((r["cell"], r["corner"]), []).append(r)
    reach, left = [], []
    for c in corners:
        for cell in cells:
            rs = by.get((cell, c.name), [])
            nd = sorted({r["failed_reason"][len(NEEDS):].removesuffix(", left out of the card")
                         for r in rs if r["failed_reason"].startswith(NEEDS)})
            if nd:
                left.append(needs(cell, c.name, REACH_WHAT, nd, CMD))
                continue
            worst = worst_abs([r["rel_err"] for r in rs])
            if g.passes(worst):
                reach.append(dict(process=c.process, temp_c=f"{c.temp_c:g}", corner=c.name, vdd_v=f"{c.vdd_v:g}",
                                  cell=cell, flavour=rs[0]["flavour"], worst_err=f"{worst:.6f}", points=len(rs)))
            else:
                left.append(judge(g, cell, c.name, REACH_WHAT, worst, reach_cause(rs, c.process, device)))
    return reach, left


def sweep_needs(rows: list[dict]) -> list[LeftOut]:
    """Sweep cells whose card at a process and temperature lacks their device rows: one item per cell and card."""
    out: dict[tuple[str, str], set[str]] = {}
    for r in rows:
        if r["part"] == "sweep" and r["failed_reason"].startswith(NEEDS):
            scope = f"{_proc(r)} {r['temp_c']:g} C"
            out.setdefault((r["cell"], scope), set()).add(
                r["failed_reason"][len(NEEDS):].removesuffix(", left out of the card"))
    return [needs(c, s, "playback sweep (predictable window)", m, CMD) for (c, s), m in sorted(out.items())]


def reach_path() -> Path:
    """out/devices/models/reach.csv: beside the cards whose reach it states."""
    from ..devices.card import models_dir
    return models_dir() / "reach.csv"


def write_reach(reach: list[dict], path: Path | None = None) -> Path:
    p = path or reach_path()
    p.parent.mkdir(parents=True, exist_ok=True)
    with p.open("w", newline="") as fh:
        fh.write(f"# The ACMX cards' stated reach: (cell, Liberty corner) pairs whose worst |t_ACMX/t_BSIM - 1| over "
                 f"every Liberty-arc point is within {100 * BOUND:g} % (gate playback.arcs; `{CMD}`, "
                 "reports/playback.md). A pair not listed is outside the reach.\n")
        w = csv.DictWriter(fh, REACH_COLS)
        w.writeheader()
        w.writerows(reach)
    return p


def read_reach(path: Path | None = None) -> list[dict]:
    p = path or reach_path()
    with open(p) as fh:
        return list(csv.DictReader(ln for ln in fh if not ln.startswith("#")))


def check_reach(corners: list[str], reach: Path | None = None, playback_csv: Path | None = None) -> list[Figure]:
    """The figure `playback.arcs <corner>` measured on what is written: the reach file and playback.csv (worst
    over the cells the reach states; a corner with no cell in reach has no figure)."""
    return playback_reach_figures(read_reach(reach), read_csv(playback_csv), corners)

def _hist_png(rows: list[dict], path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fls = sorted({r["flavour"] for r in rows}, key=lambda f: ("R", "L", "SL").index(f))
    vdds = sorted({r["vdd_v"] for r in rows}, reverse=True)
    fig, axs = plt.subplots(len(fls), len(vdds), figsize=(1.6 * len(vdds), 1.5 * len(fls)), squeeze=False,
                            sharex=True)
    bins = np.linspace(-20, 20, 41)
    for i, fl in enumerate(fls):
        for j, v in enumerate(vdds):
            e = np.array([100 * r["rel_err"] for r in rows if r["flavour"] == fl and r["vdd_v"] == v], float)
            e = e[np.isfinite(e)]
            ax = axs[i][j]
            ax.hist(np.clip(e, -20, 20), bins=bins, color="C0")
            ax.axvspan(-100 * BOUND, 100 * BOUND, color="g", alpha=0.1)
            ax.set_title(f"{fl} {v:.2f} V (n={e.size})", fontsize=6)
            ax.tick_params(labelsize=5)
    fig.text(0.01, 0.005, f"{CMD}; t_ACMX / t_BSIM - 1 (%), clipped to +-20; green: +-5 %; {ngspice_version()}",
             fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=70)
    plt.close(fig)
    return path


def _stats(vals) -> str:
    a = np.abs(np.asarray([v for v in vals if np.isfinite(v)], float)) * 100
    if a.size == 0:
        return "0 | - | - | -"
    return f"{a.size} | {np.median(a):.2f} | {np.percentile(a, 95):.2f} | {a.max():.2f}"


def _arcs(rows: list[dict]) -> dict[tuple, list[dict]]:
    out: dict[tuple, list[dict]] = {}
    for r in rows:
        out.setdefault((r["part"], r["cell"], r["corner"], r["pin"], r["related_pin"]), []).append(r)
    return out


def _proc(r: dict) -> str:
    """The process of a playback row (from its corner name)."""
    return str(r["corner"]).split("_")[0]


def reach_md(corners: CornerList, reach: list[dict], left: list[LeftOut]) -> list[str]:
    """The report's section stating the card's reach: per Liberty corner, the cells in it and those left out."""
    g = GATES["playback.arcs"]
    cells = combinational_cells(corners.cells)
    n_in = len(reach)
    L = ["## The ACMX card's stated reach", "",
         f"A cell at a Liberty corner is within the reach of its ACMX card (`out/devices/models/acm_<process>_<temp>c.pm`)"
         f" when the worst |t_ACMX / t_BSIM - 1| over every point of its Liberty arcs (all four tables, the full index "
         f"grid) is within {g.show(g.limit)} (gate `playback.arcs`); a failed point leaves it out. Nothing is excluded "
         "from the worst: near-zero delays count, and where they set it the cause says so with numbers. The reach is "
         "written to `out/devices/models/reach.csv` (process, temp_c, corner, vdd_v, cell, flavour, worst_err, points);"
         " the figure `playback.arcs <corner>` is measured on that file and `out/reports/playback.csv` (worst over the "
         "cells in reach), and a corner with no cell in reach has no figure. Cells outside stand on reports/unmet.md "
         "under 'Left out', with their measured worst error and cause.", "",
         f"**Within the reach: {n_in} of {len(cells) * len(corners.liberty)} (cell, corner) pairs.**", "",
         "| corner | in reach (worst %) | outside (worst %) |", "|---|---|---|"]
    for c in corners.liberty:
        ins = ", ".join(f"{r['cell'].replace('_ASAP7_75t', '')} {100 * float(r['worst_err']):.2f}"
                        for r in reach if r["corner"] == c.name) or "none"
        outs = ", ".join(f"{x.item.replace('_ASAP7_75t', '')} {x.shown().replace(' %', '') if x.gate else 'needs'}"
                         for x in left if x.scope == c.name) or "none"
        L.append(f"| {c.name}{' (extrapolated)' if c.extrapolated else ''} | {ins} | {outs} |")
    L += ["", "Outside the reach, with the measured cause:", ""]
    L += [f"- {x.item} at {x.scope}: {x.shown() if x.gate else 'not measured'}; {x.cause}" for x in left] or ["- none"]
    return L + [""]


def write_md(corners: CornerList, rows: list[dict], path: Path = REPORTS_DIR / "playback.md",
             reach: list[dict] | None = None, left: list[LeftOut] | None = None) -> Path:
    """reports/playback.md: the card's stated reach, spreads and histograms per flavour and VDD, per-arc worst,
    misses with causes."""
    fig_dir = path.parent / "playback"
    fig_dir.mkdir(parents=True, exist_ok=True)
    ok = [r for r in rows if not r["failed_reason"]]
    failed = [r for r in rows if r["failed_reason"]]
    png = _hist_png(ok, fig_dir / "hist.png")
    arcs = _arcs(rows)
    worst_arc = {k: max((abs(r["rel_err"]) if np.isfinite(r["rel_err"]) else np.inf) for r in v) for k, v in arcs.items()}
    n_over = sum(1 for w in worst_arc.values() if w > BOUND)
    L = ["# Playback: the cells on the ACMX card against BSIM-CMG", "",
         f"Regenerate: `{CMD}` (after `make devices lib`). Per-point data: `out/reports/playback.csv`. "
         f"{ngspice_version()}; ACMX card `out/devices/models/acm_<process>_<temp>c.pm`, module `models/acmx.va`.", "",
         "Every Liberty arc (all four tables) is characterised twice by the same code (`cells.characterise`), once on the kit's "
         "BSIM-CMG card and once on the ACMX drop-in card (`ModelSet`), and compared point by point. Part `liberty`: the "
         "corner list's cells on their full index grids at the Liberty corners. Part `sweep`: the `sweep_cells` of every "
         "flavour at every VDD and temperature of the list, on a 3x3 grid (first and last index slew and load, and the "
         "prediction sweep's 20 ps / 1 fF between them; the predictable window of reports/space_report.md reads the "
         "delays at that point). ACMX is fitted on single-device DC sweeps and AC capacitances only, so every point here is one "
         f"the fit never saw. Bound: {100 * BOUND:g} % worst per arc. Temperatures below -40 C are extrapolated.", "",
         f"Arcs within {100 * BOUND:g} % (both parts): {len(worst_arc) - n_over} of {len(worst_arc)}. Failed runs: "
         f"{len({(r['part'], r['cell'], r['corner']) for r in failed})} cell-corners.", "",
         *(reach_md(corners, reach, left or []) if reach is not None else []),
         "## Spread per process, flavour and VDD (|t_ACMX / t_BSIM - 1|, %)", "",
         "| process | flavour | VDD (V) | points | median | p95 | worst | arcs over 5 % |", "|---|---|---|---|---|---|---|---|"]
    for proc, fl in ((p, f) for p in corners.processes for f in corners.flavours):
        for v in sorted({r["vdd_v"] for r in rows}, reverse=True):
            sel = [r for r in ok if r["flavour"] == fl and r["vdd_v"] == v and _proc(r) == proc]
            ks = [k for k, rr in arcs.items() if rr[0]["flavour"] == fl and rr[0]["vdd_v"] == v and _proc(rr[0]) == proc]
            if not ks:
                continue
            L.append(f"| {proc} | {fl} | {v:.2f} | {_stats([r['rel_err'] for r in sel])} | "
                     f"{sum(worst_arc[k] > BOUND for k in ks)} / {len(ks)} |")
    L += ["", f"![histograms per flavour and VDD](playback/{png.name})", "",
          "## Per process and temperature (sweep part, worst |error| % over both cells, all tables)", "",
          "| process | flavour | temperature | " + " | ".join(f"{v:.2f} V" for v in corners.vdd_v) + " |",
          "|---|---|---|" + "---|" * len(corners.vdd_v)]
    for proc, fl in ((p, f) for p in corners.processes for f in corners.flavours):
        prow = [r for r in rows if _proc(r) == proc]
        for t in corners.temps_c:
            cells = []
            for v in corners.vdd_v:
                w = corner_worst(prow, fl, t, v)
                cells.append("-" if w is None else (_failed(w) if w["failed_reason"] else f"{100 * abs(w['rel_err']):.1f}"))
            L.append(f"| {proc} | {fl} | {t:g} C{' (extrapolated)' if is_extrapolated(t) else ''} | " + " | ".join(cells) + " |")
    L += ["", "## Liberty arcs at the Liberty corners (worst |error| % per arc, all four tables)", "",
          "| cell | corner | pin | related_pin | worst % | worst table |", "|---|---|---|---|---|---|"]
    for k, rr in arcs.items():
        if k[0] != "liberty":
            continue
        w = max(rr, key=lambda r: abs(r["rel_err"]) if np.isfinite(r["rel_err"]) else np.inf)
        ws = _failed(w) if w["failed_reason"] else f"{100 * abs(w['rel_err']):.2f}"
        L.append(f"| {k[1]} | {k[2]} | {k[3]} | {k[4]} | {ws} | {w['table']} |")
    L += ["", "## Where the bound is missed: measured cause at the worst point of each flavour, temperature and VDD", ""]
    miss = []
    for proc, fl in ((p, f) for p in corners.processes for f in corners.flavours):
        prow = [r for r in rows if _proc(r) == proc]
        for t in corners.temps_c:
            for v in corners.vdd_v:
                w = corner_worst(prow, fl, t, v)
                if w is None or (np.isfinite(w["rel_err"]) and abs(w["rel_err"]) <= BOUND):
                    continue
                e = _failed(w) if w["failed_reason"] else f"{100 * w['rel_err']:+.1f} %"
                miss.append(f"- {proc} {fl} {t:g} C{' (extrapolated)' if is_extrapolated(t) else ''} {v:.2f} V: {e} "
                            f"({w['cell']} {w['table']} slew {w['slew_ps']:g} ps load {w['load_ff']:g} fF): "
                            f"{cause(w, proc)}")
    for k, rr in arcs.items():
        if k[0] == "liberty" and worst_arc[k] > BOUND:
            w = max(rr, key=lambda r: abs(r["rel_err"]) if np.isfinite(r["rel_err"]) else np.inf)
            e = _failed(w) if w["failed_reason"] else f"{100 * w['rel_err']:+.1f} %"
            miss.append(f"- Liberty {k[1]} {k[2]} {k[3]}<-{k[4]}: {e} ({w['table']} slew {w['slew_ps']:g} ps "
                        f"load {w['load_ff']:g} fF): {cause(w, _proc(w))}")
    L += miss or ["- none"]
    path.write_text("\n".join(L) + "\n")
    return path


def finish(corners: CornerList, p: Path) -> None:
    """From a written playback.csv: judge the reach, write it beside the cards and reports/playback.md, record the
    items left out and the figures measured on the written reach."""
    fr = read_csv(p)
    reach, left = judge_reach(fr, corners.liberty, combinational_cells(corners.cells))
    rp = write_reach(reach)
    md = write_md(corners, fr, reach=reach, left=left)
    record_left_out("playback", corners, left + sweep_needs(fr))
    record("playback", corners, check_reach([c.name for c in corners.liberty], rp, p))
    bad = {(r["part"], r["cell"], r["corner"]) for r in fr if r["failed_reason"]}
    print(f"playback: the cards' stated reach {rp}: {len(reach)} (cell, corner) pairs, {len(left)} left out; wrote "
          f"{md}; {len(bad)} cell-corners failed")


def run(corners: CornerList, jobs: int) -> None:
    """Playback of the Liberty arcs and the sweep cells; writes playback.csv, the reach and reports/playback.md."""
    its = items(corners, jobs)
    print(f"playback: {len(its)} cell-corners, each on BSIM-CMG and on ACMX", flush=True)
    p = write_csv(playback(its, jobs))
    print(f"playback: wrote {p}", flush=True)
    finish(corners, p)
