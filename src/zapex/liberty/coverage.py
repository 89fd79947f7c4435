"""`make coverage`: every cell of the corner list at its Liberty corners, compared with the shipped tables.

Per cell: its kind (zapex.cells.kind: tie, decap, tap/filler and sequential cells are skipped with
the reason), then every state arc of every output at a set of index points of the cell's shipped
grid, with the same probe, window and step plan as `make lib` (so the decks are the ones a full-grid
run would use at those points) and `steps_per_edge` = $ZAPEX_COVERAGE_STEPS; leakage per input
vector. Then the comparison with the shipped cell: timing (cell_rise/fall, transitions) per shipped
timing group (its `when` may OR several states: each state is compared), internal power (VDD
groups) per table kind, leakage per `when` and cell_leakage_power; shipped groups with no
counterpart are listed. A cell that fails is reported with its reason and the run goes on.

Index points ($ZAPEX_COVERAGE_POINTS): `diag` = (slew, load) index (0,0), (3,3), (6,6) of the
shipped 7x7 grid (fast/light, middle, slow/heavy); `full` = all 49.

Outputs: out/reports/coverage.csv (CONTRACT columns), out/reports/coverage_power.csv,
out/reports/coverage_missing.csv, reports/coverage.md and reports/coverage.png.
"""
from __future__ import annotations

import csv
import os
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from .. import REPORTS_DIR
from ..gates.catalogue import GATES, shipped_gate
from ..gates.core import record
from ..gates.judge import record_left_out
from ..gates.figures import count_figure
from ..cells.characterise import point_plan, run_points, run_probes
from ..cells.function import FunctionError, liberty_arcs, state_arcs
from ..cells.kind import classify
from ..cells.netlist import CellError, current_netlists, load_cell, split_cell_name, write_netlist
from ..cells.power import POWER_TABLES, cell_leakage_w, leakage, point_power
from ..cells.select import family_of
from ..corners import Corner, CornerList
from ..sim import SimulationError
from ..sim.cache import out_dir
from ..sim.memo import kit_stamp, make_key, memo, ngspice_stamp, tree_digest, PACKAGE_DIR
from .. import DECKS_DIR
from .parser import LibertyError
from .shipped import cell_grid as shipped_grid
from .shipped import shipped_cell

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CSV_COLS = ("cell", "flavour", "family", "corner", "status", "n_arcs", "median_err_pct", "worst_err_pct", "reason")
POINTS = {"diag": ((0, 0), (3, 3), (6, 6)), "full": tuple((i, j) for i in range(7) for j in range(7))}
CELLS_IN_FLIGHT = 2   # cells characterised side by side (their decks share the one pool of -j processes)
CMD = "make coverage"


def settings() -> tuple[str, int]:
    """(index point set, steps per edge) from $ZAPEX_COVERAGE_POINTS / $ZAPEX_COVERAGE_STEPS."""
    pts = os.environ.get("ZAPEX_COVERAGE_POINTS", "diag")
    if pts not in POINTS:
        raise ValueError(f"ZAPEX_COVERAGE_POINTS={pts}: expected one of {', '.join(POINTS)}")
    return pts, int(os.environ.get("ZAPEX_COVERAGE_STEPS", "80"))


def norm_when(when: str) -> frozenset[str]:
    """'(A2 * !B1)' -> {'A2', '!B1'}."""
    return frozenset(t.strip() for t in when.replace("(", "").replace(")", "").split("*") if t.strip())


def when_states(when: str) -> list[frozenset[str]]:
    """A shipped `when`, possibly an OR of states, as a list of literal sets ([] for no `when`)."""
    return [norm_when(t) for t in when.split("+")] if when.strip() else [frozenset()]


@dataclass
class CellOutcome:
    """Everything coverage keeps of one cell at one corner (pickled in the memo cache)."""

    cell: str
    corner: str
    status: str                       # ok / failed / skipped
    reason: str = ""
    n_arcs: int = 0
    timing_err: list[float] = field(default_factory=list)          # signed rel. errors, every compared entry
    timing_by_table: dict[str, list[float]] = field(default_factory=dict)
    power_rows: list[dict] = field(default_factory=list)
    missing: list[dict] = field(default_factory=list)
    step_retries: int = 0
    wall_s: float = 0.0
    n_decks: int = 0
    rest_vs_op: list[tuple[float, float]] = field(default_factory=list)   # (transient rest, .op) leakage, W


HEAVY_ARCS = 100   # with `diag`, a cell with more state arcs than this (the 33x AO/OA cells, up to 441) is
                   # compared at the middle point (3,3) only: they are 85 % of the library's decks


