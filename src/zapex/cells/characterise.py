"""NLDM characterisation: one small ngspice deck (`decks/tran_table.sp`) per arc and table point.

Each deck drives the related pin with a rail-to-rail linear ramp lasting slew/0.8 (10-90% = the
index slew) up and then down, holds the side inputs at the arc's state and loads the output with a
capacitor; it measures both edges (delay 50%-50%, output slew 10-90%) and the charge drawn at the pin.

Time window and step: a probe deck at the grid's largest slew and load (window generous for the
corner's VDD, loose step) gives the slowest output edge T_p; every point then gets a window after
its ramp of 3 * T_p * (C + C_min) / (C_max + C_min) + ramp, and a maximum step of
max(expected edge time, ramp * RAMP_SHARE) / STEPS_PER_EDGE. A `.measure` that does not complete inside the
window is a failed run (SimulationError), never a default value.

The step rule and the charge tolerance come from the step study (`make steps`, reports/steps.md): every
default cell, full grid, both edges, at 0.70 V and 0.30 V, against the same decks at 320 steps per edge.
ngspice's truncation-error control compares a capacitor's charge error with reltol * |q| + chgtol; at the
default chgtol (1e-14 C) a cell's node charges (1e-17 to 1e-14 C) sit below it, so the control was off and
only the forced maximum step kept the edges accurate (320 steps per edge: 0.38 CPU-s per INVx1 point, and
still 1.6 % off on pin charge at 46 fF). With chgtol = 1e-18 C the control works: 80 steps per edge and a
slow-ramp floor of ramp/10 hold every entry within the budget (zapex.cells.step_study), on the plain and on the
extracted netlists, at 0.36x the CPU per point of 320 steps per edge (reports/bench.md). Tried and refused: 40 steps
per output edge with the ramp floor at ramp/800 (0.30 V: XOR2xp5_L fall_transition 0.64 % off), trtol = 7 (0.30 V:
transitions up to 0.87 % off).

"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..corners import Corner
from ..kit import find_kit
from ..sim import Job, RunResult, SimulationError, render_deck, run_jobs
from .function import Arc, liberty_arcs, state_arcs
from .netlist import CellNetlist, load_cell, write_netlist

SLEW_LO, SLEW_HI = 0.1, 0.9          # slew thresholds (fraction of VDD), as the shipped library
STEPS_PER_EDGE = 80                   # max step = edge time / this (the step study, reports/steps.md): at 40 the
# worst entries were 0.63 % (OAI211xp5_SL pin C cell_fall, 320 ps, 0.72 fF) and 0.64 % (XOR2xp5_L fall_transition at
# 0.30 V, 2.5 ns, 2.88 fF), at 60 0.53 % (XOR2xp5_L fall_transition at 0.30 V, 1.25 ns, 1.44 fF: the probe-scaled
# edge time overstates a small-load edge that follows a slow ramp), past the 0.5 % budget
RAMP_SHARE = 1 / 10                   # a slow ramp bounds the step from below at this share of its length: the
# truncation-error control (chgtol below) shortens the step on a fast output edge under a slow ramp by itself.
# Measured against max(edge, ramp/40)/320 steps on every default cell, full grid, 0.70 V and 0.30 V: at 1/10 the
# worst delay 0.24 % (NOR3xp33_SL pin B cell_fall, 320 ps, 0.18 fF), transition 0.38 %, at 0.74x the CPU of 1/40;
# at 1/5 1.1 % (NOR3xp33_SL pin B cell_fall, 320 ps, 0.11 fF), at 2/5 3.7 % (NAND2xp33_L pin B cell_fall, 320 ps, 0.18 fF)
CHGTOL = 1e-18                        # C: lets the truncation-error control see the cell's charges (above)
GUARD = 1 / 200                       # a PWL point this share of the ramp after each ramp corner (input_pwl)
START_SHARE = 1 / 10                  # the first edge starts this share of its ramp after t = 0, whatever the step:
# a start at 2 x the maximum step moved the edge with the step, and with it the pin charge of INVx1_R at 0.30 V, 5 ps,
# 23 fF by 0.6 % between 40 and 320 steps per edge. At one ramp in (before) the deck idled a ramp at the slow-ramp
# step floor: every default cell, extracted netlists, full grid, 320 steps per edge, 1/10 against one ramp moved no
# delay by more than 0.002 % (0.006 % at tt_0p30v_25c), transition 0.005 % (0.020 %), pin charge 0.024 % (0.056 %),
# internal energy 0.08 % (0.28 %) of the arc's peak at tt_0p70v_25c, at 0.76x the CPU per point at 80 steps per edge;
# the step budget holds at both corners (reports/steps.md). A shorter settling after the second edge (3 edge times +
# ramp/4, not + ramp) saved no CPU and moved pin charge by 0.32 %: refused
RELTOL = 1e-4
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
MEASURES = ("delay1", "slew1", "delay2", "slew2", "qin1", "qin2")
# supply charge per edge window and the rest current before/between/after the edges (zapex.cells.power)
POWER_MEASURES = ("qvdd1", "qvdd2", "ivdd0", "ivdd1", "ivdd2", "tw1", "tw2")


@dataclass
class ArcTables:
    """Tables of one state arc (SI: seconds), indexed [slew][load], plus per-entry cache keys."""

    arc: Arc
    tables: dict[str, np.ndarray]
    keys: list[list[str]]
    q_rise: np.ndarray      # charge into the pin during its rising edge (C), per point
    q_fall: np.ndarray
    measures: dict[str, np.ndarray] = field(default_factory=dict)  # every .measure, [slew][load] (power)


@dataclass
class CellResult:
    cell: str
    corner: Corner
    slews_s: tuple[float, ...]
    loads_f: tuple[float, ...]
    arcs: list[ArcTables]
    pin_cap: dict[str, dict[str, float]] = field(default_factory=dict)  # pin -> rise/fall/min/max (F)
    probe_keys: dict[str, str] = field(default_factory=dict)
    wall_s: float = 0.0   # wall time of the characterisation (for the build notes)
    grid_note: str = ""   # how the index grid was made (zapex.liberty.grid; written in the Liberty header)
    leakage: list = field(default_factory=list)   # zapex.cells.power.LeakageState per input vector
    step_retries: list[str] = field(default_factory=list)   # points re-run with a finer max step

    def liberty_arcs(self, net: CellNetlist) -> list[tuple[Arc, dict[str, np.ndarray]]]:
        """Arcs to write: `when` arcs and default arcs (entry-wise max over their states)."""
        by_tag = {a.arc.tag: a for a in self.arcs}
        out = []
        for arc, sources in liberty_arcs(net):
            tabs = [by_tag[s.tag].tables for s in sources]
            out.append((arc, {t: np.maximum.reduce([x[t] for x in tabs]) for t in TABLES}))
        return out


@dataclass(frozen=True)
class ModelSet:
    """The model card a deck includes and the OSDI module it loads: the kit's BSIM-CMG unless another
    set (e.g. the ACMX card of zapex.devices.card.model_set) is passed to `characterise_cell`."""

    card: Path
    osdi: Path | None


def kit_models(process: str) -> ModelSet:
    """The kit's model card of a process with the BSIM-CMG OSDI."""
    kit = find_kit()
    return ModelSet(kit.model_card(process), kit.osdi)


