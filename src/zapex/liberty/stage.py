"""`make lib`: characterise the corner list's cells at every Liberty corner, write per-cell and merged
candidate libraries, then compare them against the shipped tables at every Liberty corner that equals a shipped
corner (tt_0p70v_25c, ss_0p63v_100c, ff_0p77v_0c: `zapex.liberty.compare`) and judge each cell there by the
kit's tables (zapex.liberty.against_shipped.judge_cells): what misses is left out (zapex.gates.judge). The
written libraries out/lib/zapex_<corner>.lib come from `make verify`, which adds the replay's judgement.

Outputs: out/lib/candidates/*.lib, out/lib/<cell>__<corner>.keys.csv (cache key of every table entry),
out/reports/liberty_vs_shipped.csv, reports/liberty_vs_shipped.md (+ PNG), reports/liberty_build.md (step
convergence, index range, area).
"""
from __future__ import annotations

import csv
import time

import numpy as np

from .. import REPORTS_DIR
from ..cells import step_study
from ..cells.characterise import CHGTOL, RAMP_SHARE, STEPS_PER_EDGE, TABLES, CellResult, characterise_cell
from ..cells.function import check_function, function_string
from ..cells.kind import COMBINATIONAL, classify, cell_kind
from ..cells.netlist import NETLIST_WORDS, current_netlists, load_cell
from ..cells.power import leakage
from ..corners import Corner, CornerList
from ..gates.catalogue import shipped_gate
from ..gates.core import record
from ..gates.judge import LeftOut, record_left_out
from ..sim import SimulationError
from ..sim.cache import out_dir
from .compare import CSV_COLS, compare_rows
from .parser import read_liberty
from .procedures import PROCEDURES
from .shipped import cell_grid as shipped_grid
from .shipped import shipped_cell, shipped_corner, shipped_functions
from .writer import cell_area_um2, candidate_lib_path, lef_file, write_cell_lib, write_merged_lib

N_CONV_CELLS = 2   # step convergence is checked on the first cells of the list
REPORTS = REPORTS_DIR


def write_keys(res: CellResult) -> None:
    """Cache key of every table entry, so each number links to its ngspice run."""
    p = out_dir() / "lib" / f"{res.cell}__{res.corner.name}.keys.csv"
    with p.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["arc", "slew_ps", "load_ff", "key"])
        for a in res.arcs:
            w.writerow([a.arc.tag, "probe", "", res.probe_keys[a.arc.tag]])
            for i, s in enumerate(res.slews_s):
                for j, c in enumerate(res.loads_f):
                    w.writerow([a.arc.tag, f"{s * 1e12:g}", f"{c * 1e15:g}", a.keys[i][j]])


def _cells(rows: list[dict]) -> list[str]:
    """Cells of the comparison rows, in first-seen order."""
    return list(dict.fromkeys(r["cell"] for r in rows))


def _hist_png(rows: list[dict], path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.2), dpi=80)
    bins = np.linspace(-60, 60, 49)
    for k in TABLES:
        e = [100 * float(r["rel_err"]) for r in rows if r["table"] == k]
        axes[0].hist(np.clip(e, -60, 60), bins=bins, histtype="step", label=k)
    for c in _cells(rows):
        e = [100 * float(r["rel_err"]) for r in rows if r["cell"] == c]
        axes[1].hist(np.clip(e, -60, 60), bins=bins, histtype="step", label=c.split("_")[0])
    for ax, t in zip(axes, ("per table kind", "per cell")):
        ax.set_xlabel("ZAPEX / shipped - 1 (%)")
        ax.set_title(t, fontsize=9)
        ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def _stats(vals: list[float]) -> str:
    a = np.abs(np.array(vals)) * 100
    return f"{len(a)} | {np.median(a):.1f} | {np.percentile(a, 90):.1f} | {a.max():.1f} | {100 * np.median(vals):+.1f}"


def _hist_text(vals: list[float]) -> str:
    edges = [0, 2, 5, 10, 15, 25, 50, 1e9]
    a = np.abs(np.array(vals)) * 100
    cnt = np.histogram(a, bins=edges)[0]
    return " / ".join(str(c) for c in cnt)


