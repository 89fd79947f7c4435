"""`make lib`, flops: reports/sequential.md (+ PNG) and out/reports/sequential_vs_shipped.csv.

What is written: the criterion, per corner and flop the ranges of every table and which rule bounds the
constraints, setup/hold at reduced VDD against 0.70 V, the comparison with the shipped SEQ tables at the
shipped corner (clock-to-output relative, setup/hold/pulse width absolute in ps), measured causes
(internal-node capacitance sweep, capture-only criterion), the bisection of one point step by step, and
the step convergence of both deck kinds.
"""
from __future__ import annotations

import csv
import math

import numpy as np

from .. import REPORTS_DIR
from ..cells.netlist import NETLIST_WORDS, current_netlists, load_cell
from ..cells.sequential import (CLK2Q_TABLES, PUSHOUT, SETTLE, TOL_ABS, TOL_REL, Bisection, ConstraintPoint, FlopResult,
                                bisect_points, clock_nodes, make_context, run_clk2q)
from ..corners import CornerList
from ..sim.cache import out_dir
from .shipped import shipped_corner
from .shipped_seq import constraint_grid, delay_grid, shipped_flop_tables
from .writer_seq import criterion_text

CMD = "make lib"
PS, FF = 1e-12, 1e-15
CSV_COLS = ("cell", "table", "index_1", "index_2", "zapex", "shipped", "diff", "unit")
NODE_CAPS_F = (0.0, 0.1e-15, 0.2e-15)    # parasitics experiment: capacitance added to every internal node
CLOCK_NODE_CAP_F = 0.5e-15                # ... and to the clock nets (clkn, clkb) alone
REF_POINT = (3, 3)                        # (data slew, clock slew) index of the point the experiments use
STEP_FACTOR = 4                           # step convergence: every maximum step divided by this


def _ps(x: float) -> str:
    return f"{x / PS:.2f}"


def _rng(a: np.ndarray) -> str:
    return f"{a.min() / PS:.1f} .. {a.max() / PS:.1f}"


def _at(grid: tuple[float, ...], v: float) -> int:
    """Index of a value in a shipped index grid (ZAPEX grids are the shipped ones or subsets of them)."""
    k = int(np.argmin(np.abs(np.array(grid) - v)))
    if abs(grid[k] - v) > 1e-6 * abs(v):
        raise ValueError(f"{v:g} is not on the shipped grid {grid}")
    return k


def shipped_views(res: FlopResult) -> tuple[dict, callable, callable, callable]:
    """(shipped tables, clock-to-output lookup (k, i, j), constraint lookup (test, edge, i, j), pulse lookup (edge, k)),
    indexed like the ZAPEX tables even on a reduced grid."""
    sh = shipped_flop_tables(res.cell)
    g, cg = delay_grid(res.cell), constraint_grid(res.cell)
    ck = lambda k, i, j: sh["clk2q"][k][_at(g.slews_s, res.slews_s[i]), _at(g.loads_f, res.loads_f[j])]
    cc = lambda test, e, i, j: sh[(f"{test}_{res.func.edge}", e)][_at(cg.d_slews_s, res.cgrid.d_slews_s[i]),
                                                                  _at(cg.clk_slews_s, res.cgrid.clk_slews_s[j])]
    cm = lambda e, k: sh[("min_pulse_width", e)][_at(cg.mpw_slews_s, res.cgrid.mpw_slews_s[k])]
    return sh, ck, cc, cm