def _grid(cell: str, corner: Corner, jobs: int | None = None):
    from ..liberty.grid import cell_grid  # the one grid rule (shipped points, extended; see liberty.grid)
    return cell_grid(cell, corner, jobs)


def _nodeset(net: CellNetlist, arc: Arc, vdd: float) -> str:
    """`.nodeset` of every stage node at its logic level for the deck's t=0 state (related pin low): a
    starting point for the initial operating point on retries (the solution itself is unchanged)."""
    from .function import stage_nodes, switch_eval
    state = {**dict(arc.side), arc.related_pin: 0}
    sets = [f"v({n if n in net.ports else 'x1.' + n})={vdd * switch_eval(net, state, n):.6g}" for n in stage_nodes(net)]
    return "\n.nodeset " + " ".join(sets) if sets else ""


def _side_sources(arc: Arc, vdd: float) -> str:
    return "\n".join(f"V{p} {p} 0 {vdd if v else 0}" for p, v in arc.side) or "* no side inputs"


def input_pwl(t1: float, t2: float, ramp: float, vdd: float) -> str:
    """The related pin's source: a rise at t1 and a fall at t2, each a linear ramp of `ramp`, with one more PWL point
    GUARD x ramp after each corner, on the same line. The current into the pin jumps at a corner (C dV/dt starts or
    stops); ngspice lands a step on every PWL point, so the guard point bounds the step that straddles the jump,
    and the trapezoid of `.measure integ` over it. Without it the pin charge of AOI22xp5_R at 0.30 V, 5 ps, 23 fF
    was 1.3 % low at 40 steps per edge (one 480 ps step after the corner); with it, 0.02 % (same CPU)."""
    d = GUARD * ramp
    pts = [(0.0, 0.0), (t1, 0.0), (t1 + d, GUARD * vdd), (t1 + ramp, vdd), (t1 + ramp + d, vdd),
           (t2, vdd), (t2 + d, (1 - GUARD) * vdd), (t2 + ramp, 0.0), (t2 + ramp + d, 0.0)]
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in pts) + ")"