def _points(cell: str, which: str, n_arcs: int = 0):
    g = shipped_grid(cell)   # compared with the shipped tables at their own index points
    idx = ((3, 3),) if which == "diag" and n_arcs > HEAVY_ARCS else POINTS[which]
    return g, [(i, j, g.slews_s[i], g.loads_f[j]) for i, j in idx]


def characterise_points(cell: str, corner: Corner, which: str, steps: int, jobs: int):
    """Tables of every state arc at the chosen index points: {arc tag: {table: array over points}}."""
    net = load_cell(cell)
    netlist = write_netlist(net)
    arcs = [a for lst in state_arcs(net).values() for a in lst]
    grid, pts = _points(cell, which, len(arcs))
    pres = run_probes(net, netlist, corner, arcs, grid, jobs, f"{cell}/{corner.name}")
    points = []
    for a, r in zip(arcs, pres):
        t_probe = max(r.measures["delay1"] + r.measures["slew1"], r.measures["delay2"] + r.measures["slew2"])
        for i, j, s, c in pts:
            win, h = point_plan(t_probe, s, c, grid.loads_f, steps)
            points.append((a, s, c, win, h, f"{cell}/{corner.name}/{a.tag}/s{i}c{j}"))
    res, retried = run_points(net, netlist, corner, points, jobs)
    slew = np.array([p[2] for p in pts])
    load = np.array([p[3] for p in pts])
    n = len(pts)
    out = {}
    for k, a in enumerate(arcs):
        rr = res[k * n:(k + 1) * n]
        m = {key: np.array([r.measures[key] for r in rr]) for key in rr[0].measures}
        pos = a.timing_sense == "positive_unate"
        rise_d, rise_s, fall_d, fall_s = ((m["delay1"], m["slew1"], m["delay2"], m["slew2"]) if pos
                                          else (m["delay2"], m["slew2"], m["delay1"], m["slew1"]))
        tabs = {"cell_rise": rise_d, "rise_transition": rise_s, "cell_fall": fall_d, "fall_transition": fall_s}
        tabs.update(point_power(a, m, corner.vdd_v, slew, load))
        # rest current before the first edge: related pin low, side inputs at the arc's state
        tabs["_rest"] = ({**dict(a.side), a.related_pin: 0}, -float(m["ivdd0"][0]) * corner.vdd_v)
        out[a.tag] = tabs
    return net, pts, out, len(retried), len(pres) + len(res)


def _shipped_timing(sc):
    """[(output pin, related_pin, states, group)] of the shipped cell's timing groups."""
    out = []
    for pin in sc.find("pin"):
        for t in pin.find("timing"):
            out.append((pin.name, t.attrs.get("related_pin", ""), when_states(t.attrs.get("when", "")), t))
    return out


def compare_cell(cell: str, corner: Corner, net, pts, tabs: dict) -> tuple[int, list[float], dict, list[dict], list[dict]]:
    """(n_arcs, timing errors, errors per table, power rows, missing) against the shipped cell."""
    _, sc = shipped_cell(cell)
    written = liberty_arcs(net)
    # our tables per (output, related pin, state literals): `when` arcs their state, default arcs the
    # entry-wise max (timing) / mean (power) over their states, as the writer does
    ours: dict[tuple, dict[str, np.ndarray]] = {}
    for arc, sources in written:
        src = [tabs[s.tag] for s in sources]
        t = {k: np.maximum.reduce([x[k] for x in src]) for k in TIMING}
        t.update({k: np.mean([x[k] for x in src], axis=0) for k in POWER_TABLES})
        ours[(arc.pin, arc.related_pin, norm_when(arc.when))] = t
    states: dict[tuple, list[frozenset]] = {}
    for lst in state_arcs(net).values():    # every single state, for shipped ORed `when`s
        for a in lst:
            ours.setdefault((a.pin, a.related_pin, norm_when(a.when)), tabs[a.tag])
            states.setdefault((a.pin, a.related_pin), []).append(norm_when(a.when))

    def matches(pin: str, rel: str, st: frozenset) -> list[dict]:
        """Our tables for a shipped state: the exact state, or every full state a don't-care `when` covers."""
        if (pin, rel, st) in ours:
            return [ours[(pin, rel, st)]]
        return [ours[(pin, rel, f)] for f in states.get((pin, rel), []) if st and st <= f]
    errs, by_table, missing = [], {k: [] for k in TIMING}, []
    for pin, rel, sh_states, g in _shipped_timing(sc):
        for st in sh_states:
            zs = matches(pin, rel, st)
            if not zs:
                missing.append(dict(cell=cell, kind="timing", pin=pin, related_pin=rel, when=g.attrs.get("when", "")))
                break
            for k in TIMING:
                tg = g.find(k)
                if not tg:
                    continue
                ref = np.array(tg[0].table())
                s = np.array([ref[i, j] for i, j, _, _ in pts]) * 1e-12
                for z in zs:
                    e = (z[k] / s - 1).tolist()
                    errs += e
                    by_table[k] += e
    power = []
    for pin in sc.find("pin"):
        for ip in pin.find("internal_power"):
            if ip.attrs.get("related_pg_pin", "VDD") != "VDD":
                continue
            rel, when = ip.attrs.get("related_pin", ""), ip.attrs.get("when", "")
            if pin.attrs.get("direction") != "output":
                missing.append(dict(cell=cell, kind="input-pin internal_power", pin=pin.name, related_pin=rel, when=when))
                continue
            for st in when_states(when):
                zs = matches(pin.name, rel, st)
                if not zs:
                    missing.append(dict(cell=cell, kind="internal_power", pin=pin.name, related_pin=rel, when=when))
                    break
                z = zs[0]
                for k in POWER_TABLES:
                    tg = ip.find(k)
                    if not tg:
                        continue
                    ref = np.array(tg[0].table())
                    s = np.array([ref[i, j] for i, j, _, _ in pts]) * 1e-15
                    for (i, j, _, _), zz, ss in zip(pts, z[k], s):
                        power.append(dict(cell=cell, table=k, pin=pin.name, related_pin=rel, when=" * ".join(sorted(st)),
                                          slew_idx=i, load_idx=j, zapex_fj=zz * 1e15, shipped_fj=ss * 1e15,
                                          shipped_peak_fj=float(np.abs(ref).max())))
    return len(written), errs, by_table, power, missing


