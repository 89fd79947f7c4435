"""The time-step budget: a cell's table entries against the same decks with a finer maximum step.

The table decks' maximum step (zapex.cells.characterise: STEPS_PER_EDGE, RAMP_SHARE, CHGTOL) is chosen by this
comparison: every entry of a cell at the product's step against the same deck at FINE_STEPS_PER_EDGE (320 steps per
edge, the step every table used before the rule; 4x finer than the product's 80). The budget per entry is the gates
step.delay, step.transition (|new - fine| / max(|fine|, 1 ps)), step.charge (pin charge, |new/fine - 1|) and step.energy (supply
charge of an edge, |new - fine| over the arc's largest |fine| of that edge: an edge whose output does not draw
from the supply has a near-zero charge, so the error is taken against the arc's peak, as shipped.power).

Pure functions on two CellResults; the runs are the caller's (`make lib` on the list's first cells at each
Liberty corner, `make steps` on every default cell at 0.70 V and 0.30 V).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

FINE_STEPS_PER_EDGE = 320     # the fine reference: the step every table used before the rule
T_FLOOR = 1e-12               # s: a delay or transition below 1 ps is judged on 0.5 % of 1 ps (5 fs). Such delays are
# 50 % crossings of a fast output edge under a slow input ramp (NAND2xp33_L pin B cell_fall at ff_0p77v_0c, 320 ps,
# 0.36 fF: 0.0698 ps), where a relative change says nothing of the step: it moved 0.4 fs there (0.60 %), and 1.1 fs
# on OAI211xp5_SL pin C at 0.70 V with 40 steps per edge
QUANTITIES = ("delay", "transition", "energy", "charge")
_TABLES = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition")}


@dataclass(frozen=True)
class StepError:
    """The largest error of one quantity over a cell, and where it is."""

    quantity: str
    value: float          # fraction
    where: str
    n: int                # entries compared
    errors: tuple[float, ...] = ()   # every entry's error (the distribution)


def _where(res, arc_tag: str, what: str, i: int, j: int) -> str:
    return f"{res.cell} {arc_tag} {what} slew {res.slews_s[i] * 1e12:.4g} ps, load {res.loads_f[j] * 1e15:.4g} fF"


def entry_errors(res, fine) -> dict[str, list[tuple[float, str]]]:
    """Every entry's error per quantity (error, where), `res` at the product's step against `fine`."""
    if [a.arc.tag for a in res.arcs] != [a.arc.tag for a in fine.arcs] or res.slews_s != fine.slews_s \
            or res.loads_f != fine.loads_f:
        raise ValueError(f"{res.cell}: the two results differ in arcs or grid; compare the same decks only")
    out: dict[str, list[tuple[float, str]]] = {q: [] for q in QUANTITIES}
    for a, b in zip(res.arcs, fine.arcs):
        tag = a.arc.tag
        for q, names in _TABLES.items():
            for k in names:
                e = np.abs(a.tables[k] - b.tables[k]) / np.maximum(np.abs(b.tables[k]), T_FLOOR)
                out[q] += [(float(e[i, j]), _where(res, tag, k, i, j)) for i, j in np.ndindex(e.shape)]
        for k, x, y in (("pin charge (input rise)", a.q_rise, b.q_rise), ("pin charge (input fall)", a.q_fall, b.q_fall)):
            e = np.abs(x / y - 1)
            out["charge"] += [(float(e[i, j]), _where(res, tag, k, i, j)) for i, j in np.ndindex(e.shape)]
        for m, edge in (("qvdd1", "input rise"), ("qvdd2", "input fall")):
            x, y = a.measures[m], b.measures[m]
            e = np.abs(x - y) / np.max(np.abs(y))
            out["energy"] += [(float(e[i, j]), _where(res, tag, f"supply charge ({edge})", i, j))
                              for i, j in np.ndindex(e.shape)]
    return out


def worst(errors: dict[str, list[tuple[float, str]]]) -> dict[str, StepError]:
    """The largest error per quantity (a NaN entry is the worst: a number that cannot be compared)."""
    out = {}
    for q, lst in errors.items():
        if not lst:
            continue
        v, w = max(lst, key=lambda t: np.inf if not np.isfinite(t[0]) else t[0])
        out[q] = StepError(q, v if np.isfinite(v) else float("nan"), w, len(lst), tuple(e for e, _ in lst))
    return out


def merge(parts: list[dict[str, StepError]]) -> dict[str, StepError]:
    """The worst per quantity over several cells (the distribution of all of them)."""
    out: dict[str, StepError] = {}
    for p in parts:
        for q, s in p.items():
            o = out.get(q)
            allv = (o.errors if o else ()) + s.errors
            bigger = o is None or not np.isfinite(s.value) or (np.isfinite(o.value) and s.value > o.value)
            best = s if bigger else o
            out[q] = StepError(q, best.value, best.where, (o.n if o else 0) + s.n, allv)
    return out


@dataclass(frozen=True)
class CellSteps:
    """One cell at one corner at the product's step against the fine one: the worst per quantity, the table
    points, and ngspice's CPU for each (0 where the cache held the runs)."""

    cell: str
    corner: str
    worst: dict[str, StepError]
    points: int
    cpu_s: float
    cpu_fine_s: float