def _deck(net: CellNetlist, netlist: Path, corner: Corner, arc: Arc, slew: float, load: float,
          window: float, tstep: float, models: ModelSet | None = None, op_options: str = "") -> str:
    """Render one table-point deck."""
    models = models or kit_models(corner.process)
    vdd = corner.vdd_v
    ramp = slew / (SLEW_HI - SLEW_LO)
    # the first edge starts a share of the ramp in, whatever the step (START_SHARE)
    t1 = START_SHARE * ramp
    t1e = t1 + ramp
    t2 = t1e + window
    t2e = t2 + ramp
    tq2 = t2e + window
    # End past the last measure window, on a whole number of maximum steps: a stop time a sliver
    # beyond the last step made ngspice fail with "timestep too small" at tstop (BUFx4, 0.70 V).
    tstep = float(f"{tstep:.4g}")
    tstop = float(np.ceil((tq2 + 0.05 * window) / tstep) * tstep)
    pos = arc.timing_sense == "positive_unate"
    e1, e2 = ("rise", "fall") if pos else ("fall", "rise")
    lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
    ports = " ".join({"VDD": "vdd", "VSS": "vss"}.get(p, p) for p in net.ports)
    return render_deck(
        "tran_table.sp", cell=net.name, pin=arc.related_pin, out=arc.pin, arc=arc.tag, vdd=f"{vdd:.6g}",
        temp_c=f"{corner.temp_c:g}", slew=f"{slew:.6g}", c_load=f"{load:.6g}", model_card=models.card,
        netlist=netlist, reltol=f"{RELTOL:g}{op_options}", chgtol=f"{CHGTOL:g}", t1=f"{t1:.6g}", t2=f"{t2:.6g}",
        vin_pwl=input_pwl(float(f"{t1:.6g}"), float(f"{t2:.6g}"), ramp, vdd),   # the edges where the measures say
        tstop=f"{tstop:.10g}", tq2=f"{tq2:.6g}", tstep=f"{tstep:.4g}", side_sources=_side_sources(arc, vdd) + (_nodeset(net, arc, vdd) if op_options else ""), ports=ports,
        vmid=f"{vdd / 2:.6g}", out_edge1=e1, out_edge2=e2,
        vfrom_1=f"{(lo if e1 == 'rise' else hi):.6g}", vto_1=f"{(hi if e1 == 'rise' else lo):.6g}",
        vfrom_2=f"{(lo if e2 == 'rise' else hi):.6g}", vto_2=f"{(hi if e2 == 'rise' else lo):.6g}")