def compare_report(results: list[CellResult], pin_rows: list[str]) -> list[dict]:
    rows = [r for res in results for r in compare_rows(res)]
    d = out_dir() / "reports"
    d.mkdir(parents=True, exist_ok=True)
    with (d / "liberty_vs_shipped.csv").open("w", newline="") as fh:
        w = csv.DictWriter(fh, CSV_COLS)
        w.writeheader()
        w.writerows(rows)
    REPORTS.mkdir(exist_ok=True)
    _hist_png(rows, REPORTS / "liberty_vs_shipped.png")
    allv = [float(r["rel_err"]) for r in rows]
    L = ["# ZAPEX Liberty against the shipped ASAP7 tables (tt_0p70v_25c)", "",
         "Regenerate: `make lib` (or `.venv/bin/python -m zapex lib`). Per-entry data: "
         "`out/reports/liberty_vs_shipped.csv`; cache key of each ZAPEX entry: `out/lib/<cell>__<corner>.keys.csv`.", "",
         f"Overall: {len(allv)} entries, median |error| **{100 * np.median(np.abs(allv)):.1f}%** (bound "
         f"{shipped_gate('delay', current_netlists()).bound} per cell and kind of entry, {current_netlists()} netlists).", "",
         "| group | entries | median abs % | p90 abs % | max abs % | median signed % | histogram abs % (0-2/2-5/5-10/10-15/15-25/25-50/>50) |",
         "| --- | --- | --- | --- | --- | --- | --- |"]
    for k in TABLES:
        v = [float(r["rel_err"]) for r in rows if r["table"] == k]
        L.append(f"| {k} | {_stats(v)} | {_hist_text(v)} |")
    for c in _cells(rows):
        v = [float(r["rel_err"]) for r in rows if r["cell"] == c]
        if v:
            L.append(f"| {c} | {_stats(v)} | {_hist_text(v)} |")
    for c in _cells(rows):
        for k in TABLES:
            v = [float(r["rel_err"]) for r in rows if r["cell"] == c and r["table"] == k]
            if v:
                L.append(f"| {c.split('_')[0]} {k} | {_stats(v)} | {_hist_text(v)} |")
    L += ["", "## What lies above the ramp-driven INVx1 level (~4%)", "",
          (f"- Every ZAPEX number is from {NETLIST_WORDS['plain']}; the shipped "
           "tables were characterised on extracted netlists. The signed medians are negative (ZAPEX faster) for every cell, "
           "and the largest errors are in the two-stage cells (XOR2xp5, BUFx4), whose internal node (net036 / AN) "
           "carries no wiring capacitance here: the missing parasitic load is counted twice along their path. "
           "(This is the cause inferred from the sign and the per-cell pattern; an internal-node capacitance sweep was not run.)"
           if current_netlists() == "plain" else
           f"- Every ZAPEX number is from {NETLIST_WORDS['extracted']}, the kind of netlist the shipped tables were "
           "characterised from. What remains differs in the model: the kit's BSIM-CMG here is 111, the shipped tables "
           "were made with 107 (the kit notes, the model version: on four cells 1.3 % median with 107 against 3.1 % with "
           "111, the worst points at slow rising inputs and the smallest load)."),
          "- Inputs: linear ramp (10-90% = index slew, full swing over slew/0.8) against Liberate's "
          "`normalized_driver_waveform` (PreDriver20.5); the shape difference shows most at the largest slews and smallest loads, "
          "where the worst entries of INVx1/NAND2 sit.",
          "- Pin capacitance is compared below; ZAPEX's values come from the charge drawn by the ideal ramp source "
          "(`.measure integ i(Vin)`) over each edge's window, at the 40 ps slew, smallest-load point, max over side states.",
          "Nothing was tuned toward the shipped numbers.",
          "", "![error histograms](liberty_vs_shipped.png)", "", "## Input pin capacitance (ZAPEX vs shipped, fF)", "",
          "| cell | pin | rise zapex | rise shipped | fall zapex | fall shipped |", "| --- | --- | --- | --- | --- | --- |"]
    L += pin_rows
    (REPORTS / "liberty_vs_shipped.md").write_text("\n".join(L) + "\n")
    return rows


def pin_cap_rows(res: CellResult) -> list[str]:
    _, sc = shipped_cell(res.cell)
    out = []
    for pin, c in res.pin_cap.items():
        sp = sc.get("pin", pin).attrs
        out.append(f"| {res.cell} | {pin} | {c['rise'] * 1e15:.4f} | {sp.get('rise_capacitance')} | "
                   f"{c['fall'] * 1e15:.4f} | {sp.get('fall_capacitance')} |")
    return out