def _leak_rows(cell: str, net, corner: Corner, jobs: int, tabs: dict) -> tuple[list[dict], list[tuple[float, float]]]:
    states = leakage(net, corner, jobs)
    by_vec = {tuple(v for p, v in s.values if p in net.inputs): s.power_w for s in states}
    rest = [(w, by_vec[tuple(vec[p] for p in net.inputs)]) for vec, w in (t["_rest"] for t in tabs.values())]
    _, sc = shipped_cell(cell)
    ship = {norm_when(g.attrs.get("when", "")): float(g.attrs["value"]) for g in sc.find("leakage_power")
            if g.attrs.get("related_pg_pin", "VDD") == "VDD"}
    rows = [dict(cell=cell, table="leakage_power", pin="", related_pin="", when=s.when, slew_idx="", load_idx="",
                 zapex_fj="", shipped_fj="", zapex_pw=s.power_w * 1e12, shipped_pw=ship.get(norm_when(s.when), ""))
            for s in states]
    rows.append(dict(cell=cell, table="cell_leakage_power", pin="", related_pin="", when="", slew_idx="", load_idx="",
                     zapex_fj="", shipped_fj="", zapex_pw=cell_leakage_w(states) * 1e12,
                     shipped_pw=float(sc.attrs["cell_leakage_power"]) if "cell_leakage_power" in sc.attrs
                     else ship.get(frozenset(), "")))
    return rows, rest


def _code_key() -> str:
    cells = PACKAGE_DIR / "cells"
    return tree_digest([cells, PACKAGE_DIR / "sim" / "runner.py", PACKAGE_DIR / "liberty" / "coverage.py",
                        PACKAGE_DIR / "liberty" / "shipped.py", DECKS_DIR / "tran_table.sp", DECKS_DIR / "dc_leakage.sp"])


def cover_cell(cell: str, corner: Corner, which: str, steps: int, jobs: int) -> CellOutcome:
    """One cell: skipped (with its kind's reason), failed (with the run's reason) or compared."""
    t0 = time.time()
    try:
        net = load_cell(cell)
        kind = classify(net)
        if not kind.characterised:
            return CellOutcome(cell, corner.name, "skipped", kind.reason)
        net, pts, tabs, n_retry, n_decks = characterise_points(cell, corner, which, steps, jobs)
        n_arcs, errs, by_table, power, missing = compare_cell(cell, corner, net, pts, tabs)
        try:
            leak, rest = _leak_rows(cell, net, corner, jobs, tabs)
        except SimulationError as exc:   # timing and internal power stand; leakage is reported as failed
            leak, rest, note = [], [], f"leakage failed: {exc.reason} (deck {exc.deck_path})"
        else:
            note = ""
        power += leak
    except SimulationError as exc:
        return CellOutcome(cell, corner.name, "failed", f"{exc.reason} (deck {exc.deck_path})", wall_s=time.time() - t0)
    except (FunctionError, CellError, LibertyError, ValueError, KeyError) as exc:
        return CellOutcome(cell, corner.name, "failed", f"{type(exc).__name__}: {exc}", wall_s=time.time() - t0)
    if not errs:
        return CellOutcome(cell, corner.name, "failed", "no shipped timing table matched any arc", n_arcs=n_arcs,
                           missing=missing, wall_s=time.time() - t0)
    return CellOutcome(cell, corner.name, "ok", note, n_arcs, errs, by_table, power, missing, n_retry,
                       time.time() - t0, n_decks, rest)