# Retries help the initial operating point only (transient accuracy untouched): more iterations and a
# `.nodeset` of the stage nodes at their logic levels (A2O1A1O1Ixp25, AO32x2 probes failed their initial
# timepoint without them).
# vntol 1e-5 V (default 1e-6; 3e-5 of the 0.35 V delay threshold) let AO333x1's probe past its initial
# timepoint where iterations and the nodeset alone did not.
RETRY_OP_OPTIONS = " itl1=1000 gminsteps=20 vntol=1e-5"


def _job(net, netlist, corner, arc, slew, load, window, tstep, label, op_options: str = "",
         models: ModelSet | None = None) -> Job:
    models = models or kit_models(corner.process)
    return Job(_deck(net, netlist, corner, arc, slew, load, window, tstep, models, op_options),
               includes=(models.card, netlist), label=label, osdi=models.osdi,
               measures=MEASURES + POWER_MEASURES, keep_raw=False)


def probe_window(vdd: float) -> float:
    """Generous first-guess window (s) for the slowest point: 2 ns at 0.7 V, x e per 0.1 V less."""
    return 2e-9 * float(np.exp((0.7 - vdd) / 0.1))


def probe(net: CellNetlist, netlist: Path, corner: Corner, arc: Arc, n_jobs: int | None = None,
          grid=None) -> tuple[float, str]:
    """Slowest output edge time (delay + slew, s) of an arc at the grid's largest slew and load."""
    grid = grid or _grid(net.name, corner, n_jobs)
    w = probe_window(corner.vdd_v)
    job = _job(net, netlist, corner, arc, grid.slews_s[-1], grid.loads_f[-1], w, w / 400,
               f"{net.name}/{corner.name}/{arc.tag}/probe")
    r = run_jobs([job], 1)[0]
    t = max(r.measures["delay1"] + r.measures["slew1"], r.measures["delay2"] + r.measures["slew2"])
    return t, r.key


def point_plan(t_probe: float, slew: float, load: float, loads: tuple[float, ...],
               steps_per_edge: float = STEPS_PER_EDGE) -> tuple[float, float]:
    """(window after the ramp, max step) for one point from the probe's slowest edge time."""
    # c0 stands for the cell's own output capacitance: the smallest load of a 64x shipped-style grid;
    # points extended below it (zapex.liberty.grid) are planned like it (their edge is mostly intrinsic)
    c0 = max(loads[0], loads[-1] / 64)
    t_edge = t_probe * (max(load, c0) + c0) / (loads[-1] + c0)
    ramp = slew / (SLEW_HI - SLEW_LO)
    window = 3.0 * t_edge + ramp
    # the output edge lasts about t_edge, and at least ~0.1 of a slow input ramp. The step is not
    # tied to a fast input ramp: its corners are PWL breakpoints that ngspice steps onto anyway,
    # and tying it made 0.30 V decks take ~10^5 steps (AOI22: 150 s -> 22 s for the full table).
    # Below c0 the edge keeps shrinking while the window must not: its part of the step shrinks with the
    # load, to 1/4 at most (INVx1 0.30 V, 5 ps, 0.069 fF: 1.9 % -> 0.13 % off a 16x finer step).
    fine = max(load / c0, 0.25) if load < c0 else 1.0
    return window, max(fine * t_edge, RAMP_SHARE * ramp) / steps_per_edge


def table_jobs(cell: str, corner: Corner, arc: Arc, net: CellNetlist | None = None, tag: str = "",
               steps_per_edge: float = STEPS_PER_EDGE, n_jobs: int | None = None, grid=None,
               ) -> list[Job]:
    """The 7x7 decks of one state arc (row-major: slew index, then load index). Runs the probe first."""
    net = net or load_cell(cell)
    netlist = write_netlist(net, tag)
    grid = grid or _grid(cell, corner, n_jobs)
    t_probe, _ = probe(net, netlist, corner, arc, n_jobs, grid)
    jobs = []
    for i, s in enumerate(grid.slews_s):
        for j, c in enumerate(grid.loads_f):
            w, h = point_plan(t_probe, s, c, grid.loads_f, steps_per_edge)
            jobs.append(_job(net, netlist, corner, arc, s, c, w, h, f"{cell}{tag and '/' + tag}/{corner.name}/{arc.tag}/s{i}c{j}"))
    return jobs