def out_of_range(res: CellResult) -> tuple[int, int]:
    """(output transitions outside the slew index, total output transition entries)."""
    from .grid import outside
    n = tot = 0
    for a in res.arcs:
        for k in ("rise_transition", "fall_transition"):
            n += outside(a.tables[k], res)
            tot += a.tables[k].size
    return n, tot


def step_convergence(corner: Corner, jobs: int, cells: tuple[str, ...]) -> tuple[list[step_study.CellSteps], list]:
    """The step budget on the full grid of `cells` at one corner (zapex.cells.step_study.compare_cell): each cell's
    comparison and the corner's step.* figures."""
    res = [step_study.compare_cell(cell, corner, jobs) for cell in cells]
    figs = step_study.figures(corner.name, step_study.merge([c.worst for c in res]),
                              f"{step_study.FINE_STEPS_PER_EDGE} steps per edge ({', '.join(cells)})")
    return res, figs


def step_line(c: step_study.CellSteps) -> str:
    """A row of the build notes' step table: the worst per quantity (%) and where the largest is."""
    return (f"| {c.cell} | {c.corner} | {STEPS_PER_EDGE} vs {step_study.FINE_STEPS_PER_EDGE} | "
            + " | ".join(f"{100 * c.worst[q].value:.3f}" for q in step_study.QUANTITIES)
            + f" | {max(c.worst.values(), key=lambda s: s.value).where} |")


STEP_NOISE_CSV = "step_convergence.csv"


def write_step_noise(res: list[step_study.CellSteps]) -> None:
    """out/reports/step_convergence.csv (cell, corner, max_change): the measured numerical noise per corner (the
    larger of the worst delay and transition change, to 0.001 %), from which zapex.liberty.replay takes its
    tolerance at corners other than the golden one."""
    d = out_dir() / "reports"
    d.mkdir(parents=True, exist_ok=True)
    with (d / STEP_NOISE_CSV).open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["cell", "corner", "max_change"])
        for c in res:
            pct = max(round(100 * c.worst[q].value, 3) for q in ("delay", "transition"))
            w.writerow([c.cell, c.corner, f"{pct / 100:.3e}"])


def reduced_grid(cell: str, keep: int, corner: Corner | None = None):
    """The cell's index grid (zapex.liberty.grid) cut to `keep` points per axis (first, last, evenly between).

    For the tool tests only: a library on a sub-grid is read and timed by the tools exactly like
    the full one, at a fraction of the simulations. `make lib` always uses the full grid.
    """
    from .grid import cell_grid
    from .shipped import CellGrid
    g = cell_grid(cell, corner or shipped_corner("tt"))
    pick = lambda v: tuple(v[i] for i in sorted({round(k * (len(v) - 1) / (keep - 1)) for k in range(keep)}))
    return CellGrid(pick(g.slews_s), pick(g.loads_f), f"test sub-grid ({keep} points per axis) of: {g.note}")