def cover(cells: tuple[str, ...], corner: Corner, jobs: int, which: str, steps: int) -> list[CellOutcome]:
    """Every cell (memoised by its inputs), CELLS_IN_FLIGHT at a time, with progress and time left."""
    code, kit, ng = _code_key(), kit_stamp(), ngspice_stamp()
    done, t0, lock = [0], time.time(), threading.Lock()
    walls: list[float] = []

    def one(cell: str) -> CellOutcome:
        key = make_key("coverage-cell", cell, corner, which, steps, code, kit, ng)
        t = time.time()
        res = memo("coverage_cell", key, lambda: cover_cell(cell, corner, which, steps, jobs))
        with lock:
            done[0] += 1
            walls.append(time.time() - t)
            left = (time.time() - t0) / done[0] * (len(cells) - done[0])
            print(f"coverage {corner.name}: {done[0]}/{len(cells)} {cell} {res.status} "
                  f"({time.time() - t:.1f} s; about {left / 60:.0f} min left)", flush=True)
        return res

    with ThreadPoolExecutor(max_workers=CELLS_IN_FLIGHT) as pool:
        return list(pool.map(one, cells))


# ------------------------------------------------------------------------------------ reporting
def _pct(v) -> str:
    return f"{v:.1f}" if v == v else ""


def summary_rows(outs: list[CellOutcome]) -> list[dict]:
    rows = []
    for o in outs:
        base, fl = split_cell_name(o.cell)
        a = np.abs(np.array(o.timing_err)) * 100
        rows.append(dict(cell=o.cell, flavour=fl, family=family_of(o.cell), corner=o.corner, status=o.status,
                         n_arcs=o.n_arcs, median_err_pct=_pct(float(np.median(a))) if a.size else "",
                         worst_err_pct=_pct(float(a.max())) if a.size else "", reason=o.reason))
    return rows


