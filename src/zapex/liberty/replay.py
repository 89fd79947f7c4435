"""Arc replay: a Liberty table value, as a tool reads it, against an independent ngspice run.

For one cell of a written library: every timing group, every delay/transition table, at sample points.
The library is read as tools read it: units and index grids from its header, the table value by
bilinear inter/extrapolation, the input edge that feeds each output edge from its `timing_sense`, the
side-input state from its `when` (a default arc is the worst of the netlist's sensitising states).
The reference is `decks/arc_replay.sp`: one measured input edge per deck (a rise from the DC state, a
fall after a rise, the history the table decks give their two edges), the output's direction measured,
not assumed, its own fine step (STEPS_PER_EDGE_REPLAY per output edge, 4x the table decks' 80), window and
step planned from a generous first run (never from the library under test). A table value whose relative error exceeds the tolerance is a finding.

Tolerance: NOISE_FACTOR x the largest entry-wise numerical noise measured for the table decks at the
corner (change under the step study's fine step, 320 per edge, zapex.cells.step_study; `tolerance`). `make verify` also runs it between index
points, where the bound is the issue's 5 % for points the tables never saw.
"""
from __future__ import annotations

import csv
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import REPO_ROOT
from ..cells import characterise as ch
from ..cells.function import state_arcs
from ..cells.netlist import CellNetlist, load_cell, write_netlist
from ..corners import Corner
from ..kit import find_kit
from ..sim import Job, SimulationError, render_deck
from ..sim.refine import MEAS_DIGITS_POWER_UP, power_up_settle, run_refining, source_level
from .parser import Group, LibertyError, read_liberty
from ..gates.catalogue import GATES

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
NOISE_CSV = REPO_ROOT / "reports" / "golden" / "noise.csv"
NOISE_FACTOR = 10
STEPS_PER_EDGE_REPLAY = 320    # the replay's maximum step = max(output edge, ramp/10) / this: 4x the table decks' 80,
# the step study's fine reference, with the default charge tolerance (the table decks' chgtol is not the replay's).
# Against 1280 (before) on 360 replayed edges of five default cells (every state arc, both edges, 3 slews x 3 loads):
# delay within 0.084 %, transition 0.051 % at tt_0p70v_25c; 0.164 % and 0.188 % at tt_0p30v_25c (extracted netlists),
# under a tenth of the replay's tolerance there (1.2 % and 2.4 %). CPU with PLAN_STEPS_MAX: 0.28x at 0.70 V, 0.10x at 0.30 V
PLAN_STEPS_MAX = 4000          # the planning pass's step is ramp/10 but never below its window / this: tied to a fast
# ramp alone it took ~10^5 steps over the 0.30 V window (109 ns), about 39 of the 50 CPU-min of that corner's arc replay
# in a make run; its edge times only size the measuring pass's window (6x the edge) and step
OFF_GRID_BOUND = GATES["replay.off_grid"].limit   # worst error over points the tables never saw (zapex.gates)
MEASURES = ("tin", "tmid", "tlo", "thi", "vinit", "vfinal")


GOLDEN_CORNER = "tt_0p70v_25c"   # the corner of reports/golden/noise.csv


@lru_cache(maxsize=None)
def tolerance(corner: str = GOLDEN_CORNER) -> float:
    """NOISE_FACTOR x the largest measured numerical noise of a table entry at `corner`: reports/golden/noise.csv
    (NAND2xp33_L, every entry, 320 steps per edge) at the golden corner; elsewhere the step-convergence check of
    `make lib` (out/reports/step_convergence.csv, full grids of the list's first cells, 320 steps per edge)."""
    if corner == GOLDEN_CORNER:
        with NOISE_CSV.open() as fh:
            return NOISE_FACTOR * max(float(r["max_abs_change"]) for r in csv.DictReader(fh))
    from ..sim.cache import out_dir
    p = out_dir() / "reports" / "step_convergence.csv"
    rows = [r for r in csv.DictReader(p.open())] if p.is_file() else []
    vals = [float(r["max_change"]) for r in rows if r["corner"] == corner]
    if not vals:
        raise FileNotFoundError(f"no measured step noise for {corner} in {p}: run `make lib` (it measures it)")
    return NOISE_FACTOR * max(vals)