def _arc_tables(arc: Arc, results: list[RunResult], ns: int, nl: int) -> ArcTables:
    m = {k: np.array([r.measures[k] for r in results]).reshape(ns, nl) for k in MEASURES + POWER_MEASURES
         if all(k in r.measures for r in results)}
    pos = arc.timing_sense == "positive_unate"
    # edge 1 = input rise, edge 2 = input fall
    rise_d, rise_s, fall_d, fall_s = ((m["delay1"], m["slew1"], m["delay2"], m["slew2"]) if pos
                                      else (m["delay2"], m["slew2"], m["delay1"], m["slew1"]))
    tabs = {"cell_rise": rise_d, "rise_transition": rise_s, "cell_fall": fall_d, "fall_transition": fall_s}
    for k, v in tabs.items():
        if not np.all(np.isfinite(v)) or np.any(v <= 0) and k.endswith("transition"):
            raise ValueError(f"{arc.tag}: non-positive {k} measured")
    keys = [[results[i * nl + j].key for j in range(nl)] for i in range(ns)]
    return ArcTables(arc, tabs, keys, -m["qin1"], m["qin2"], m)


def characterise_cell(cell: str, corner: Corner, jobs: int | None = None, net: CellNetlist | None = None,
                      tag: str = "", steps_per_edge: float = STEPS_PER_EDGE, grid=None,
                      models: ModelSet | None = None) -> CellResult:
    """All state arcs of a cell at a corner: tables, pin capacitances. Fails loudly on any failed run.

    `models` substitutes the model card and OSDI (default: the kit's BSIM-CMG for the corner's process).
    """
    net = net or load_cell(cell)
    grid = grid or _grid(cell, corner, jobs)
    netlist = write_netlist(net, tag)
    arcs = [a for lst in state_arcs(net).values() for a in lst]
    # probes of all arcs in parallel, then all table decks in one pool
    pres = run_probes(net, netlist, corner, arcs, grid, jobs, f"{cell}{tag and '/' + tag}/{corner.name}", models)
    points, probe_keys = [], {}
    for a, r in zip(arcs, pres):
        t_probe = max(r.measures["delay1"] + r.measures["slew1"], r.measures["delay2"] + r.measures["slew2"])
        probe_keys[a.tag] = r.key
        for i, s in enumerate(grid.slews_s):
            for j, c in enumerate(grid.loads_f):
                win, h = point_plan(t_probe, s, c, grid.loads_f, steps_per_edge)
                points.append((a, s, c, win, h, f"{cell}{tag and '/' + tag}/{corner.name}/{a.tag}/s{i}c{j}"))
    res, retried = run_points(net, netlist, corner, points, jobs, models)
    ns, nl = len(grid.slews_s), len(grid.loads_f)
    n = ns * nl
    tabs = [_arc_tables(a, res[k * n:(k + 1) * n], ns, nl) for k, a in enumerate(arcs)]
    out = CellResult(cell, corner, tuple(grid.slews_s), tuple(grid.loads_f), tabs, probe_keys=probe_keys,
                     grid_note=getattr(grid, "note", ""), step_retries=retried)
    out.pin_cap = pin_capacitance(tabs, corner.vdd_v)
    return out