def build(corners: CornerList, jobs: int, grid_points: int | dict[str, int] | None = None,
          others: dict[str, list] | None = None, failed: list | None = None) -> dict[str, list[CellResult]]:
    """Characterise the corner list's cells at every Liberty corner; write per-cell and merged libraries.

    Combinational cells take the path below; cells of another kind go to that kind's procedure
    (zapex.liberty.procedures), whose results land in `others` (corner -> list) when given; kinds
    without a procedure are skipped with the reason printed.
    `grid_points` cuts each axis of the index grid (tests only; None = the full shipped grid), for every
    kind alike or per kind ({"combinational": 3, "flip_flop": 1}).
    """
    gp = (lambda k: grid_points.get(k)) if isinstance(grid_points, dict) else (lambda k: grid_points)
    kinds = {c: classify(load_cell(c)) for c in corners.cells}
    for c, k in kinds.items():
        if k.kind != COMBINATIONAL and k.kind not in PROCEDURES:
            print(f"lib: {c} skipped: {k.reason}", flush=True)
    comb = [c for c in corners.cells if kinds[c].kind == COMBINATIONAL]
    for cell in comb:
        net = load_cell(cell)
        for out, fn in shipped_functions(cell).items():
            bad = check_function(net, fn, out)
            if bad:
                raise ValueError(f"{cell}: derived function of {out} {function_string(net, out)} disagrees with shipped at {bad}")
    all_res: dict[str, list[CellResult]] = {}
    for corner in corners.liberty:
        res_list = []
        for cell in comb:
            t0 = time.time()
            grid = reduced_grid(cell, gp("combinational"), corner) if gp("combinational") else None
            res = characterise_cell(cell, corner, jobs, grid=grid)
            net = load_cell(cell)
            try:
                res.leakage = leakage(net, corner, jobs)
            except SimulationError as exc:   # a state with no leakage solution: the cell is written without its
                # leakage groups and is left out by name with the deck (AOI22xp5_R 1111 at tt_0p30v_m55c, extracted)
                lo = LeftOut(cell, corner.name, "leakage_power groups", cause=f"leakage run failed: {exc.label}: "
                             f"{exc.reason} (deck {exc.deck_path})", command="make lib")
                print(f"lib: {lo.line()}", flush=True)
                if failed is not None:
                    failed.append(lo)
            write_cell_lib(res, net)
            write_keys(res)
            res_list.append(res)
            res.wall_s = time.time() - t0
            n, tot = out_of_range(res)
            print(f"lib: {cell} {corner.name} {res.wall_s:.1f} s, {n}/{tot} output transitions outside the slew index", flush=True)
        other = [(PROCEDURES[kinds[c].kind], PROCEDURES[kinds[c].kind].characterise(c, corner, jobs, gp(kinds[c].kind)))
                 for c in corners.cells if kinds[c].kind in PROCEDURES]
        for proc, r in other:
            proc.write(r)
        p = write_merged_lib([(r, load_cell(r.cell)) for r in res_list], corner, [proc.lib_cell(r) for proc, r in other])
        read_liberty(p)   # our own parser must read back what we wrote
        all_res[corner.name] = res_list
        if others is not None:
            others[corner.name] = [r for _, r in other]
    return all_res


def comb_of(corners: CornerList) -> list[str]:
    return [c for c in corners.cells if cell_kind(c) == COMBINATIONAL]


def shipped_judgements(corners: CornerList) -> tuple[list, list[str]]:
    """Each cell of every shipped corner's candidate library against the kit's table of the same cell, per kind
    of entry, by the gate's own median (zapex.liberty.against_shipped.judge_cells): the items left out, and the
    report section that shows every item's median with its verdict."""
    from .against_shipped import KINDS, compare_library, item_medians, judge_cells
    from .compare import is_shipped_corner
    left, L = [], ["", "## Judged by the kit's tables: what is written, what is left out", "",
                   "Each cell of the candidate library at a shipped corner, per kind of entry, by the gate's own "
                   "metric on that cell (median |ZAPEX/shipped - 1|; power and constraint relative to the table's "
                   f"peak; a flop's constraint per arc), bound {shipped_gate('delay', corners.netlists).bound} (the "
                   f"specification's CI check for {corners.netlists} netlists). A cell whose "
                   "timing or pin capacitance misses is left out of the written library; leakage or internal power "
                   "alone: those groups; a constraint arc: that arc (`reports/unmet.md`). What stays is judged again "
                   "by its arc and path replay (`make verify`, reports/paths.md).", "",
                   "| corner | cell | " + " | ".join(KINDS) + " | verdict |", "|" + " --- |" * (len(KINDS) + 3)]
    for corner in corners.liberty:
        if not is_shipped_corner(corner):
            continue
        entries = compare_library(candidate_lib_path(corner), corner.process)
        lo = judge_cells(entries, corner.name, tuple(corners.cells), corners.netlists)
        left += lo
        med = item_medians(entries)
        for cell in dict.fromkeys(e.cell for e in entries):
            cols = []
            for k in KINDS:
                v = [m for (c, _, kk), (m, _, _) in med.items() if c == cell and kk == k]
                cols.append(f"{100 * max(v):.1f}" + ("*" if not shipped_gate(k, corners.netlists).passes(max(v)) else "")
                            if v else "-")
            out = sorted({x.what for x in lo if x.item == cell})
            L.append(f"| {corner.name} | {cell} | " + " | ".join(cols) + " | "
                     + (("left out: " + ", ".join(out)) if out else "kept for the replay") + " |")
    L += ["", "`*`: beyond the bound (for constraints, the worst arc's median is shown)."]
    return left, L