# ------------------------------------------------------------------ the library as a tool reads it
_PRE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def time_scale(lib: Group) -> float:
    """Seconds per library time unit (time_unit : "1ps")."""
    m = re.fullmatch(r"\s*([\d.]*)\s*([fpnum]?)s\s*", lib.attrs.get("time_unit", "1ns").strip('"'))
    if not m:
        raise LibertyError(f"time_unit '{lib.attrs.get('time_unit')}' not understood")
    return float(m.group(1) or 1) * _PRE[m.group(2)]


def cap_scale(lib: Group) -> float:
    """Farads per library capacitance unit (capacitive_load_unit (1, ff))."""
    n, u = lib.complex["capacitive_load_unit"][0]
    return float(n) * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}[u.strip().lower()]


def bilinear(x: np.ndarray, y: np.ndarray, z: np.ndarray, xv: float, yv: float) -> float:
    """NLDM lookup: bilinear inside the index, linear extrapolation from the end intervals outside."""
    def seg(idx, v):
        k = int(np.clip(np.searchsorted(idx, v) - 1, 0, len(idx) - 2))
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    if len(x) == 1 or len(y) == 1:
        raise LibertyError("1-point index: not a 2-D NLDM table")
    i, fx = seg(x, xv)
    j, fy = seg(y, yv)
    return float((1 - fx) * (1 - fy) * z[i, j] + fx * (1 - fy) * z[i + 1, j]
                 + (1 - fx) * fy * z[i, j + 1] + fx * fy * z[i + 1, j + 1])


@dataclass(frozen=True)
class LibArc:
    """One timing group of a library, in SI: tables[name] = (slews s, loads F, values s)."""

    cell: str
    pin: str
    related_pin: str
    timing_sense: str
    when: str
    tables: dict

    @property
    def label(self) -> str:
        return f"{self.cell} {self.related_pin}->{self.pin}" + (f" when {self.when}" if self.when else "")


def lib_arcs(path: Path, cell: str) -> list[LibArc]:
    """Timing groups of `cell` in a Liberty file, indices from the header templates, all in SI."""
    lib = read_liberty(path)
    ts, cs = time_scale(lib), cap_scale(lib)
    tmpl = {t.name: t for t in lib.find("lu_table_template")}
    out = []
    for pin in lib.get("cell", cell).find("pin"):
        for t in pin.find("timing"):
            tabs = {}
            for k in TABLES:
                for g in t.find(k):
                    src_i1 = g if "index_1" in g.complex else tmpl[g.name]
                    src_i2 = g if "index_2" in g.complex else tmpl[g.name]
                    if tmpl[g.name].attrs.get("variable_1") != "input_net_transition":
                        raise LibertyError(f"{cell}: template {g.name} is not slew x load")
                    tabs[k] = (np.array(src_i1.floats("index_1")) * ts, np.array(src_i2.floats("index_2")) * cs,
                               np.array(g.table()) * ts)
            out.append(LibArc(cell, pin.name, t.attrs["related_pin"], t.attrs.get("timing_sense", ""),
                              t.attrs.get("when", ""), tabs))
    return out