def run_probes(net: CellNetlist, netlist: Path, corner: Corner, arcs: list[Arc], grid, jobs: int | None,
               prefix: str, models: ModelSet | None = None) -> list[RunResult]:
    """Probe decks of every arc (largest slew and load). A probe whose output edge does not finish in
    the first-guess window (AND5x1's 369 fF load; cold low-VDD corners on the ACMX card) is re-run with
    the window x10, x100, x1000; one that stops
    with "timestep too small" with the step / 2, / 4; one that runs out of time (OA222x2_L: its initial
    operating point came out at 4e20 A and the run crawled) again with the operating-point help of
    RETRY_OP_OPTIONS and the nodeset. Any other or persisting failure raises."""
    w = probe_window(corner.vdd_v)
    plan = [(w, w / 400, "")] * len(arcs)
    mk = lambda k: _job(net, netlist, corner, arcs[k], grid.slews_s[-1], grid.loads_f[-1], plan[k][0], plan[k][1],
                        f"{prefix}/{arcs[k].tag}/probe", plan[k][2], models)
    res = run_jobs([mk(k) for k in range(len(arcs))], jobs, strict=False)
    for _ in range(3):
        bad = []
        for k, r in enumerate(res):
            if isinstance(r, SimulationError):
                if r.reason.startswith(".measure failed"):
                    plan[k] = (plan[k][0] * 10, plan[k][1] * 10, RETRY_OP_OPTIONS)
                elif "timestep too small" in r.reason:
                    plan[k] = (plan[k][0], plan[k][1] / 2, RETRY_OP_OPTIONS)
                elif "did not finish" in r.reason:   # crawling from a non-physical initial point
                    plan[k] = (plan[k][0], plan[k][1], RETRY_OP_OPTIONS)
                else:
                    continue
                bad.append(k)
        if not bad:
            break
        for k, r in zip(bad, run_jobs([mk(k) for k in bad], jobs, strict=False)):
            res[k] = r
    res = last_resort(res, mk, jobs)
    errs = [r for r in res if isinstance(r, SimulationError)]
    if errs:
        raise errs[0]
    return res


RETRIES = 3   # a failed table point is re-run at most this many times, each with a new plan (run_points)


def run_points(net: CellNetlist, netlist: Path, corner: Corner, points: list, jobs: int | None,
               models: ModelSet | None = None) -> tuple[list[RunResult], list[str]]:
    """Run table points (arc, slew, load, window, max step, label); results in order, labels retried.

    Two failures have a known numerical cause and are re-run (each retry also gives the initial
    operating point more iterations, RETRY_OP_OPTIONS): "timestep too small" (gear at a fast ramp's
    corner, AOI33xp33 5-10 ps slews at the largest loads) with the max step / 2, which only makes
    the point more accurate; a `.measure` that does not complete (the output edge outlasts the
    window: AO322x2 at the smallest load, where a two-stage cell's intrinsic delay beats the probe's
    load scaling) with the window x 4. Any other failure, or one that persists, raises.
    """
    plan = [tuple(p) + ("",) for p in points]
    res = run_jobs([_job(net, netlist, corner, *p, models) for p in plan], jobs, strict=False)
    retried: dict[int, str] = {}
    for _ in range(RETRIES):
        bad = []
        for k, r in enumerate(res):
            if not isinstance(r, SimulationError):
                continue
            a, s, c, w, h, label, op = plan[k]
            if "timestep too small" in r.reason:
                plan[k] = (a, s, c, w, h / 2, label, RETRY_OP_OPTIONS)
            elif r.reason.startswith(".measure failed"):
                plan[k] = (a, s, c, w * 4, h, label, RETRY_OP_OPTIONS)
            elif "did not finish" in r.reason and not op:
                plan[k] = (a, s, c, w, h, label, RETRY_OP_OPTIONS)
            else:
                continue
            bad.append(k)
        if not bad:
            break
        for k, r in zip(bad, run_jobs([_job(net, netlist, corner, *plan[k], models) for k in bad], jobs, strict=False)):
            res[k] = r
            if not isinstance(r, SimulationError):
                p0, p1 = points[k], plan[k]
                retried[k] = f"{p0[-1]} (window x {p1[3] / p0[3]:.0f}, max step / {p0[4] / p1[4]:.0f})"
    failed = [k for k, r in enumerate(res) if isinstance(r, SimulationError)]
    res = last_resort(res, lambda k: _job(net, netlist, corner, *plan[k], models), jobs)
    retried.update({k: f"{plan[k][5]} (last-resort operating point or step)" for k in failed
                    if not isinstance(res[k], SimulationError)})
    errs = [r for r in res if isinstance(r, SimulationError)]
    if errs:
        raise SimulationError(errs[0].label, errs[0].reason + (f" (and {len(errs) - 1} more failed runs)" if len(errs) > 1 else ""),
                              errs[0].deck_path, errs[0].log_tail)
    return res, list(retried.values())