def run(corners: CornerList, jobs: int) -> None:
    """Characterise, write, merge (full grid), then compare and report."""
    other_res: dict[str, list] = {}
    leak_failed: list = []
    all_res = build(corners, jobs, others=other_res, failed=leak_failed)
    ranges, timing = [], []
    for name, res_list in all_res.items():
        for res in res_list:
            n, tot = out_of_range(res)
            ranges.append(f"| {name} | {res.cell} | {n} / {tot} ({100 * n / tot:.1f} %) | {res.grid_note} |")
            timing.append((res.cell, name, res.wall_s))
    from .compare import compare_all   # every Liberty corner that equals a shipped corner (TT, SS, FF)
    for name, rows in compare_all(all_res).items():
        print(f"lib: {name}: median |error| vs shipped {100 * np.median([abs(float(r['rel_err'])) for r in rows]):.1f}%")
    left, section = shipped_judgements(corners)
    if any(ln.startswith("| ") and "verdict" not in ln and not ln.startswith("| ---") for ln in section):
        md = REPORTS / "liberty_vs_shipped.md"
        md.write_text(md.read_text() + "\n".join(section) + "\n")
    record_left_out("lib", corners, left + leak_failed)
    conv, step_figs = [], []
    for corner in corners.liberty:
        res, figs = step_convergence(corner, jobs, [c for c in corners.cells if cell_kind(c) == COMBINATIONAL][:N_CONV_CELLS])
        conv += res
        step_figs += figs
    write_step_noise(conv)
    # the shipped.* gates are held over the written libraries by `make verify`; here the step budget
    record("lib", corners, step_figs)
    areas = [f"| {c} | {cell_area_um2(c)[0]:.5g} |" for c in corners.cells]
    cold = [c.name for c in corners.liberty if c.extrapolated]
    L = ["# Liberty build notes (step convergence, index range, area)", "",
         "Regenerate: `make lib`." + (f" Extrapolated: {', '.join(cold)} lie below the kit's qualified -40 C; every "
                                       "figure at them extrapolates the models." if cold else ""), "",
         "## Step convergence (full index grid, every arc, both edges)", "",
         f"Max step per point = max(expected output edge time, ramp x {RAMP_SHARE:.3g}) / steps_per_edge, chgtol "
         f"{CHGTOL:g} C (zapex.cells.characterise); expected edge time from a probe deck at the largest slew and load, "
         f"scaled by load. Worst error per entry against the same decks at {step_study.FINE_STEPS_PER_EDGE} steps per edge "
         "(gates step.*: delay and transition 0.5 %, energy 1 % of the arc's peak, pin charge 0.5 %; every default "
         "cell at 0.70 V and 0.30 V: `make steps`, reports/steps.md):", "",
         "| cell | corner | steps_per_edge | delay % | transition % | energy % | pin charge % | worst at |",
         "| --- | --- | --- | --- | --- | --- | --- | --- |"] + [step_line(c) for c in conv] + [
         "", "## Output transitions outside the slew index", "",
         "Index grids come from `zapex.liberty.grid.cell_grid` (rule in each library's header comment): shipped slews at "
         "0.70 V; below it the slew index reaches the cell's slowest output transition (bound: <= 5 % outside).", "",
         "| corner | cell | entries outside index / total | index grid |", "| --- | --- | --- | --- |"] + ranges + [
         "", "## Area", "", f"From the kit LEF (`SIZE w BY h`): {lef_file('R').parent}.", "", "| cell | area um^2 |",
         "| --- | --- |"] + areas + ["", "## Wall time per cell (this run; cache hits count as ~0 s — see reports/bench.md for cold timings)", "", "| cell | corner | s |", "| --- | --- | --- |"] + [
         f"| {c} | {k} | {t:.1f} |" for c, k, t in timing]
    (REPORTS / "liberty_build.md").write_text("\n".join(L) + "\n")
    for kind, proc in PROCEDURES.items():     # each other kind reports on its own cells
        res_k = {k: [r for r in v if r.kind == kind] for k, v in other_res.items()}
        if any(res_k.values()):
            proc.report(res_k, corners, jobs)