def parse_when(when: str) -> dict[str, int]:
    """'(A2 * !B1 * B2)' -> {'A2': 1, 'B1': 0, 'B2': 1} (a product of literals, as ZAPEX writes)."""
    out = {}
    for lit in re.split(r"[*&\s]+", when.replace("(", " ").replace(")", " ").strip()):
        if lit:
            out[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
    return out


def input_edges(sense: str, out_edge: str) -> tuple[str, ...]:
    """Input edges that a timing_sense says produce `out_edge`."""
    other = {"rise": "fall", "fall": "rise"}
    return {"positive_unate": (out_edge,), "negative_unate": (other[out_edge],)}.get(sense, ("rise", "fall"))


# ------------------------------------------------------------------ the SPICE reference
@dataclass(frozen=True)
class EdgeRun:
    """One replayed input edge: output direction, 50-50 delay and 10-90 transition (s)."""

    out_edge: str
    delay: float
    transition: float


def _deck(net: CellNetlist, netlist: Path, corner: Corner, pin: str, side: dict, in_edge: str, slew: float,
          load: float, t0: float, t1: float, tstop: float, tstep: float, t_pu: float = 0.0, out: str = "") -> str:
    """The arc-replay deck; t_pu > 0: every source starts at 0 V, the supply and side inputs rise over t_pu / 2
    (the power-up start of a deck whose operating point fails every option rung; the input is at 0 V already).
    The settling lasts at least the cell's slowest-point window (zapex.sim.refine.power_up_settle): NAND2xp33_L
    at 0.30 V, 25 C, A-rise delay 0.6 % short after 0.5 ns, 0.2 % after 2 ns, within 0.01 ps after 8 ns, against
    the DC start."""
    kit = find_kit()
    vdd = corner.vdd_v
    level = source_level(t_pu)
    ramp = slew / (ch.SLEW_HI - ch.SLEW_LO)
    if in_edge == "rise":       # from the DC state, like the table decks' first edge
        pwl = (0, 0, t1, 0, t1 + ramp, vdd)
    else:                       # after a rising edge at t0, like the table decks' second edge
        pwl = (0, 0, t0, 0, t0 + ramp, vdd, t1, vdd, t1 + ramp, 0)
    ports = " ".join({"VDD": "vdd", "VSS": "vss"}.get(p, p) for p in net.ports)
    sides = "\n".join(f"V{p} {p} 0 {level(vdd if v else 0)}" for p, v in sorted(side.items())) or "* no side inputs"
    return render_deck(
        "arc_replay.sp", cell=net.name, pin=pin, out=out or net.outputs[0], in_edge=in_edge, vdd=f"{vdd:.6g}",
        vdd_source=level(vdd), start_note=(f"; power-up start: every source from 0 V, supply and side inputs up by "
                                           f"{t_pu / 2:.6g} s, settled until {t_pu:.6g} s") if t_pu else "",
        temp_c=f"{corner.temp_c:g}", slew=f"{slew:.6g}", c_load=f"{load:.6g}", model_card=kit.model_card(corner.process),
        netlist=netlist, reltol=f"{ch.RELTOL:g}", pwl=" ".join(f"{x:.6g}" for x in pwl), t1=f"{t1:.6g}",
        side_sources=sides, ports=ports, tstep=f"{tstep:.4g}", tstop=f"{tstop:.10g}", tfinal=f"{tstop - 2 * tstep:.10g}", vmid=f"{vdd / 2:.6g}",
        vlo=f"{ch.SLEW_LO * vdd:.6g}", vhi=f"{ch.SLEW_HI * vdd:.6g}")


def _job(net, netlist, corner, pin, side, in_edge, slew, load, window, tstep, label, power_up: bool = False,
         out: str = "") -> Job:
    kit = find_kit()
    tstep = float(f"{tstep:.4g}")
    ramp = slew / (ch.SLEW_HI - ch.SLEW_LO)
    t_pu = power_up_settle(window, ch.probe_window(corner.vdd_v), tstep) if power_up else 0.0
    t0 = t_pu + max(ramp, 2 * tstep)   # the opposite (preconditioning) edge, then the measured one at t1
    t1 = t0 if in_edge == "rise" else t0 + ramp + window
    tstop = float(np.ceil((t1 + ramp + window) / tstep) * tstep)
    deck = _deck(net, netlist, corner, pin, side, in_edge, slew, load, t0, t1, tstop, tstep, t_pu, out)
    return Job(deck, includes=(kit.model_card(corner.process), netlist), label=label + ("/power-up" if power_up else ""),
               osdi=kit.osdi, measures=MEASURES, keep_raw=False, meas_digits=MEAS_DIGITS_POWER_UP if power_up else None)


def replay(net: CellNetlist, corner: Corner, runs: list[tuple], jobs: int | None = None, tag: str = "") -> list[EdgeRun]:
    """Replay (pin, side state, input edge, slew, load[, output]) points; two passes (plan, then measure). The output
    is the cell's first unless named (a multi-output cell's arc to its other output: FAx1 CON, HAxp5 SN)."""
    netlist = write_netlist(net, tag)
    lab = f"{net.name}{tag and '/' + tag}/{corner.name}/replay"
    w0 = ch.probe_window(corner.vdd_v)
    to = (lambda o: "".join("_to_" + x for x in o)) if len(net.outputs) > 1 else (lambda o: "")

    def first(k: int, f: int, power_up: bool = False) -> Job:
        pin, side, e, s, c, *o = runs[k]
        w = w0 * max(1.0, c / 46e-15) + s / (ch.SLEW_HI - ch.SLEW_LO)
        h = min(w / 400, max(0.1 * s / (ch.SLEW_HI - ch.SLEW_LO), w / PLAN_STEPS_MAX)) / f
        return _job(net, netlist, corner, pin, side, e, s, c, w, h, f"{lab}/{pin}{e}{to(o)}/plan",
                    power_up, *o)
    plan = run_refining(first, len(runs), jobs, power_up=lambda k: first(k, 1, True))

    def second(k: int, f: int, power_up: bool = False) -> Job:
        pin, side, e, s, c, *o = runs[k]
        m = plan[k].measures
        ramp = s / (ch.SLEW_HI - ch.SLEW_LO)
        t_out = max(abs(m["thi"] - m["tlo"]), abs(m["tmid"] - m["tin"]), 1e-13)
        t_last = max(m["tmid"], m["tlo"], m["thi"]) - m["tin"] + ramp / 2
        window = 6.0 * t_last + ramp      # also lets the preconditioning edge (up to ~3x slower) settle
        h = max(t_out, 0.1 * ramp) / (STEPS_PER_EDGE_REPLAY * f)
        return _job(net, netlist, corner, pin, side, e, s, c, window, h,
                    f"{lab}/{pin}{e}{to(o)}/s{s:.3g}c{c:.3g}", power_up, *o)
    out = []
    for r in run_refining(second, len(runs), jobs, power_up=lambda k: second(k, 1, True)):
        m = r.measures
        vdd = corner.vdd_v
        for v, what in ((m["vinit"], "before the measured edge"), (m["vfinal"], "at the end")):
            if min(abs(v), abs(v - vdd)) > 0.05 * vdd:
                raise SimulationError(r.label, f"output at {v:.4g} V {what}: not settled at a rail (window too short)",
                                      r.dir / "deck.sp", "")
        out.append(EdgeRun("rise" if m["vfinal"] > m["vinit"] else "fall", m["tmid"] - m["tin"], abs(m["thi"] - m["tlo"])))
    return out


# ------------------------------------------------------------------ library against SPICE
@dataclass(frozen=True)
class Check:
    """One table value against its replay."""

    arc: str            # LibArc.label
    related_pin: str
    when: str
    timing_sense: str
    table: str
    slew_s: float
    load_f: float
    t_lib: float
    t_spice: float
    spice_edges: str    # output edges the replayed input edges produced
    n_states: int = 1   # side-input states the value covers (> 1: a default arc, the envelope of its states)

    @property
    def envelope(self) -> bool:
        return self.n_states > 1

    @property
    def rel_err(self) -> float:
        return self.t_lib / self.t_spice - 1 if self.t_spice else float("inf")

    def __str__(self) -> str:
        return (f"{self.arc} {self.table} at {self.slew_s * 1e12:.4g} ps, {self.load_f * 1e15:.4g} fF: library "
                f"{self.t_lib * 1e12:.4g} ps, SPICE {self.t_spice * 1e12:.4g} ps ({100 * self.rel_err:+.1f} %)")


def grid_samples(slews: np.ndarray, loads: np.ndarray, off_grid: bool = False) -> list[tuple[float, float]]:
    """Sample points of a table: index points near the start, middle and end of each axis, or (off_grid)
    the geometric midpoints between those index points and their next neighbours."""
    ns, nl = len(slews), len(loads)
    picks = sorted({(min(1, ns - 1), min(1, nl - 1)), (ns // 2, nl // 2), (max(ns - 2, 0), max(nl - 2, 0))})
    if not off_grid:
        return [(float(slews[i]), float(loads[j])) for i, j in picks]
    out = []
    for i, j in picks:
        i2, j2 = min(i + 1, ns - 1), min(j + 1, nl - 1)
        i, j = (i2 - 1, j2 - 1)
        out.append((float(np.sqrt(slews[i] * slews[i2])), float(np.sqrt(loads[j] * loads[j2]))))
    return sorted(set(out))


def check_cell(lib_path: Path, cell: str, corner: Corner, net: CellNetlist | None = None, tag: str = "",
               off_grid: bool = False, jobs: int | None = None, arcs: list[LibArc] | None = None) -> list[Check]:
    """Every table of every timing group of `cell` at its sample points, against SPICE replays."""
    net = net or load_cell(cell)
    arcs = arcs if arcs is not None else lib_arcs(lib_path, cell)
    # the sensitising states of each (input, output): a multi-output cell's default arc to one output is the worst
    # of that output's states only
    sens: dict[tuple[str, str], list[dict]] = {}
    for pin, lst in state_arcs(net).items():
        for x in lst:
            sens.setdefault((pin, x.pin), []).append(dict(x.side))
    plan: dict[tuple, None] = {}
    todo = []
    for a in arcs:
        states = [parse_when(a.when)] if a.when else sens[(a.related_pin, a.pin)]
        s_idx, c_idx, _ = a.tables["cell_rise"]
        for s, c in grid_samples(s_idx, c_idx, off_grid):
            for st in states:
                for e in ("rise", "fall"):
                    key = (a.related_pin, tuple(sorted(st.items())), e, s, c, a.pin)
                    if key not in plan:
                        plan[key] = None
                        todo.append(key)
    res = dict(zip(todo, replay(net, corner, [(p, dict(st), e, s, c, o) for p, st, e, s, c, o in todo], jobs, tag)))
    out = []
    for a in arcs:
        states = [parse_when(a.when)] if a.when else sens[(a.related_pin, a.pin)]
        for k, (si, ci, z) in a.tables.items():
            o = "rise" if "rise" in k else "fall"
            for s, c in grid_samples(*a.tables["cell_rise"][:2], off_grid):
                runs = [res[(a.related_pin, tuple(sorted(st.items())), e, s, c, a.pin)]
                        for st in states for e in input_edges(a.timing_sense, o)]
                if a.timing_sense not in ("positive_unate", "negative_unate"):
                    runs = [r for r in runs if r.out_edge == o] or runs
                vals = [r.delay if k.startswith("cell") else r.transition for r in runs]
                out.append(Check(a.label, a.related_pin, a.when, a.timing_sense, k, s, c, bilinear(si, ci, z, s, c),
                                 max(vals), "/".join(sorted({r.out_edge for r in runs})), len(states)))
    return out


def failures(checks: list[Check], tol: float | None = None) -> list[Check]:
    """Checks whose |relative error| exceeds the tolerance (default: the golden corner's)."""
    tol = tolerance() if tol is None else tol
    return [c for c in checks if not abs(c.rel_err) <= tol]