def _hist_png(outs: list[CellOutcome], path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fams = ("SIMPLE", "INVBUF", "AO", "OA")
    fig, axes = plt.subplots(1, len(fams), figsize=(11, 2.8), dpi=72, sharey=True)
    bins = np.arange(0, 42, 2)
    for ax, fam in zip(axes, fams):
        for fl in ("R", "L", "SL"):
            v = [float(np.median(np.abs(o.timing_err))) * 100 for o in outs if o.status == "ok"
                 and family_of(o.cell) == fam and o.cell.endswith("_" + fl)]
            if v:
                ax.hist(np.clip(v, 0, 40), bins=bins, histtype="step", label=f"{fl} ({len(v)})")
        ax.set_title(fam, fontsize=9)
        ax.set_xlabel("cell median |err| %", fontsize=8)
        if ax.get_legend_handles_labels()[0]:
            ax.legend(fontsize=7)
    axes[0].set_ylabel("cells")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def _text_hist(vals: list[float]) -> str:
    edges = [0, 2, 5, 10, 15, 25, 50, 1e9]
    return " / ".join(str(c) for c in np.histogram(vals, bins=edges)[0]) if vals else ""


def _power_stats(rows: list[dict], table: str) -> tuple[int, str, str, str]:
    """(n, median |z-s|/peak %, p90, median signed (z-s)/peak %) for internal power rows of one kind."""
    r = [x for x in rows if x["table"] == table and x["shipped_peak_fj"]]
    if not r:
        return 0, "", "", ""
    e = np.array([(x["zapex_fj"] - x["shipped_fj"]) / x["shipped_peak_fj"] for x in r]) * 100
    return len(r), f"{np.median(np.abs(e)):.1f}", f"{np.percentile(np.abs(e), 90):.1f}", f"{np.median(e):+.1f}"


def _leak_stats(rows: list[dict], table: str) -> tuple[int, str, str, str]:
    r = [x for x in rows if x["table"] == table and x["shipped_pw"] not in ("", 0, 0.0)]
    if not r:
        return 0, "", "", ""
    e = np.array([x["zapex_pw"] / x["shipped_pw"] - 1 for x in r]) * 100
    return len(r), f"{np.median(np.abs(e)):.1f}", f"{np.percentile(np.abs(e), 90):.1f}", f"{np.median(e):+.1f}"


def write_reports(outs: list[CellOutcome], corner: Corner, which: str, steps: int, wall_s: float, jobs: int,
                  extra: list[str] = ()) -> None:
    rep = out_dir() / "reports"
    rep.mkdir(parents=True, exist_ok=True)
    rows = summary_rows(outs)
    with (rep / "coverage.csv").open("w", newline="") as fh:
        w = csv.DictWriter(fh, CSV_COLS)
        w.writeheader()
        w.writerows(rows)
    power = [dict(r, flavour=split_cell_name(r["cell"])[1], family=family_of(r["cell"])) for o in outs for r in o.power_rows]
    pcols = ("cell", "flavour", "family", "table", "pin", "related_pin", "when", "slew_idx", "load_idx",
             "zapex_fj", "shipped_fj", "shipped_peak_fj", "zapex_pw", "shipped_pw")
    with (rep / "coverage_power.csv").open("w", newline="") as fh:
        w = csv.DictWriter(fh, pcols, extrasaction="ignore")
        w.writeheader()
        w.writerows(power)
    missing = [m for o in outs for m in o.missing]
    with (rep / "coverage_missing.csv").open("w", newline="") as fh:
        w = csv.DictWriter(fh, ("cell", "kind", "pin", "related_pin", "when"))
        w.writeheader()
        w.writerows(missing)
    REPORTS_DIR.mkdir(parents=True, exist_ok=True)
    _hist_png(outs, REPORTS_DIR / "coverage.png")
    ok = [o for o in outs if o.status == "ok"]
    judged = coverage_judgements(outs, corner.name)
    by_status = {s: [o for o in outs if o.status == s] for s in ("ok", "failed", "skipped")}
    pts = ", ".join(f"({i},{j})" for i, j in POINTS[which])
    L = [f"# Coverage: every kit cell against the shipped ASAP7 tables ({corner.name})", "",
         f"Regenerate: `{CMD}` (`make coverage J=4`; the corner list is `corners/coverage.corners`). Per cell: "
         "`out/reports/coverage.csv`; power entries `out/reports/coverage_power.csv`; shipped groups with no "
         "counterpart `out/reports/coverage_missing.csv`.", "",
         f"This run: {len(outs)} cells, {len(by_status['ok'])} compared, {len(by_status['failed'])} failed, "
         f"{len(by_status['skipped'])} skipped; {sum(o.n_decks for o in ok)} decks, wall {wall_s / 60:.0f} min with -j {jobs} "
         "(cells taken from the cache count ~0 s).", "",
         f"**Covered: {len(ok) - len(judged)} of {len(ok)} compared cells** are within every kit-table bound at the "
         "compared points (median delay, transition and leakage |ZAPEX/shipped - 1| and internal power |ZAPEX - "
         "shipped| / peak, each <= 25 %; pin capacitance is not compared here); the other "
         f"{len(judged)} are left out of the count and stand by name in `reports/unmet.md` with their measured "
         "medians. The tables below show every compared cell.", "",
         f"Index points compared: (slew, load) indices {pts} of each cell's shipped 7x7 grid "
         f"(`ZAPEX_COVERAGE_POINTS={which}`)" + (f", only (3,3) for cells with more than {HEAVY_ARCS} state arcs "
         "(the 33x AO/OA cells: 85 % of the library's decks)" if which == "diag" else "") + f"; every state arc of every output; max step = edge time / {steps} "
         f"(`ZAPEX_COVERAGE_STEPS`; `make lib` uses 320, see 'Step' below). Timing error = ZAPEX / shipped - 1 "
         "per entry; a shipped `when` that ORs several states is compared state by state; default arcs are the "
         "entry-wise worst state (timing) and the mean (power), as written by the Liberty writer. A shipped `when` "
         "that leaves a side pin out (don't care) is compared with every ZAPEX state it covers.", "",
         "## Median timing error per cell, by family and flavour", "",
         "| family | flavour | cells ok | failed | median of cell medians % | worst cell median % | worst entry % | "
         "cells by median abs % (0-2/2-5/5-10/10-15/15-25/25-50/>50) |",
         "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for fam in ("SIMPLE", "INVBUF", "AO", "OA"):
        for fl in ("R", "L", "SL"):
            sel = [o for o in outs if family_of(o.cell) == fam and o.cell.endswith("_" + fl)]
            good = [o for o in sel if o.status == "ok"]
            if not sel:
                continue
            med = [float(np.median(np.abs(o.timing_err))) * 100 for o in good]
            worst = [float(np.max(np.abs(o.timing_err))) * 100 for o in good]
            L.append(f"| {fam} | {fl} | {len(good)} | {sum(o.status == 'failed' for o in sel)} | "
                     f"{np.median(med):.1f} | {max(med):.1f} | {max(worst):.1f} | {_text_hist(med)} |" if good else
                     f"| {fam} | {fl} | 0 | {len(sel)} | | | | |")
    L += ["", "![median timing error per cell](coverage.png)", "", "## Per table kind (all compared entries)", "",
          "| table | entries | median abs % | p90 abs % | median signed % |", "| --- | --- | --- | --- | --- |"]
    for k in TIMING:
        v = np.array([e for o in ok for e in o.timing_by_table.get(k, [])]) * 100
        if v.size:
            L.append(f"| {k} | {v.size} | {np.median(np.abs(v)):.1f} | {np.percentile(np.abs(v), 90):.1f} | {np.median(v):+.1f} |")
    worst_cells = sorted(ok, key=lambda o: -float(np.median(np.abs(o.timing_err))))[:10]
    L += ["", "Largest cell medians:", "", "| cell | arcs | median abs % | worst % | median signed % |", "| --- | --- | --- | --- | --- |"]
    L += [f"| {o.cell} | {o.n_arcs} | {100 * np.median(np.abs(o.timing_err)):.1f} | {100 * np.max(np.abs(o.timing_err)):.1f} | "
          f"{100 * np.median(o.timing_err):+.1f} |" for o in worst_cells]
    L += ["", "## Cells that failed", ""]
    L += [f"- {o.cell}: {o.reason}" for o in by_status["failed"]] or ["None."]
    part = [o for o in ok if o.reason]
    if part:
        L += ["", "Compared, with a part that failed (timing and internal power compared; the failed part not):", ""]
        L += [f"- {o.cell}: {o.reason}" for o in part]
    L += ["", "## Cells skipped (not combinational logic)", "", "| reason | cells |", "| --- | --- |"]
    reasons: dict[str, list[str]] = {}
    for o in by_status["skipped"]:
        reasons.setdefault(o.reason, []).append(o.cell.rsplit("_ASAP7_75t_", 1)[0])
    L += [f"| {r} | {len(c)}: {' '.join(sorted(set(c)))} |" for r, c in reasons.items()]
    retries = sum(o.step_retries for o in ok)
    L += ["", "## Shipped groups with no counterpart", ""]
    kinds: dict[str, int] = {}
    for m in missing:
        kinds[m["kind"]] = kinds.get(m["kind"], 0) + 1
    tm = [m for m in missing if m["kind"] == "timing"]
    L += [f"- timing arcs: **{len(tm)}**" + (": " + "; ".join(f"{m['cell']} {m['pin']}<-{m['related_pin']} {m['when']}" for m in tm[:20]) if tm else
                                              " (every shipped timing arc of every compared cell has a ZAPEX counterpart)")]
    L += [f"- {k}: {n} groups" + (" (power the input pin draws when the output does not switch; ZAPEX books the "
                                  "input pin's charge as its capacitance, see Power)" if k.startswith("input") else "")
          for k, n in sorted(kinds.items()) if k != "timing"]
    L += ["", "## Power against the shipped tables", "",
          "Internal energy per output edge = VDD x (charge from VDD in the edge's window - rest current x time) - "
          "C_load x VDD^2 on a rising output (the load's charge: switching power); short-circuit current, internal "
          "nodes, the output's own diffusion and gate coupling of the input edge stay in it; the input pin's own "
          "charge is the driver's and is booked as pin capacitance. Compared with the shipped VDD groups (Liberate "
          "also writes VSS groups). Error of internal power: (ZAPEX - shipped) / peak |shipped| of that table "
          "(entries pass through zero, a plain ratio is meaningless there).", "",
          "| table | entries | median abs % | p90 abs % | median signed % |", "| --- | --- | --- | --- | --- |"]
    prow = [r for o in ok for r in o.power_rows]
    for k in POWER_TABLES:
        n, a, b, c = _power_stats(prow, k)
        L.append(f"| {k} (of peak) | {n} | {a} | {b} | {c} |")
    for k in ("leakage_power", "cell_leakage_power"):
        n, a, b, c = _leak_stats(prow, k)
        L.append(f"| {k} (ratio - 1) | {n} | {a} | {b} | {c} |")
    L += ["", "Per flavour:", "", "| flavour | rise_power median abs % of peak | fall_power | cell_leakage_power median signed % |",
          "| --- | --- | --- | --- |"]
    for fl in ("R", "L", "SL"):
        pr = [r for r in prow if r["cell"].endswith("_" + fl)]
        L.append(f"| {fl} | {_power_stats(pr, 'rise_power')[1]} | {_power_stats(pr, 'fall_power')[1]} | "
                 f"{_leak_stats(pr, 'cell_leakage_power')[3]} |")
    L += ["", f"Retried points: {retries} table points failed with a known numerical cause and passed on a re-run "
          "(zapex.cells.characterise.run_points: 'timestep too small' -> max step / 2; output edge beyond the window "
          "-> window x 4; each retry also helps the initial operating point: more iterations, `.nodeset` of the stage "
          "nodes, vntol 1e-5 V). Probes likewise (run_probes)."]
    L += causes(outs) + list(extra)
    (REPORTS_DIR / "coverage.md").write_text("\n".join(L) + "\n")


STEP_CHECK_CELLS = ("INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_L", "XOR2xp5_ASAP7_75t_SL", "AOI22xp5_ASAP7_75t_R",
                    "HAxp5_ASAP7_75t_R")


def step_check(corner: Corner, which: str, steps: int, jobs: int) -> list[str]:
    """Max change of any compared entry (timing and power) between `steps` and make lib's 320."""
    from ..cells.characterise import STEPS_PER_EDGE
    if steps == STEPS_PER_EDGE:
        return []
    rows = []
    for cell in STEP_CHECK_CELLS:
        a = characterise_points(cell, corner, which, steps, jobs)[2]
        b = characterise_points(cell, corner, which, STEPS_PER_EDGE, jobs)[2]
        dt = max(float(np.max(np.abs(a[t][k] / b[t][k] - 1))) for t in a for k in TIMING)
        dp = max(float(np.max(np.abs(a[t][k] - b[t][k]) / np.max(np.abs(b[t][k])))) for t in a for k in POWER_TABLES)
        rows.append(f"| {cell} | {len(a)} | {100 * dt:.2f} | {100 * dp:.2f} |")
    return ["", f"## Step: {steps} against {STEPS_PER_EDGE} steps per edge (make lib)", "",
            "Every compared index point of every state arc of these cells, run at both settings:", "",
            "| cell | state arcs | max timing change % | max power change % of table peak |",
            "| --- | --- | --- | --- |"] + rows


def causes(outs: list[CellOutcome]) -> list[str]:
    """Measured facts behind the differences (computed from this run's data)."""
    ok = [o for o in outs if o.status == "ok"]
    sign = np.array([e for o in ok for e in o.timing_err])
    faster = 100 * float(np.mean(sign < 0)) if sign.size else float("nan")
    leak = [r for o in ok for r in o.power_rows if r["table"] == "leakage_power" and r["shipped_pw"] not in ("", 0, 0.0)]
    ratio = np.array([r["zapex_pw"] / r["shipped_pw"] for r in leak])
    rest = np.array([t / o - 1 for x in ok for t, o in x.rest_vs_op if o > 0])
    L = ["", "## Measured causes", "",
         f"- Timing: {faster:.0f} % of all compared entries are faster than shipped (ZAPEX / shipped < 1). The kit's "
         "CDL netlists carry no extracted parasitics and the inputs are linear ramps, where Liberate used extracted "
         "netlists and its normalized driver waveform (reports/liberty_vs_shipped.md); two-stage cells (AND/OR, AO/OA, "
         "BUF, XOR, HA/FA) miss the internal node's wiring capacitance twice along their path and sit highest."]
    if ratio.size:
        L.append(f"- Leakage: ZAPEX / shipped per `when` state: median {np.median(ratio):.2f}, 10-90 % "
                 f"{np.percentile(ratio, 10):.2f}-{np.percentile(ratio, 90):.2f} over {ratio.size} states. "
                 + (f"Not a solver artefact: the table decks' rest current before the first edge (a transient, another "
                    f"deck) agrees with the .op of the same input state within median {100 * np.median(np.abs(rest)):.2f} %, "
                    f"99th percentile {100 * np.percentile(np.abs(rest), 99):.1f} %, max {100 * np.max(np.abs(rest)):.0f} % "
                    f"({rest.size} states; {int(np.sum(np.abs(rest) > 0.05))} differ by more than 5 %, not investigated). "
                    if rest.size else "")
                 + "The difference is in the device model as "
                 "ngspice runs it (the OSDI BSIM-CMG ignores the card's `version`, `coremod`, `capmod`, `nseg`: see any "
                 "ngspice log) or in the shipped characterisation's model; which one was not isolated.")
    prow = [r for o in ok for r in o.power_rows if r["table"] in POWER_TABLES and r["shipped_peak_fj"]]
    pts = sorted({(r["slew_idx"], r["load_idx"]) for r in prow})
    if prow:
        cells = []
        for k in POWER_TABLES:
            for p in pts:
                e = [(r["zapex_fj"] - r["shipped_fj"]) / r["shipped_peak_fj"] for r in prow if r["table"] == k
                     and (r["slew_idx"], r["load_idx"]) == p]
                if e:
                    cells.append(f"{k} at {p}: {100 * np.median(e):+.1f} %")
        L.append("- Internal power, median signed (ZAPEX - shipped) / peak by index point: " + "; ".join(cells) + ". "
                 "The excess grows with the input slew. Inferred, not isolated: short-circuit energy under a linear "
                 "ramp differs from Liberate's driver waveform of the same 10-90 % time; the missing parasitics "
                 "would make ZAPEX lower, not higher.")
    return L


def run(corners: CornerList, jobs: int) -> None:
    """`make coverage`: cover every cell of the corner list at each Liberty corner; write the reports."""
    from ..sim import runner
    which, steps = settings()
    own = runner._EXECUTOR is None
    if own:   # one pool of `jobs` ngspice processes shared by the cells in flight
        runner.use_executor(ThreadPoolExecutor(max_workers=jobs))
    figs, left = [], []
    try:
        for corner in corners.liberty:
            t0 = time.time()
            outs = cover(corners.cells, corner, jobs, which, steps)
            figs.append(failed_figure(corner.name, outs))
            left += coverage_judgements(outs, corner.name)
            wall = time.time() - t0
            write_reports(outs, corner, which, steps, wall, jobs, list(step_check(corner, which, steps, jobs)))
            n_fail = sum(o.status == "failed" for o in outs)
            print(f"coverage {corner.name}: {sum(o.status == 'ok' for o in outs)} ok, {n_fail} failed, "
                  f"{sum(o.status == 'skipped' for o in outs)} skipped -> {REPORTS_DIR / 'coverage.md'}")
    finally:
        if own:
            runner._EXECUTOR.shutdown()
            runner.use_executor(None)
    record("coverage", corners, figs)


def cell_medians(o: CellOutcome) -> dict[str, float]:
    """The kit-table gates' metrics on one compared cell (zapex.gates): median |ZAPEX/shipped - 1| of its delay and
    transition entries and of its leakage per state, median |ZAPEX - shipped| / peak of its internal power."""
    med = lambda v: float(np.median(np.abs(v))) if len(v) else float("nan")   # noqa: E731
    by = o.timing_by_table
    pw = [(r["zapex_fj"] - r["shipped_fj"]) / r["shipped_peak_fj"] for r in o.power_rows
          if r["table"] in POWER_TABLES and r.get("shipped_peak_fj")]
    lk = [r["zapex_pw"] / r["shipped_pw"] - 1 for r in o.power_rows
          if r["table"] == "leakage_power" and r.get("shipped_pw") not in ("", 0, 0.0, None)]
    return {"delay": med(by.get("cell_rise", []) + by.get("cell_fall", [])),
            "transition": med(by.get("rise_transition", []) + by.get("fall_transition", [])),
            "power": med(pw), "leakage": med(lk)}


def coverage_judgements(outs: list[CellOutcome], corner: str) -> list:
    """Each compared cell by the kit-table gates (at the compared index points): a cell that misses any is left out
    of the coverage count, one item per cell naming its worst miss, every miss in its cause. A kind with no
    compared entry (a failed leakage) is not judged here: the cell stands among the failures (coverage.failed)."""
    from ..gates.judge import LeftOut
    netlists = current_netlists()
    out = []
    for o in outs:
        if o.status != "ok":
            continue
        miss = [(k, v) for k, v in cell_medians(o).items() if np.isfinite(v) and not shipped_gate(k, netlists).passes(v)]
        if miss:
            k, v = max(miss, key=lambda kv: kv[1] / shipped_gate(kv[0], netlists).limit)
            g = shipped_gate(k, netlists)
            why = ", ".join(f"{kk} {100 * vv:.1f} %" for kk, vv in miss)
            out.append(LeftOut(o.cell, corner, "coverage count", g.name, v,
                               f"median at the compared index points: {why} ({g.bound}, {netlists} netlists)", CMD))
    return out


def failed_figure(corner: str, outs: list[CellOutcome]):
    """Cells that failed, or were compared with a part that failed (e.g. their leakage), at one corner."""
    bad = [f"{o.cell}: {o.reason}" for o in outs if o.status == "failed" or (o.status == "ok" and o.reason)]
    if not any(o.status == "ok" for o in outs):   # nothing compared: no number, not zero failures
        return GATES["coverage.failed"].figure(corner, float("nan"), f"no cell compared ({len(outs)} outcomes)")
    return count_figure(GATES["coverage.failed"], corner, bad)