def compare_cell(cell: str, corner, jobs: int) -> CellSteps:
    """Characterise a cell at the product's step and at FINE_STEPS_PER_EDGE and compare every entry."""
    from .characterise import characterise_cell
    c0 = _cpu()
    a = characterise_cell(cell, corner, jobs)
    c1 = _cpu()
    b = characterise_cell(cell, corner, jobs, steps_per_edge=FINE_STEPS_PER_EDGE)
    c2 = _cpu()
    return CellSteps(cell, corner.name, worst(entry_errors(a, b)), sum(x.tables["cell_rise"].size for x in a.arcs),
                     c1 - c0, c2 - c1)


def figures(scope: str, w: dict[str, StepError], fine_label: str) -> list:
    """Figures of the gates step.<quantity> for one scope (a corner, or a corner's every default cell)."""
    from ..gates.catalogue import GATES
    out = []
    for q in QUANTITIES:
        s = w.get(q)
        if s is None:
            continue
        g = GATES[f"step.{q}"]
        med = float(np.median(s.errors)) if s.errors else float("nan")
        out.append(g.figure(scope, s.value, f"{s.n} entries against {fine_label}; median {g.show(med)}, worst at "
                                            f"{s.where}"))
    return out


# ------------------------------------------------------------------------------------------- make steps
STUDY_VDDS = (0.70, 0.30)     # the two supplies: nominal and the space team's lowest Liberty corner
REPORT = "steps.md"


def _cpu() -> float:
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _hist_png(parts: dict[str, dict[str, StepError]], path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from ..gates.catalogue import GATES
    fig, axs = plt.subplots(1, len(QUANTITIES), figsize=(12, 2.8))
    for ax, q in zip(axs, QUANTITIES):
        for scope, w in parts.items():
            if q in w:
                ax.hist(100 * np.array(w[q].errors), bins=40, histtype="step", label=scope.split()[0])
        ax.axvline(100 * GATES[f"step.{q}"].limit, color="k", ls="--", lw=0.8)
        ax.set_yscale("log")
        ax.set_xlabel(f"{q} error %")
    axs[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def run(corners, jobs: int) -> None:
    """`make steps`: every combinational cell of the list on its full grid at the tt Liberty corners of 0.70 V
    and 0.30 V, at the product's step and at FINE_STEPS_PER_EDGE; the step.* figures per corner, reports/steps.md."""
    import time

    from .. import REPORTS_DIR
    from ..gates.core import record
    from .characterise import CHGTOL, RAMP_SHARE, STEPS_PER_EDGE
    from .kind import COMBINATIONAL, cell_kind
    from .netlist import NETLIST_WORDS, current_netlists
    cells = [c for c in corners.cells if cell_kind(c) == COMBINATIONAL]
    study = [c for c in corners.liberty if c.process == "tt" and round(c.vdd_v, 2) in STUDY_VDDS]
    if not study or not cells:
        raise ValueError(f"make steps: the corner list needs combinational cells and tt Liberty corners at "
                         f"{' and '.join(f'{v:.2f} V' for v in STUDY_VDDS)} (corners/default.corners has them)")
    figs, rows, merged = [], [], {}
    t0, done, total = time.time(), 0, len(study) * len(cells)
    for corner in study:
        parts = []
        for cell in cells:
            c = compare_cell(cell, corner, jobs)
            parts.append(c.worst)
            rows.append(f"| {corner.name} | {cell} | {c.points} | "
                        + " | ".join(f"{100 * c.worst[q].value:.3f}" for q in QUANTITIES)
                        + f" | {c.cpu_s / c.points:.3f} | {c.cpu_fine_s / c.points:.3f} |")
            done += 1
            el = time.time() - t0
            print(f"steps: {done}/{total} {cell} {corner.name}, {el:.0f} s so far, about {el / done * (total - done):.0f} s left",
                  flush=True)
        m = merge(parts)
        scope = f"{corner.name} every default cell"
        merged[scope] = m
        figs += figures(scope, m, f"{FINE_STEPS_PER_EDGE} steps per edge")
    _hist_png(merged, REPORTS_DIR / "steps.png")
    L = ["# Time step of the table decks against a fine one", "",
         "Regenerate: `make steps` (every combinational cell of corners/default.corners, full grid, every arc, both "
         f"edges; {NETLIST_WORDS[current_netlists()]}).", "",
         f"Rule (zapex.cells.characterise): maximum step = max(expected output edge, ramp x {RAMP_SHARE:.3g}) / "
         f"{STEPS_PER_EDGE}, chgtol {CHGTOL:g} C. Reference: the same decks at {FINE_STEPS_PER_EDGE} steps per edge. "
         "Budget (gates step.*): delay and transition 0.5 %, energy 1 % of the arc's peak supply charge, pin charge "
         "0.5 %. CPU per point is ngspice's user + system time over the points that ran (0 where the cache held them).", "",
         "| figure | bound | measured | median | verdict | worst at |", "| --- | --- | --- | --- | --- | --- |"]
    for f in figs:
        w = merged[f.scope][f.gate.name.split(".")[1]]
        L.append(f"| `{f.gate.name} {f.scope}` | {f.gate.bound} | {f.gate.show(f.measured)} | "
                 f"{f.gate.show(float(np.median(w.errors)))} | {'pass' if f.passed else 'FAIL'} | {w.where} |")
    L += ["", "![step errors](steps.png)", "",
          "| corner | cell | points | delay % | transition % | energy % | pin charge % | CPU s/point | CPU s/point (fine) |",
          "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"] + rows
    (REPORTS_DIR / REPORT).write_text("\n".join(L) + "\n")
    record("steps", corners, figs)