def compare_rows(res: FlopResult) -> list[dict]:
    """Every table entry against the shipped one: clock-to-output relative, constraints in ps."""
    sh, ck, cc, cm = shipped_views(res)
    rows = []
    for k in CLK2Q_TABLES:
        for i, s in enumerate(res.slews_s):
            for j, c in enumerate(res.loads_f):
                z, r = res.clk2q[k][i, j], ck(k, i, j)
                rows.append(dict(cell=res.cell, table=f"{res.func.edge}_edge {k}", index_1=f"{s / PS:g}", index_2=f"{c / FF:g}",
                                 zapex=f"{z / PS:.4f}", shipped=f"{r / PS:.4f}", diff=f"{z / r - 1:.5f}", unit="rel"))
    for test in ("setup", "hold"):
        tt = f"{test}_{res.func.edge}"
        for e in ("rise", "fall"):
            z = res.table(test, e)
            for i, ds in enumerate(res.cgrid.d_slews_s):
                for j, cs in enumerate(res.cgrid.clk_slews_s):
                    ref = cc(test, e, i, j)
                    rows.append(dict(cell=res.cell, table=f"{tt} {e}_constraint", index_1=f"{ds / PS:g}", index_2=f"{cs / PS:g}",
                                     zapex=f"{z[i, j] / PS:.4f}", shipped=f"{ref / PS:.4f}",
                                     diff=f"{(z[i, j] - ref) / PS:.4f}", unit="ps"))
    for level, e in (("high", "rise"), ("low", "fall")):
        z = res.mpw_values(level)
        for k, s in enumerate(res.cgrid.mpw_slews_s):
            ref = cm(e, k)
            rows.append(dict(cell=res.cell, table=f"min_pulse_width {e}_constraint", index_1=f"{s / PS:g}", index_2="",
                             zapex=f"{z[k] / PS:.4f}", shipped=f"{ref / PS:.4f}", diff=f"{(z[k] - ref) / PS:.4f}", unit="ps"))
    for pin, c in res.pin_cap.items():
        for e in ("rise", "fall"):
            r = sh["cap"][pin][e]
            rows.append(dict(cell=res.cell, table=f"{pin} {e}_capacitance", index_1="", index_2="", zapex=f"{c[e] / FF:.4f}",
                             shipped=f"{r / FF:.4f}", diff=f"{c[e] / r - 1:.5f}", unit="rel"))
    return rows


def _summary(rows: list[dict]) -> list[str]:
    """Per cell and table: entries, median |diff|, max |diff|, signed median."""
    L = ["| cell | table | n | median abs | max abs | signed median |", "| --- | --- | --- | --- | --- | --- |"]
    keys = list(dict.fromkeys((r["cell"], r["table"], r["unit"]) for r in rows))
    for cell, table, unit in keys:
        d = np.array([float(r["diff"]) for r in rows if r["cell"] == cell and r["table"] == table])
        f = (lambda x: f"{100 * x:.1f}%") if unit == "rel" else (lambda x: f"{x:.2f} ps")
        L.append(f"| {cell} | {table} | {len(d)} | {f(np.median(np.abs(d)))} | {f(np.abs(d).max())} | {f(np.median(d))} |")
    return L