CAP_REF = (3, 0)   # reference point for the pin capacitance: 4th slew index, smallest load


def pin_capacitance(tabs: list[ArcTables], vdd: float) -> dict[str, dict[str, float]]:
    """Input capacitance per pin = charge drawn during the edge / VDD; at CAP_REF, max over states."""
    caps: dict[str, dict[str, float]] = {}
    for t in tabs:
        d = caps.setdefault(t.arc.related_pin, {"rise": 0.0, "fall": 0.0, "min": np.inf, "max": 0.0})
        cr, cf = t.q_rise / vdd, t.q_fall / vdd
        ref = (min(CAP_REF[0], cr.shape[0] - 1), min(CAP_REF[1], cr.shape[1] - 1))
        d["rise"] = max(d["rise"], float(cr[ref]))
        d["fall"] = max(d["fall"], float(cf[ref]))
        d["min"] = min(d["min"], float(min(cr.min(), cf.min())))
        d["max"] = max(d["max"], float(max(cr.max(), cf.max())))
    return caps


# Operating-point strategies for the point at t = 0, tried in turn only for runs whose operating point failed
# (more Newton iterations, more gmin/source steps, more DC iterations). Seen on AOI22xp5_R at tt_0p30v_m55c:
# net29 between two off NMOS is held by leakage alone and the default strategy fails. Whatever strategy finds it,
# the point is a converged DC solution: on the first such deck the first strategy and a .nodeset of the logic
# levels gave the same delays to 1e-5.
OP_RETRY_OPTIONS = ("itl1=2000 gminsteps=100 srcsteps=100 ", "itl1=10000 itl2=10000 gminsteps=100 srcsteps=100 ",
                    "itl1=10000 itl2=10000 ")


RSHUNT_OPTION = "rshunt=1e13"   # the op ladder's last rung: 1e13 ohm from every node to ground (30 fA at 0.30 V). Seen:
# AOI22xp5_R at ss_0p30v_m55c, B1 switching with A1=A2=0, B2=1, whose nearly floating stack nodes defeat every other
# rung; on a deck that converges without it (the same cell at tt_0p30v_m55c) it moves delay by 0.03 %, slew by
# 0.003 %, pin and supply charge by 0.06 % and 0.02 %, inside the step budget
STEP_RETRY_FACTORS = (4, 16)   # a run that stops mid-transient ("timestep too small; time = ...") is rerun
# with its .tran step and maximum step divided by these in turn. Seen: XOR2xp5_L at ff_0p77v_0c (s0c0, at tstop)
# and at tt_0p30v_m55c (probe, at 0.74 ns); with the step / 4 both complete, and / 16 moves the probe's delays
# by 0.4 % (the probe only sets windows) and the table point's by 0.003 %.


def op_failed(r) -> bool:
    return isinstance(r, SimulationError) and any(
        m in r.log_tail.lower() for m in ("op failed", "stepping failed", "initial timepoint"))


def _nodeset_output(deck: str) -> str:
    """The deck with a .nodeset of the output at its logic level before the first input edge (read from the
    delay1 measure: an output that falls first starts at VDD). Seen: INVx1_L at ff_0p70v_m40c, where the operating
    point converged to a false root (v(Y) = -0.05 V with 1e11 A through the input source)."""
    import re
    m = re.search(r"^\.measure tran delay1 trig v\(\S+\) val=\S+ \w+=1 targ v\((\S+)\) val=\S+ (rise|fall)=(?:1|LAST)\b", deck, re.M)
    v = re.search(r"^VDD vdd 0 (\S+)", deck, re.M)
    if not m or not v:
        return deck
    level = v.group(1) if m.group(2) == "fall" else "0"
    return re.sub(r"^(\.tran .*)$", rf"\1\n.nodeset v({m.group(1)})={level}", deck, count=1, flags=re.M)