def _corner_table(results: dict[str, list[FlopResult]]) -> list[str]:
    L = ["| corner | cell | clk->out cell_rise ps | cell_fall ps | setup rise ps | setup fall ps | hold rise ps | "
         "hold fall ps | mpw high ps | mpw low ps | C(clock) fF | C(data) fF | bounded by | decks |",
         "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, lst in results.items():
        for r in lst:
            f = r.func
            b = ", ".join(f"{k or 'none'} {v}" for k, v in sorted(r.bounds().items()))
            L.append(f"| {name} | {r.cell} | {_rng(r.clk2q['cell_rise'])} | {_rng(r.clk2q['cell_fall'])} | "
                     f"{_rng(r.table('setup', 'rise'))} | {_rng(r.table('setup', 'fall'))} | {_rng(r.table('hold', 'rise'))} | "
                     f"{_rng(r.table('hold', 'fall'))} | {_rng(r.mpw_values('high'))} | {_rng(r.mpw_values('low'))} | "
                     f"{r.pin_cap[f.clock]['rise'] / FF:.3f} | {r.pin_cap[f.data]['rise'] / FF:.3f} | {b} | {r.n_decks()} |")
    return L


def _ref_index(r: FlopResult) -> tuple[int, int]:
    return (min(REF_POINT[0], len(r.cgrid.d_slews_s) - 1), min(REF_POINT[1], len(r.cgrid.clk_slews_s) - 1))


def _vdd_table(results: dict[str, list[FlopResult]]) -> list[str]:
    """Setup and hold at the reference point per corner, and the ratio to the highest-VDD corner."""
    r0 = next(r for lst in results.values() for r in lst)
    i, j = _ref_index(r0)
    names = sorted((n for n in results if results[n]), key=lambda n: -results[n][0].corner.vdd_v)
    L = [f"Data slew {r0.cgrid.d_slews_s[i] / PS:g} ps, clock slew {r0.cgrid.clk_slews_s[j] / PS:g} ps; clock-to-output "
         f"at clock slew {r0.slews_s[min(3, len(r0.slews_s) - 1)] / PS:g} ps, smallest load. Values in ps; in brackets the "
         f"ratio to {names[0]} where both have the same sign and the {names[0]} value is at least 1 ps.", "",
         "| cell | corner | VDD V | setup rise | setup fall | hold rise | hold fall | clock-to-output cell_rise |",
         "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    base = {r.cell: r for r in results[names[0]]}

    def cell(v: float, b: float | None) -> str:
        ok = b is not None and abs(b) >= 1e-12 and v * b > 0
        return f"{v / PS:.1f}" + (f" ({v / b:.1f}x)" if ok else "")

    for name in names:
        for r in results[name]:
            b = base.get(r.cell)
            b = None if b is r else b
            row = [cell(r.table(t, e)[i, j], b.table(t, e)[i, j] if b else None)
                   for t, e in (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))]
            a = min(3, len(r.slews_s) - 1)
            row.append(cell(r.clk2q["cell_rise"][a, 0], b.clk2q["cell_rise"][a, 0] if b else None))
            L.append(f"| {r.cell} | {name}{' (extrapolated)' if r.corner.extrapolated else ''} | {r.corner.vdd_v:g} | "
                     + " | ".join(row) + " |")
    return L


def convergence_lines(b: Bisection, label: str) -> list[str]:
    """The trials of one bisection in order, with the bracket after each."""
    p = b.point
    L = [f"{label}: `{p.test}` capturing {p.captured} (data {p.d_edge}), data slew {p.d_slew / PS:g} ps, clock slew "
         f"{p.clk_slew / PS:g} ps; relaxed clock-to-output {b.ref_delay / PS:.3f} ps, limit {(1 + PUSHOUT) * b.ref_delay / PS:.3f} ps.", "",
         "| trial | skew ps | captured | clock-to-output ps | verdict | bracket after (fail .. pass) ps | width ps |",
         "| --- | --- | --- | --- | --- | --- | --- |"]
    lo = hi = None
    for k, t in enumerate(b.trials):
        if k == 0:
            hi = t.skew
        elif k == 1:
            lo = t.skew
        elif t.passed:
            hi = t.skew
        else:
            lo = t.skew
        what = "bracket, relaxed end" if k == 0 else "bracket, tight end" if k == 1 else f"step {k - 1}"
        br = f"{lo / PS:.3f} .. {hi / PS:.3f}" if lo is not None else f".. {hi / PS:.3f}"
        wid = f"{(hi - lo) / PS:.3f}" if lo is not None else ""
        L.append(f"| {what} | {t.skew / PS:.3f} | {'yes' if t.captured else 'no'} | "
                 f"{'' if math.isnan(t.delay) else f'{t.delay / PS:.3f}'} | {'pass' if t.passed else 'fail: ' + t.why} | {br} | {wid} |")
    L += ["", f"Converged: {p.test} = **{b.value / PS:.3f} ps** (the passing end), bracket width "
          f"{(b.hi - b.lo) / PS:.3f} ps <= max({TOL_ABS / PS:g} ps, {100 * TOL_REL:g}% of the value) = "
          f"{b.tolerance() / PS:.3f} ps; bounded by `{b.bound}`."]
    return L


def _points_at(r: FlopResult, i: int, j: int) -> list[ConstraintPoint]:
    """The four setup/hold points of a flop at one (data slew, clock slew) index."""
    out = []
    for (test, e), lst in r.constraints.items():
        for b in lst:
            if b.point.index == (i, j):
                out.append(b.point)
    return out


def experiments(r: FlopResult, jobs: int, flops: list[FlopResult]) -> tuple[list[str], dict]:
    """Measured causes at the shipped corner: internal-node capacitance sweep and capture-only criterion.
    Returns the report lines and the numbers the text quotes."""
    sh, sck, scc, _ = shipped_views(r)
    i, j = _ref_index(r)
    pts = _points_at(r, i, j)
    loads = r.loads_f
    ck = list(dict.fromkeys([(0, 0), (min(3, len(r.slews_s) - 1), min(3, len(loads) - 1)), (len(r.slews_s) - 1, len(loads) - 1)]))
    L = ["| added C per internal node fF | " + " | ".join(f"cell_rise s{a}l{b}" for a, b in ck) + " | "
         + " | ".join(f"{p.test} {p.d_edge}" for p in pts) + " |", "| --- |" + " --- |" * (len(ck) + len(pts))]
    shipped_row = [f"{sck('cell_rise', a, b) / PS:.1f}" for a, b in ck] + [f"{scc(p.test, p.d_edge, i, j) / PS:.1f}" for p in pts]
    data: dict = {"ck": ck, "clk2q": {}, "cons": {}, "shipped_clk2q": [sck("cell_rise", a, b) for a, b in ck]}
    if current_netlists() == "plain":
        L += node_cap_sweep(r, jobs, pts, ck, data) + ["| shipped | " + " | ".join(shipped_row) + " |"]
    else:   # the sweep stands for the wiring the plain netlist lacks; the extracted one carries it
        L = ["The node-capacitance sweep belongs to the plain netlists (`netlists = plain`): this library is from "
             f"{NETLIST_WORDS['extracted']}, which carry that wiring."]
    # criterion: capture only against 10 % pushout, same decks
    ctx = make_context(r.cell, r.corner, r.loads_f, r.slews_s, jobs=jobs)
    cap_only = bisect_points(ctx, pts, jobs, f"{r.cell}/capture_only", progress=False, pushout=math.inf)
    L += ["", "Criterion at the same point (ps): 10% pushout (the library) against capture only (any delay), and shipped:", "",
          "| test | 10% pushout | capture only | shipped |", "| --- | --- | --- | --- |"]
    for p, b in zip(pts, cap_only):
        lib_v = r.table(p.test, p.d_edge)[i, j]
        L.append(f"| {p.test} {p.d_edge} | {lib_v / PS:.2f} | {b.value / PS:.2f} | {scc(p.test, p.d_edge, i, j) / PS:.2f} |")
    data["capture_only"] = [(p, b.value, r.table(p.test, p.d_edge)[i, j]) for p, b in zip(pts, cap_only)]
    data["flops"] = flops
    return L, data


def node_cap_sweep(r: FlopResult, jobs: int, pts: list, ck: list, data: dict) -> list[str]:
    """The plain netlist with capacitance added on every internal node, then on the clock nets only: clock-to-output
    and the constraints at one point (what the missing wiring would do). Fills `data`; returns the table rows."""
    loads, L = r.loads_f, []
    for c in NODE_CAPS_F:
        ctx = make_context(r.cell, r.corner, r.loads_f, r.slews_s, jobs=jobs, node_cap_f=c)
        vals = [v["cell_rise"] for v, _ in run_clk2q(ctx, [(r.slews_s[a], loads[b], ctx.t_edge(loads[b]),
                                                             f"{r.cell}/nodecap{c}/clk2q{a}{b}") for a, b in ck], jobs)]
        bis = bisect_points(ctx, pts, jobs, f"{r.cell}/nodecap{c * 1e15:g}fF", progress=False)
        data["clk2q"][c], data["cons"][c] = vals, [b.value for b in bis]
        L.append(f"| {c / FF:g} | " + " | ".join(f"{v / PS:.1f}" for v in vals) + " | " + " | ".join(f"{b.value / PS:.1f}" for b in bis) + " |")
    # the clock nets only: in the layout they run across the cell to every clocked gate
    nodes = clock_nodes(load_cell(r.cell), r.func.clock)
    ctx = make_context(r.cell, r.corner, r.loads_f, r.slews_s, jobs=jobs, node_cap_f=CLOCK_NODE_CAP_F, cap_nodes=nodes)
    vals = [v["cell_rise"] for v, _ in run_clk2q(ctx, [(r.slews_s[a], loads[b], ctx.t_edge(loads[b]),
                                                         f"{r.cell}/clocknodecap/clk2q{a}{b}") for a, b in ck], jobs)]
    bis = bisect_points(ctx, pts, jobs, f"{r.cell}/clocknodecap", progress=False)
    data["clock_nodes"] = (nodes, vals, [b.value for b in bis], [f"{p.test} {p.d_edge}" for p in pts])
    L.append(f"| {CLOCK_NODE_CAP_F / FF:g} on {', '.join(nodes)} only | " + " | ".join(f"{v / PS:.1f}" for v in vals) + " | "
             + " | ".join(f"{b.value / PS:.1f}" for b in bis) + " |")
    return L


def cause_text(rows: list[dict], data: dict) -> list[str]:
    """The measured-cause bullets, every number from this run."""
    crit = max(abs(v - lib) for _, v, lib in data["capture_only"])
    common = [
        f"- Criterion: the shipped library does not state its rule; capture-only against 10% pushout moves the four "
        f"values at this point by up to {crit / PS:.2f} ps (table above).",
        "- Inputs are linear ramps; Liberate drove a `normalized_driver_waveform` (not measured separately here).",
        mpw_text(data["flops"])]
    if not data["clk2q"]:       # extracted netlists: no node-capacitance sweep
        caps = [float(x["diff"]) for x in rows if "capacitance" in x["table"]]
        return [f"- Netlist: {NETLIST_WORDS['extracted']}; the clock and data pin capacitances are "
                f"{1 + np.median(caps):.2f}x the shipped ones (median)." if caps else
                f"- Netlist: {NETLIST_WORDS['extracted']}."] + common
    z, sh = data["clk2q"], data["shipped_clk2q"]
    c_hi = max(z)
    rat = lambda k, c: z[c][k] / sh[k]
    caps = [float(x["diff"]) for x in rows if "capacitance" in x["table"]]
    moved = max(abs(a - b) for a, b in zip(data["cons"][c_hi], data["cons"][0.0]))
    cn = data["clock_nodes"]
    dlt = {name: v - b for name, v, b in zip(cn[3], cn[2], data["cons"][0.0])}
    hold_up = all(d > 0 for k, d in dlt.items() if k.startswith("hold"))
    setup_down = all(d < 0 for k, d in dlt.items() if k.startswith("setup"))
    return [
        f"- Parasitics: the kit's CDL has none; the shipped tables come from extracted netlists. Clock-to-output "
        f"cell_rise is {rat(0, 0.0):.2f}x the shipped value at the smallest slew and load and {rat(-1, 0.0):.2f}x at "
        f"the largest; with {c_hi / FF:g} fF added on every internal node these become {rat(0, c_hi):.2f}x and "
        f"{rat(-1, c_hi):.2f}x. The small-load delay is the internal stages' (clock inverters, transmission gates, "
        f"slave latch), whose wiring is missing; at large load the output stage driving the load dominates. The clock "
        f"and data pin capacitances are {1 + np.median(caps):.2f}x the shipped ones (median), the same missing wiring "
        f"at the pins.",
        f"- Setup/hold move by up to {moved / PS:.2f} ps with that added capacitance (table above). With "
        f"{CLOCK_NODE_CAP_F / FF:g} fF on the clock nets alone ({', '.join(cn[0])}), they move by "
        + ", ".join(f"{name} {(v - b) / PS:+.1f} ps" for name, v, b in zip(cn[3], cn[2], data["cons"][0.0]))
        + (": a later internal clock (clkb two inverters behind the pin) closes the master later, so hold grows "
           "and setup shrinks; the extracted clock wiring is a candidate for the gaps the uniform sweep leaves."
           if hold_up and setup_down else "."),
        *common]


def mpw_text(flops: list[FlopResult]) -> str:
    """Pulse widths: the slew-limited entries against the shipped ones, as multiples of the slew."""
    lim, free, top = [], [], []
    for r in flops:
        _, _, _, cm = shipped_views(r)
        for level, e in (("high", "rise"), ("low", "fall")):
            for k, b in enumerate(r.mpw[level]):
                s = r.cgrid.mpw_slews_s[k]
                (lim if b.slew_limited else free).append((b.value / s, cm(e, k) / s, b.value, cm(e, k)))
            top.append(cm(e, len(r.cgrid.mpw_slews_s) - 1) / r.cgrid.mpw_slews_s[-1])
    t = (f"- Pulse widths: {len(lim)} of {len(lim) + len(free)} entries are slew-limited: the shortest full-swing "
         f"linear pulse (two ramps of slew/0.8, i.e. {lim[0][0]:.2f} x slew) already passes, where the shipped values "
         f"are {min(x[1] for x in lim):.2f} .. {max(x[1] for x in lim):.2f} x slew; at the largest slew every shipped "
         f"entry is {min(top):.3f} .. {max(top):.3f} x slew, the same kind of waveform limit for Liberate's driver." if lim else "")
    if free:
        t += (f" The others (smallest slews) are {min(x[2] for x in free) / PS:.1f} .. {max(x[2] for x in free) / PS:.1f} ps "
              f"against shipped {min(x[3] for x in free) / PS:.1f} .. {max(x[3] for x in free) / PS:.1f} ps, shorter like "
              "every internal delay here.")
    return t


def step_convergence(r: FlopResult, jobs: int) -> str:
    """Max change of clock-to-output entries (3 points) and of the four constraints at REF_POINT, steps / STEP_FACTOR."""
    i, j = _ref_index(r)
    pts = _points_at(r, i, j)
    ctx = make_context(r.cell, r.corner, r.loads_f, r.slews_s, jobs=jobs, step_factor=STEP_FACTOR)
    ck = list(dict.fromkeys([(0, 0), (len(r.slews_s) // 2, len(r.loads_f) // 2), (len(r.slews_s) - 1, len(r.loads_f) - 1)]))
    out = run_clk2q(ctx, [(r.slews_s[a], r.loads_f[b], ctx.t_edge(r.loads_f[b]),
                           f"{r.cell}/stepconv/{a}{b}") for a, b in ck], jobs)
    worst = 0.0
    for (a, b), (v, _) in zip(ck, out):
        worst = max(worst, max(abs(v[k] / r.clk2q[k][a, b] - 1) for k in CLK2Q_TABLES))
    bis = bisect_points(ctx, pts, jobs, f"{r.cell}/stepconv", progress=False)
    dc = max(abs(b.value - r.table(p.test, p.d_edge)[i, j]) for p, b in zip(pts, bis))
    return (f"| {r.cell} | {r.corner.name} | {100 * worst:.3f}% | {dc / PS:.3f} ps | "
            f"{max(b.tolerance() for b in bis) / PS:.3f} ps |")


def _png(results: dict[str, list[FlopResult]], compare: str, path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.3), dpi=75)
    r = results[compare][0]
    _, sck, scc, _ = shipped_views(r)
    a = min(3, len(r.slews_s) - 1)
    axes[0].plot(np.array(r.loads_f) / FF, r.clk2q["cell_rise"][a] / PS, "o-", label=f"ZAPEX {compare}")
    axes[0].plot(np.array(r.loads_f) / FF, [sck("cell_rise", a, b) / PS for b in range(len(r.loads_f))], "s--", label="shipped")
    axes[0].set_xlabel("load (fF)")
    axes[0].set_ylabel(f"clock-to-{r.func.output} cell_rise (ps)")
    axes[0].set_title(f"{r.cell}, clock slew {r.slews_s[a] / PS:g} ps", fontsize=8)
    i = _ref_index(r)[0]
    cs = np.array(r.cgrid.clk_slews_s) / PS
    for name, lst in results.items():
        x = next((y for y in lst if y.cell == r.cell), None)
        if x is None:
            continue
        for test, m in (("setup", "o-"), ("hold", "^-")):
            axes[1].plot(cs, x.table(test, "rise")[i] / PS, m, label=f"{test} rise {name}")
    for test, m in (("setup", "o:"), ("hold", "^:")):
        axes[1].plot(cs, [scc(test, "rise", i, j) / PS for j in range(len(cs))], m, color="grey", label=f"{test} rise shipped")
    axes[1].set_xscale("log")
    axes[1].set_yscale("symlog", linthresh=10)
    axes[1].set_xlabel("clock slew (ps)")
    axes[1].set_ylabel("constraint (ps)")
    axes[1].set_title(f"data slew {r.cgrid.d_slews_s[i] / PS:g} ps", fontsize=8)
    for ax in axes:
        ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def report(results: dict[str, list[FlopResult]], corners: CornerList, jobs: int) -> None:
    """Write reports/sequential.md, its PNG and out/reports/sequential_vs_shipped.csv."""
    compare = shipped_corner("tt").name
    first = next(r for lst in results.values() for r in lst)
    L = ["# Flip-flops: clock-to-output, setup and hold by bisection, pulse widths", "",
         f"Regenerate: `{CMD}` (the flops of the corner list's `cells`, every Liberty corner). Per-entry comparison: "
         "`out/reports/sequential_vs_shipped.csv`; candidate libraries: `out/lib/candidates/<cell>__<corner>.lib`, "
         "merged into `out/lib/candidates/zapex_<corner>.lib`; a flop is written to `out/lib/zapex_<corner>.lib` "
         "(copies in `reports/lib/`) only where the kit's tables judge it within the bound (`make lib`; at corners "
         "without kit tables a flop has no independent replay yet and stays out: `reports/unmet.md`). Tool checks: "
         "`make sta` (reports/sequential_sta.md).", "",
         "## Method", "",
         "- Function from the netlist: a switch-level simulation with stored charge (src/zapex/cells/seqfunc.py) applies "
         "input sequences and finds the clock pin, the capturing edge and the output polarity; it is checked against the "
         "shipped `ff` group before any run. Liberty: `ff (IQ, IQN)` with `next_state` and `clocked_on`, output function IQ/IQN.",
         "- Clock-to-output (`decks/tran_clk2q.sp`): one initialising capture, then two captures with the data moved "
         "1.5 half-periods earlier (relaxed), so the output rises once and falls once; 10-90% linear ramps, delay 50-50%, "
         "output slew 10-90%, on the shipped delay grid (clock slew x load). The pin capacitances of clock and data are the "
         "charge their ideal sources deliver over each edge / VDD (4th slew, smallest load; ranges over the grid).",
         "- Constraints (`decks/tran_constraint.sp`): each trial starts from the state after capturing the opposite value, "
         "clock idle, solved once per data level (`decks/tran_flop_state.sp`; an idle-level pulse captures it itself), "
         "then the data edge (setup, hold) or the clock pulse (min_pulse_width) is placed at a trial skew around the test "
         "edge. Output load: the smallest delay-grid load; data x clock slews on the shipped constraint template. At 0.30 V "
         "the hold time depends on how long the data was held before the test edge (DFFHQNx1_R at tt_0p30v_25c: one "
         f"entry 21.7 ps with the master latch open 1 half-period, 15.9 ps at {SETTLE:g}, 9.0 ps at 3; at 0.70 V within "
         "0.2 ps): the trials hold it 1.5 half-periods (`zapex.cells.sequential.SETTLE`).",
         f"- **Criterion**: {criterion_text(first).split(' Entries bounded by')[0]}",
         "- A bracket whose relaxed end does not capture, or whose tight end still passes after being pushed out twice, "
         "is a failed run that names its deck; none occurred in this run (it would have stopped `make lib`).",
         "- Setup: skew = clock 50% minus data 50% (data before the clock). Hold: data 50% minus clock 50% (data after). "
         "Pulse width: 50%-50% width; the shortest pulse that still reaches both rails is the triangle of two ramps "
         "(slew/0.8), and where that already passes the entry is marked slew-limited and equals it.",
         "- Each bisection step of all grid points of a flop runs as one batch through `zapex.sim.run_jobs`.",
         "- ngspice: `chgtol=1e-16` in both decks; with the default 1e-14 C the flop decks stopped with 'timestep too small' "
         "at QN edges (0.70 V, 320 ps, 46 fF) whatever trtol, reltol, gmin or step.", "",
         "## Per corner", "", *_corner_table(results), "",
         "## Setup and hold at reduced VDD", "", *_vdd_table(results), ""]
    rows = []
    if compare in results:
        for r in results[compare]:
            rows += compare_rows(r)
        d = out_dir() / "reports"
        d.mkdir(parents=True, exist_ok=True)
        with (d / "sequential_vs_shipped.csv").open("w", newline="") as fh:
            w = csv.DictWriter(fh, CSV_COLS)
            w.writeheader()
            w.writerows(rows)
        rc = [float(x["diff"]) for x in rows if x["unit"] == "rel" and "edge" in x["table"] and "cell_" in x["table"]]
        cons = [float(x["diff"]) for x in rows if "constraint" in x["table"] and "pulse" not in x["table"]]
        L += [f"## Against the shipped SEQ tables ({compare})", ""]
        if rc and cons:
            L += [f"Clock-to-output delay as relative error (median |error| {100 * np.median(np.abs(rc)):.1f}% over {len(rc)} "
                  f"entries, signed median {100 * np.median(rc):+.1f}%); setup/hold as ZAPEX - shipped in ps (median |diff| "
                  f"{np.median(np.abs(cons)):.2f} ps over {len(cons)} entries, signed median {np.median(cons):+.2f} ps).", ""]
        else:
            L += ["The tables were built on a reduced grid; only entries on the shipped grid are compared.", ""]
        L += [
              *_summary(rows), "", "### Measured causes", "",
              f"On {first.cell if first.corner.name == compare else results[compare][0].cell}"
              + ("; the same decks with a capacitance added from every internal node (not a port) to VSS, as the "
                 "missing extracted wiring would add:" if current_netlists() == "plain" else ":"), ""]
        r0 = results[compare][0]
        lines, data = experiments(r0, jobs, results[compare])
        L += lines + [""] + cause_text([x for x in rows if x["cell"] == r0.cell], data)
        REPORTS_DIR.mkdir(parents=True, exist_ok=True)
        _png(results, compare, REPORTS_DIR / "sequential.png")
        L += ["", "![clock-to-output and constraints](sequential.png)", ""]
    # bisection convergence on one point, shown step by step
    r = first
    i, j = _ref_index(r)
    b = next(x for x in r.constraints[("setup", "rise")] if x.point.index == (i, j))
    L += ["## Bisection convergence on one point", "", *convergence_lines(b, f"{r.cell} at {r.corner.name}"), ""]
    low = [x for name, lst in results.items() for x in lst if x.cell == r.cell and x.corner.vdd_v < r.corner.vdd_v]
    if low:
        bl = next(x for x in low[-1].constraints[("setup", "rise")] if x.point.index == (i, j))
        L += [*convergence_lines(bl, f"{r.cell} at {low[-1].corner.name}"), ""]
    L += ["## Step convergence", "",
          f"Every maximum step divided by {STEP_FACTOR} (clock-to-output decks: 3 grid points, all four tables; constraints: "
          "the four setup/hold entries at the reference point, bisected again):", "",
          "| cell | corner | clock-to-output max change | constraint max change | bisection tolerance |",
          "| --- | --- | --- | --- | --- |"]
    for name, lst in results.items():
        if lst:
            L.append(step_convergence(lst[0], jobs))
    REPORTS_DIR.mkdir(parents=True, exist_ok=True)
    (REPORTS_DIR / "sequential.md").write_text("\n".join(L) + "\n")
    print(f"lib: flops reported in {REPORTS_DIR / 'sequential.md'}", flush=True)