def _step_failed(r) -> bool:
    return isinstance(r, SimulationError) and "timestep too small; time =" in r.log_tail.lower()


def _finer(deck: str, factor: float) -> str:
    """The deck with its `.tran step stop 0 maxstep` step and maximum step divided by `factor`."""
    import re
    m = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)", deck, re.M)
    if not m:
        return deck
    return deck.replace(m.group(0), f".tran {float(m.group(1)) / factor:.4g} {m.group(2)} 0 "
                                    f"{float(m.group(3)) / factor:.4g}", 1)


def last_resort(results: list, make_job, n_jobs: int | None) -> list:
    """After the planned retries: runs still failed at their operating point or mid-transient go through
    retry_failed's ladder (make_job(k) rebuilds run k's deck as last planned)."""
    bad = [k for k, r in enumerate(results) if op_failed(r) or _step_failed(r)]
    if not bad:
        return results
    out = list(results)
    for k, r in zip(bad, retry_failed([make_job(k) for k in bad], [results[k] for k in bad], n_jobs)):
        out[k] = r
    return out


def with_options(deck: str, options: str) -> str:
    """The deck with `options` appended to its first `.option` line: appended, so that they override what the
    line already sets (ngspice keeps the last value; RETRY_OP_OPTIONS' itl1=1000 had overridden the ladder's
    itl1=10000 on AOI22xp5_R at ss_0p30v_m55c, which converges with it)."""
    import re
    return re.sub(r"^(\.option .*)$", lambda m: m.group(1).rstrip() + " " + options.strip(), deck, count=1, flags=re.M)


def run_retrying(jobs_in: list[Job], n_jobs: int | None) -> list[RunResult]:
    """Run jobs, pass failures through retry_failed's ladder, raise the first that fails every strategy."""
    res = retry_failed(jobs_in, run_jobs(jobs_in, n_jobs, strict=False), n_jobs)
    errs = [r for r in res if isinstance(r, SimulationError)]
    if errs:
        raise errs[0]
    return res


def retry_failed(jobs_in: list[Job], results: list, n_jobs: int | None) -> list:
    """Rerun failed jobs with another numerical strategy, others unchanged: an operating point at t = 0 that
    failed with each of OP_RETRY_OPTIONS in turn, then a .nodeset of the output, then that with RSHUNT_OPTION; a
    transient that stopped mid-run with each STEP_RETRY_FACTORS.
    Every failed attempt stays in out/failed/ (deck and log); a job that fails them all stays failed."""
    from dataclasses import replace
    out = list(results)
    ladder = [("op", k, op_failed, lambda d, o=o: with_options(d, o))
              for k, o in enumerate(OP_RETRY_OPTIONS)]
    ladder += [("op", len(OP_RETRY_OPTIONS), op_failed, _nodeset_output)]
    ladder += [("op", len(OP_RETRY_OPTIONS) + 1, op_failed, lambda d: with_options(_nodeset_output(d), RSHUNT_OPTION))]
    ladder += [("step", k, _step_failed, lambda d, f=f: _finer(d, f)) for k, f in enumerate(STEP_RETRY_FACTORS)]
    for kind, k, failed, change in ladder:
        bad = [i for i, r in enumerate(out) if failed(r)]
        if not bad:
            continue
        again = [replace(jobs_in[i], deck=change(jobs_in[i].deck), label=jobs_in[i].label + f" ({kind} retry {k + 1})")
                 for i in bad]
        for i, r in zip(bad, run_jobs(again, n_jobs, strict=False)):
            out[i] = r
    return out
