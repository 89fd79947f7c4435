"""Flip-flop characterisation: clock-to-output tables, setup / hold by bisection, minimum pulse widths.

A flop is its own cell kind: its function comes from the netlist (`seqfunc.flop_function`), its arcs
carry Liberty's names (`rising_edge`/`falling_edge`, `setup_*`, `hold_*`, `min_pulse_width`), and its
decks are `decks/tran_clk2q.sp` (two relaxed captures: both output edges, pin charges) and
`decks/tran_constraint.sp` (one trial capture with data or clock pulse at a trial skew).

Constraint criterion: a trial passes when the flop captures the intended value and its clock-to-output
delay is at most (1 + PUSHOUT) times the delay of the relaxed trial (the bracket's passing end). The
constraint is the smallest passing skew, bisected to max(TOL_ABS, TOL_REL * |value|) after both ends of
the bracket were checked; the failing end says which rule bounds it (`capture` or `pushout`).
Bisection steps of all grid points run together, one batch per step, through `zapex.sim.run_jobs`.
"""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable, TypeVar

import numpy as np

from ..corners import Corner
from ..kit import find_kit
from ..sim import Job, RunResult, SimulationError, render_deck, run_jobs
from .characterise import OP_RETRY_OPTIONS, op_failed, run_retrying, with_options
from .netlist import CellNetlist, load_cell, write_netlist
from .seqfunc import FlopFunction, flop_function

T = TypeVar("T")
SLEW_LO, SLEW_HI = 0.1, 0.9        # slew thresholds (fraction of VDD), as the shipped library
RELTOL = 1e-4
STEPS_PER_EDGE = 160               # clock-to-output decks: max step = expected output edge time / this
TRIAL_STEPS_PER_EDGE = 10          # constraint trials (convergence of both: reports/sequential.md). 40 before:
# DFFHQNx1_R at tt_0p70v_25c on 2 points per axis, every setup/hold/pulse width within 0.25 ps of the 40-step values
# (bisection tolerance 0.1 ps per search), at 0.42x the CPU; a trial deck at 4 ps against 1 ps: the same clock-to-QN
# to 0.01 ps in 0.23 s against 1.24 s
PUSHOUT = 0.10                     # constraint criterion: clock-to-output degrades by 10 %
TOL_ABS, TOL_REL = 0.1e-12, 0.005  # bisection stops at 0.1 ps or 0.5 % of the value
D_SLEW = 20e-12                    # data slew of the clock-to-output and pulse-width decks (data relaxed)
SETTLE = 1.5                       # a hold or active-pulse trial's data settles this many h before the test edge, as it
# did when each trial ran its own initialising capture (data moved h/2 after it, test edge 2 h after it). The hold time
# depends on this history at 0.30 V: DFFHQNx1_R at tt_0p30v_25c, hold_rise at the smallest data and largest clock slew
# 21.7 ps with the master latch open 1 h before the test edge (the earlier layout), 15.9 ps at 1.5 h, 9.0 ps at 3 h (2
# points per axis, extracted netlist; setup moved at most 2.2 ps); at tt_0p70v_25c every entry moved within 0.18 ps
MAX_WIDEN = 2                      # times a bracket's failing end is pushed further out before giving up
TESTS = ("setup", "hold")          # data constraints; each has a rise and a fall table
CLK2Q_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CLK2Q_MEASURES = ("tq1", "slew1", "tq2", "slew2", "qclk_r", "qclk_f", "qd_r", "qd_f")


class ConstraintError(SimulationError):
    """A constraint bracket that cannot be established: both ends pass, or the relaxed end fails."""


def ramp(slew: float) -> float:
    """Full-swing duration of a linear ramp whose 10-90 % time is `slew`."""
    return slew / (SLEW_HI - SLEW_LO)


def pwl(v0: float, edges: list[tuple[float, float, float]]) -> str:
    """PWL text from a start level and edges (t at 50 %, target level, full ramp), checked for overlap."""
    pts, t_prev, v = [(0.0, v0)], 0.0, v0
    for t50, v1, r in sorted(edges):
        a, b = t50 - r / 2, t50 + r / 2
        if a < t_prev - 1e-18:
            raise ValueError(f"PWL edges overlap at {t50:.4g} s (ramp {r:.3g} s, previous edge ends {t_prev:.4g} s)")
        pts += [(a, v), (b, v1)]
        t_prev, v = b, v1
    return " ".join(f"{t:.6g} {x:.6g}" for t, x in pts)


@dataclass(frozen=True)
class ConstraintGrid:
    """Index grids in SI: data (constrained pin) slews, clock (related pin) slews, pulse-width slews."""

    d_slews_s: tuple[float, ...]
    clk_slews_s: tuple[float, ...]
    mpw_slews_s: tuple[float, ...]


@dataclass
class FlopContext:
    """What every deck of one flop at one corner shares."""

    cell: str
    corner: Corner
    net: CellNetlist
    func: FlopFunction
    netlist: Path
    t_small: float = 0.0     # relaxed clock-to-output + output slew, smallest slew and load (probe)
    t_big: float = 0.0       # the same at the largest slew and load
    probe_keys: tuple[str, ...] = ()
    loads_f: tuple[float, ...] = ()
    steps: float = STEPS_PER_EDGE              # clock-to-output decks
    trial_steps: float = TRIAL_STEPS_PER_EDGE  # constraint trials
    op_level: int = 0        # operating-point options in use (run_nudged, OP_RETRY_OPTIONS)
    ic: dict[int, str] = field(default_factory=dict)   # data level at t = 0 -> `.ic` line (initial_state)
    captured_ic: dict[int, str] = field(default_factory=dict)   # the same, the level captured (captured_state)

    @property
    def vdd(self) -> float:
        return self.corner.vdd_v

    @property
    def idle(self) -> float:
        """Clock level between captures (0 for a rising-edge flop)."""
        return 0.0 if self.func.rising else self.vdd

    @property
    def active(self) -> float:
        return self.vdd - self.idle

    def out_level(self, captured: int) -> int:
        """Output logic value after capturing `captured`."""
        return 1 - captured if self.func.inverted else captured

    def t_edge(self, load: float) -> float:
        """Expected relaxed clock-to-output + output slew at a load (linear between the probes)."""
        c0, c1 = self.loads_f[0], self.loads_f[-1]
        if c1 <= c0:                     # a one-load grid: both probes sit on it
            return max(self.t_small, self.t_big)
        return self.t_small + (self.t_big - self.t_small) * max(0.0, load - c0) / (c1 - c0)

    def ports(self) -> str:
        return " ".join({"VDD": "vdd", "VSS": "vss"}.get(p, p) for p in self.net.ports)

    def job(self, template: str, label: str, measures: tuple[str, ...], d0: int, captured: bool = False,
            keep_raw: bool = False, **values) -> Job:
        """A deck of this flop; it starts at t = 0 from the operating point of its data level `d0` (`ic`) or, with
        `captured`, from the state after capturing `d0` (`captured_ic`)."""
        kit = find_kit()
        ic = self.captured_ic[d0] if captured else self.ic.get(d0, "")
        deck = render_deck(template, cell=self.cell, clock=self.func.clock, data=self.func.data, out=self.func.output,
                           vdd=f"{self.vdd:.6g}", temp_c=f"{self.corner.temp_c:g}", model_card=kit.model_card(self.corner.process),
                           netlist=self.netlist, reltol=f"{RELTOL:g}", ports=self.ports(), vmid=f"{self.vdd / 2:.6g}",
                           ic=ic, **values)
        return Job(deck, includes=(kit.model_card(self.corner.process), self.netlist), label=label, osdi=kit.osdi,
                   measures=measures, keep_raw=keep_raw)


def _tstep(t_edge: float, *ramps: float, steps: float = STEPS_PER_EDGE) -> float:
    return float(f"{max(t_edge, 0.1 * max(ramps)) / steps:.4g}")


END_OFFSETS = (0.5, 0.0, 0.25, 0.75)   # stop time past a whole number of maximum steps, tried in turn


def _tstop(t: float, tstep: float, nudge: int = 0) -> float:
    """Stop time: END_OFFSETS[nudge] of a maximum step past a whole number of them (see run_nudged)."""
    return float((np.ceil(t / tstep) + END_OFFSETS[nudge]) * tstep)


def _end_failure(err: SimulationError, job: Job) -> bool:
    """ngspice stopped with 'timestep too small' at the deck's stop time itself (every measure window done)."""
    m = re.search(r"time = ([-+0-9.eE]+), timestep", err.log_tail)
    t = re.search(r"^\.tran\s+(\S+)\s+(\S+)", job.deck, re.M)     # ngspice prints the time to 6 digits
    return ("timestep too small" in err.reason and m is not None and t is not None
            and abs(float(m.group(1)) - float(t.group(2))) <= max(float(t.group(1)), 1e-5 * float(t.group(2))))


def _with_op(job: Job, level: int) -> Job:
    """The job with the operating-point options of OP_RETRY_OPTIONS[level - 1] (level 0: unchanged). Seen:
    DFFHQNx1_R at ff_0p77v_0c, whose initial point (two latches, either state) failed gmin and source stepping
    with the defaults and the first two option sets, and converged with itl1=itl2=10000."""
    if level == 0:
        return job
    return replace(job, deck=with_options(job.deck, OP_RETRY_OPTIONS[level - 1]),
                   label=f"{job.label} (op retry {level})")


def run_nudged(build: Callable[[int, int], tuple[Job, T]], n: int, jobs: int | None,
               ctx: "FlopContext | None" = None) -> list[tuple[RunResult, T]]:
    """Run n decks made by build(i, nudge) in parallel, results in order.

    A few flop decks stop with 'timestep too small' exactly at their stop time (ngspice's last step shrinks
    to ~1e-24 s; which decks depends on where the stop time falls against the step sequence, not on the
    circuit). Such a deck is rebuilt with the next stop offset (END_OFFSETS) and run again as a new deck;
    one whose initial operating point fails is rerun with each of characterise's OP_RETRY_OPTIONS in turn
    (with `ctx`, later decks of the same flop and corner start at the level that converged);
    any other failure, or the same one at every offset, is raised with its deck.
    """
    built = [build(i, 0) for i in range(n)]
    nudge, op = [0] * n, [ctx.op_level if ctx else 0] * n
    out: list = [None] * n
    todo = list(range(n))
    while todo:
        res = run_jobs([_with_op(built[i][0], op[i]) for i in todo], jobs, strict=False)
        again = []
        for i, r in zip(todo, res):
            if isinstance(r, SimulationError):
                if _end_failure(r, built[i][0]) and nudge[i] + 1 < len(END_OFFSETS):
                    nudge[i] += 1
                    built[i] = build(i, nudge[i])
                    again.append(i)
                    continue
                if op_failed(r) and op[i] < len(OP_RETRY_OPTIONS):
                    op[i] += 1
                    again.append(i)
                    continue
                raise r
            out[i] = (r, built[i][1])
            if ctx and op[i] > ctx.op_level:   # the flop's later decks start at the level that converged
                ctx.op_level = op[i]
        todo = again
    return out


# ------------------------------------------------------------------------------- clock to output
@dataclass
class Clk2qPlan:
    """Times of one clock-to-output deck (s)."""

    t1: float
    t2: float
    job: Job


def clk2q_job(ctx: FlopContext, slew: float, load: float, t_edge: float, label: str, nudge: int = 0) -> Clk2qPlan:
    """Deck with an initialising capture and two relaxed captures: output edge 1 rises, edge 2 falls.

    `t_edge`: expected clock-to-output + output slew at this load (sets the half period and the step)."""
    rc, rd = ramp(slew), ramp(D_SLEW)
    c1 = 0 if ctx.func.inverted else 1          # captured at edge 1 -> output rises
    c2, c0 = 1 - c1, 1 - c1
    h = 3 * t_edge + rc + rd                    # half clock period
    t0 = rc + rd
    t1, t2 = t0 + 2 * h, t0 + 4 * h
    clk = [(t0, ctx.active, rc), (t0 + h, ctx.idle, rc), (t1, ctx.active, rc), (t1 + h, ctx.idle, rc),
           (t2, ctx.active, rc)]
    v = ctx.vdd
    d = [(t0 + 1.5 * h, c1 * v, rd), (t1 + 1.5 * h, c2 * v, rd)]
    tstep = _tstep(t_edge, rc, steps=ctx.steps)
    lo, hi = SLEW_LO * v, SLEW_HI * v
    # the clock's rising edge: active edges rise on a rising-edge flop, idle edges otherwise
    rise_at, fall_at = (t1, t1 + h) if ctx.func.rising else (t1 + h, t1)
    d_first_rises = c1 == 1
    d1, d2 = t0 + 1.5 * h, t1 + 1.5 * h
    d_r, d_f = (d1, d2) if d_first_rises else (d2, d1)
    job = ctx.job("tran_clk2q.sp", label, CLK2Q_MEASURES, c0, slew=f"{slew:.6g}", c_load=f"{load:.6g}",
                  clk_pwl=pwl(ctx.idle, clk), d_pwl=pwl(c0 * v, d), tstep=f"{tstep:.4g}",
                  tstop=f"{_tstop(t2 + h, tstep, nudge):.10g}", q_edge1="rise", q_edge2="fall",
                  td1=f"{t1 - rc / 2:.6g}", td2=f"{t2 - rc / 2:.6g}",
                  vfrom_1=f"{lo:.6g}", vto_1=f"{hi:.6g}", vfrom_2=f"{hi:.6g}", vto_2=f"{lo:.6g}",
                  clk_r_from=f"{rise_at - rc / 2:.6g}", clk_r_to=f"{rise_at + 0.9 * h - rc / 2:.6g}",
                  clk_f_from=f"{fall_at - rc / 2:.6g}", clk_f_to=f"{fall_at + 0.9 * h - rc / 2:.6g}",
                  d_r_from=f"{d_r - rd / 2:.6g}", d_r_to=f"{d_r + 0.5 * h - rc / 2:.6g}",
                  d_f_from=f"{d_f - rd / 2:.6g}", d_f_to=f"{d_f + 0.5 * h - rc / 2:.6g}")
    return Clk2qPlan(t1, t2, job)


def run_clk2q(ctx: FlopContext, specs: list[tuple[float, float, float, str]], jobs: int | None
              ) -> list[tuple[dict[str, float], RunResult]]:
    """Clock-to-output decks for (clock slew, load, expected edge time, label): (table values, run) each."""
    res = run_nudged(lambda i, nudge: (lambda p: (p.job, p))(clk2q_job(ctx, *specs[i], nudge=nudge)), len(specs), jobs, ctx)
    return [(clk2q_values(p, r), r) for r, p in res]


def probe_window(vdd: float) -> float:
    """Generous first-guess edge time (s): 0.7 ns at 0.7 V, x e per 0.1 V less."""
    return 0.7e-9 * math.exp((0.7 - vdd) / 0.1)


def clk2q_values(plan: Clk2qPlan, r: RunResult) -> dict[str, float]:
    """cell_rise / cell_fall / transitions (s) of one clock-to-output deck."""
    m = r.measures
    return {"cell_rise": m["tq1"] - plan.t1, "cell_fall": m["tq2"] - plan.t2,
            "rise_transition": m["slew1"], "fall_transition": m["slew2"]}


def make_context(cell: str, corner: Corner, loads_f: tuple[float, ...], slews_s: tuple[float, ...],
                 net: CellNetlist | None = None, tag: str = "", jobs: int | None = None,
                 node_cap_f: float = 0.0, step_factor: float = 1.0, cap_nodes: list[str] | None = None) -> FlopContext:
    """Function from the netlist, then two probes (smallest and largest slew/load) size every later deck.

    `node_cap_f` adds that capacitance from every internal node (or from `cap_nodes`) to VSS (the
    parasitics experiments); `step_factor` divides every maximum step (the step-convergence check).
    """
    # the node-capacitance study adds what the plain netlist lacks: it runs on the plain netlist
    net = net or load_cell(cell, netlists="plain" if node_cap_f else None)
    path = write_netlist(net, tag) if not node_cap_f else write_netlist_with_node_caps(net, node_cap_f, tag, cap_nodes)
    ctx = FlopContext(cell, corner, net, flop_function(net), path, loads_f=tuple(loads_f),
                      steps=STEPS_PER_EDGE * step_factor, trial_steps=TRIAL_STEPS_PER_EDGE * step_factor)
    ctx.ic = initial_state(ctx, jobs)
    w = probe_window(corner.vdd_v)
    lbl = f"{cell}{tag and '/' + tag}/{corner.name}"
    res = run_clk2q(ctx, [(slews_s[0], loads_f[0], w, f"{lbl}/probe_small"),
                          (slews_s[-1], loads_f[-1], w, f"{lbl}/probe_big")], jobs)
    ctx.t_small, ctx.t_big = (max(v["cell_rise"] + v["rise_transition"], v["cell_fall"] + v["fall_transition"])
                              for v, _ in res)
    ctx.probe_keys = tuple(r.key for _, r in res)
    ctx.captured_ic = captured_state(ctx, jobs)
    return ctx


def initial_state(ctx: FlopContext, jobs: int | None = None) -> dict[int, str]:
    """`.ic` lines (every netlist node and the output) of the flop's operating point at the idle clock, per data
    level: the state every deck of the corner starts from (decks/op_flop.sp). A deck's own operating point then
    converges in a few iterations: without it DFFHQNx1_R at ff_0p77v_0c needed the operating-point ladder's
    itl1=10000 (30,000 iterations, 4 s of a 5 s trial deck). Solved once per level through the cells' one retry
    ladder (zapex.cells.characterise.run_retrying); a level that fails every strategy raises with its deck."""
    kit = find_kit()
    card = kit.model_card(ctx.corner.process)
    ops = [Job(render_deck("op_flop.sp", cell=ctx.cell, clock=ctx.func.clock, data=ctx.func.data, vdd=f"{ctx.vdd:.6g}",
                           temp_c=f"{ctx.corner.temp_c:g}", model_card=card, netlist=ctx.netlist, reltol=f"{RELTOL:g}",
                           ports=ctx.ports(), clk=f"{ctx.idle:.6g}", d=f"{level * ctx.vdd:.6g}"),
               includes=(card, ctx.netlist), label=f"{ctx.cell}/{ctx.corner.name}/initial_state_d{level}", osdi=kit.osdi)
           for level in (0, 1)]
    out = {}
    for level, r in enumerate(run_retrying(ops, jobs)):
        out[level] = _ic_line(r.raw.plot(), ctx.func.output, 0)
    return out


def _ic_line(plot, out: str, k: int) -> str:
    """`.ic` of every netlist node and the output at time point `k` of a raw plot."""
    nodes = [n for n in plot.names if n.lower().startswith("v(x1.") and "#" not in n or n.lower() == f"v({out.lower()})"]
    return ".ic " + " ".join(f"{n}={float(plot[n][k]):.6g}" for n in nodes)


def captured_state(ctx: FlopContext, jobs: int | None = None) -> dict[int, str]:
    """`.ic` lines of the state after capturing each data level, clock idle, every node settled
    (decks/tran_flop_state.sp): the start of every constraint trial. Each trial deck ran this capture itself
    before its test edge (a third of its time points); run once per level here, the trials start where it ended.
    The output must sit at the captured level's rail (within 10 % of VDD), else it raises with its deck."""
    rc = ramp(D_SLEW)
    te = ctx.t_edge(ctx.loads_f[0])
    h = 3 * te + 2 * rc
    t0 = 2 * rc
    tstep = _tstep(te, rc, steps=ctx.steps)
    def build(level: int, nudge: int) -> tuple[Job, None]:
        return ctx.job("tran_flop_state.sp", f"{ctx.cell}/{ctx.corner.name}/captured_state_d{level}", (), level,
                       keep_raw=True, d=f"{level * ctx.vdd:.6g}", c_load=f"{ctx.loads_f[0]:.6g}",
                       clk_pwl=pwl(ctx.idle, [(t0, ctx.active, rc), (t0 + h, ctx.idle, rc)]), tstep=f"{tstep:.4g}",
                       tstop=f"{_tstop(t0 + 3 * h, tstep, nudge):.10g}"), None
    out = {}
    for level, (r, _) in enumerate(run_nudged(build, 2, jobs, ctx)):   # a stop-time failure moves the stop (nudge)
        p = r.raw.plot()
        v_out = float(p[f"v({ctx.func.output})"][-1])
        target = ctx.vdd * ctx.out_level(level)
        if abs(v_out - target) > 0.1 * ctx.vdd:
            raise SimulationError(r.label, f"output at {v_out:.4g} V after capturing {level}, not at {target:.4g} V",
                                  r.dir / "deck.sp", "")
        out[level] = _ic_line(p, ctx.func.output, -1)
    return out


# ------------------------------------------------------------------------------- constraint trials
@dataclass(frozen=True)
class ConstraintPoint:
    """One entry to bisect: a test at a data slew and clock slew, capturing `captured`."""

    test: str            # setup, hold, mpw_active (active-level pulse), mpw_idle (idle-level pulse)
    captured: int        # data value the test edge must capture
    d_slew: float
    clk_slew: float
    index: tuple[int, int] = (0, 0)

    @property
    def d_edge(self) -> str:
        """The constrained data transition's direction (Liberty rise_/fall_constraint of setup and hold)."""
        moves_to = self.captured if self.test == "setup" else 1 - self.captured
        return "rise" if moves_to else "fall"


@dataclass(frozen=True)
class Trial:
    """Outcome of one constraint deck."""

    skew: float
    captured: bool
    delay: float          # clock-to-output (s), nan if no output edge
    key: str
    passed: bool = False
    why: str = ""         # for a failed trial: 'capture' or 'pushout'


@dataclass
class Bisection:
    point: ConstraintPoint
    lo: float
    hi: float
    ref_delay: float = math.nan
    trials: list[Trial] = field(default_factory=list)
    widened: int = 0
    bound: str = ""               # 'capture' or 'pushout' (the rule that failed at the converged lo end)
    slew_limited: bool = False    # pulse width: the shortest full-swing pulse already passes
    done: bool = False

    @property
    def value(self) -> float:
        return self.hi

    def tolerance(self) -> float:
        return max(TOL_ABS, TOL_REL * abs(self.hi))


def initial_bracket(ctx: FlopContext, p: ConstraintPoint) -> tuple[float, float]:
    """(failing end, passing end) of the skew, from the relaxed edge time at the constraint load."""
    rc, rd = ramp(p.clk_slew), ramp(p.d_slew)
    te = ctx.t_edge(ctx.loads_f[0])
    if p.test in ("setup", "hold"):
        reach = 2 * te + 1.5 * rc + rd / 2
        return -reach, reach
    return rc, 2 * te + 2 * rc        # pulse widths: the shortest full-swing pulse is a triangle


def trial_job(ctx: FlopContext, p: ConstraintPoint, skew: float, label: str, nudge: int = 0) -> tuple[Job, float]:
    """The constraint deck of one trial and the test edge's 50 % time.

    Setup, hold and the active-level pulse start from the state after capturing the opposite value, clock idle
    (captured_state); the idle-level pulse starts from the operating point and captures the opposite value at t0,
    clock then active. h = 3 te + rc + rd separates events that must not interact, so every trial sees the same
    settled state before its test edge at tc (the data settles at least 1.5 h before a relaxed test edge)."""
    rc, rd = ramp(p.clk_slew), ramp(p.d_slew) if p.test in TESTS else ramp(D_SLEW)
    load = ctx.loads_f[0]
    te = ctx.t_edge(load)
    v, c = ctx.vdd, p.captured
    h = 3 * te + rc + rd
    t0 = rc + rd
    clk = []
    if p.test == "setup":           # data moves to c at tc - skew, never before t0 + h
        tc = t0 + h + max(skew, 0.0)
        clk += [(tc, ctx.active, rc)]
        d = [(tc - skew, c * v, rd)]
        after = max(0.0, -skew)
    elif p.test == "hold":          # data moves to c at t0 and back at tc + skew
        tc = t0 + max(SETTLE * h, 1.5 * rd - skew)
        clk += [(tc, ctx.active, rc)]
        d = [(t0, c * v, rd), (tc + skew, (1 - c) * v, rd)]
        after = max(0.0, skew)
    elif p.test == "mpw_active":    # active-level pulse of width skew starting at tc
        tc = t0 + SETTLE * h
        clk += [(tc, ctx.active, rc), (tc + skew, ctx.idle, rc)]
        d = [(t0, c * v, rd)]
        after = skew
    elif p.test == "mpw_idle":      # idle-level pulse of width skew ending at tc; data moved while active
        tc = t0 + h + skew
        clk += [(t0, ctx.active, rc), (tc - skew, ctx.idle, rc), (tc, ctx.active, rc)]
        d = [(t0 + 0.5 * h, c * v, rd)]
        after = 0.0
    else:
        raise ValueError(f"unknown constraint test '{p.test}'")
    tstep = _tstep(te, rc, rd, steps=ctx.trial_steps)
    tstop = _tstop(tc + after + h, tstep, nudge)
    out_rises = ctx.out_level(c) == 1
    # no required measures: `tq` is absent when the flop does not capture (checked in _trial)
    job = ctx.job("tran_constraint.sp", label, (), 1 - c, captured=p.test != "mpw_idle", test=p.test,
                  d_slew=f"{p.d_slew:.6g}", slew=f"{p.clk_slew:.6g}", skew=f"{skew:.6g}", c_load=f"{load:.6g}",
                  t_test=f"{tc:.6g}", clk_pwl=pwl(ctx.idle, clk), d_pwl=pwl((1 - c) * v, d), tstep=f"{tstep:.4g}",
                  tstop=f"{tstop:.10g}", q_edge="rise" if out_rises else "fall", td=f"{tc - rc / 2:.6g}",
                  t_end=f"{tstop - tstep:.10g}")
    return job, tc


def clock_nodes(net: CellNetlist, clock: str) -> list[str]:
    """Internal nodes driven from the clock pin through inverters (clkn, clkb in the kit's flops)."""
    rails = ("VDD", "VSS")
    found, todo = [], [clock]
    while todo:
        g = todo.pop()
        for n in sorted({t.drain for t in net.transistors if t.gate == g and t.source in rails} |
                        {t.source for t in net.transistors if t.gate == g and t.drain in rails}):
            pol = {t.polarity for t in net.transistors if t.gate == g and n in (t.drain, t.source)}
            if n not in rails and n not in net.ports and n not in found and pol == {"nmos", "pmos"}:
                found.append(n)
                todo.append(n)
    return found


def write_netlist_with_node_caps(net: CellNetlist, c_f: float, tag: str = "", nodes: list[str] | None = None) -> Path:
    """The ngspice netlist with `c_f` from every internal node (or from `nodes`) to VSS, under out/netlists/."""
    from ..sim.cache import out_dir
    if net.laid_out:
        raise ValueError(f"{net.name}: node capacitances are added to the plain netlist only (the extracted one has its own)")
    which = "each internal node" if nodes is None else "nodes " + " ".join(nodes)
    nodes = sorted({x for t in net.transistors for x in (t.drain, t.source, t.gate)} - set(net.ports)) if nodes is None else nodes
    caps = "".join(f"Cpx_{n} {n} VSS {c_f:.6g}\n" for n in nodes)
    text = f"* generated by zapex: {net.name} with {c_f:.3g} F on {which}\n" + net.spice().replace(".ends", caps + ".ends")
    d = out_dir() / "netlists"
    d.mkdir(parents=True, exist_ok=True)
    sel = "" if which == "each internal node" else "_" + "_".join(nodes)
    p = d / f"{net.name}__nodecap_{c_f * 1e15:g}fF{sel}{('_' + tag) if tag else ''}.sp"
    if not p.exists() or p.read_text() != text:
        p.write_text(text)
    return p


def _trial(ctx: FlopContext, p: ConstraintPoint, skew: float, tc: float, r: RunResult) -> Trial:
    """Read one trial: captured = the output crossed VDD/2 the right way and ends within 10 % of its rail."""
    target = ctx.vdd * ctx.out_level(p.captured)
    tq = r.measures.get("tq")
    ok = tq is not None and abs(r.measures["qend"] - target) < 0.1 * ctx.vdd
    return Trial(skew, ok, (tq - tc) if ok else math.nan, r.key)


def _judge(t: Trial, ref: float, pushout: float = PUSHOUT) -> Trial:
    if not t.captured:
        return Trial(t.skew, t.captured, t.delay, t.key, False, "capture")
    if t.delay > (1 + pushout) * ref:
        return Trial(t.skew, t.captured, t.delay, t.key, False, "pushout")
    return Trial(t.skew, t.captured, t.delay, t.key, True)


def _deck_path(r: RunResult) -> Path:
    return r.dir / "deck.sp"


def bisect_points(ctx: FlopContext, points: list[ConstraintPoint], jobs: int | None = None,
                  label: str = "", progress: bool = True, pushout: float = PUSHOUT) -> list[Bisection]:
    """Bisect every point's constraint; one batch of decks per step, all points in parallel.

    `pushout` is the criterion's allowed clock-to-output degradation (math.inf: capture only)."""
    t_start = time.time()
    bis = []
    for p in points:
        bis.append(Bisection(p, *initial_bracket(ctx, p)))

    def run(items: list[tuple[Bisection, float]], step: str) -> list[Trial]:
        def build(k: int, nudge: int) -> tuple[Job, float]:
            b, s = items[k]
            return trial_job(ctx, b.point, s, f"{label}/{b.point.test}{b.point.captured}"
                             f"/d{b.point.index[0]}c{b.point.index[1]}/{step}", nudge)
        res = run_nudged(build, len(items), jobs, ctx)
        for r, _ in res:
            if "qend" not in r.measures:
                raise SimulationError(r.label, "no final output value (.measure qend)", _deck_path(r), "")
        return [_trial(ctx, b.point, s, tc, r) for (b, s), (r, tc) in zip(items, res)]

    # both ends of every bracket first
    ends = run([(b, b.hi) for b in bis] + [(b, b.lo) for b in bis], "bracket")
    n = len(bis)
    for b, th, tl in zip(bis, ends[:n], ends[n:]):
        if not th.captured:
            r = f"relaxed end (skew {th.skew * 1e12:.2f} ps) does not capture"
            raise ConstraintError(f"{label}/{b.point.test}", r + (" and neither does the tight end" if not tl.captured else ""),
                                  _cache_deck(th.key), "")
        b.ref_delay = th.delay
        b.trials += [_judge(th, b.ref_delay, pushout), _judge(tl, b.ref_delay, pushout)]
    step = 0
    while True:
        # a failing end that passes is pushed out (setup/hold); a pulse that passes as a triangle is slew-limited
        todo = []
        for b in bis:
            if b.done:
                continue
            last_lo = next(t for t in reversed(b.trials) if t.skew == b.lo)
            if last_lo.passed:
                if b.point.test not in TESTS:
                    b.hi, b.slew_limited, b.done = b.lo, True, True
                    continue
                if b.widened >= MAX_WIDEN:
                    raise ConstraintError(f"{label}/{b.point.test}", f"bracket passes at both ends "
                                          f"({b.lo * 1e12:.2f} and {b.hi * 1e12:.2f} ps)", _cache_deck(last_lo.key), "")
                b.widened += 1
                b.lo, b.hi = b.lo - (b.hi - b.lo), b.lo
                todo.append((b, b.lo))
            elif b.hi - b.lo <= b.tolerance():
                b.bound, b.done = last_lo.why, True
            else:
                todo.append((b, 0.5 * (b.lo + b.hi)))
        if not todo:
            break
        step += 1
        if progress:
            left = max(math.log2(max(b.hi - b.lo, 1e-18) / b.tolerance()) for b, _ in todo)
            el = time.time() - t_start
            print(f"  {label}: bisection step {step}, {len(todo)} of {len(bis)} points open, {el:.0f} s so far, "
                  f"about {max(left, 1) * el / step:.0f} s left", flush=True)
        for (b, s), t in zip(todo, run(todo, f"s{step}")):
            t = _judge(t, b.ref_delay, pushout)
            b.trials.append(t)
            if t.passed:
                b.hi = s
            else:
                b.lo = s
    return bis


def _cache_deck(key: str) -> Path:
    from ..sim.cache import entry_dir
    return entry_dir(key) / "deck.sp"


# ------------------------------------------------------------------------------- a whole flop
@dataclass
class FlopResult:
    """Everything the Liberty writer needs for one flop at one corner (SI)."""

    cell: str
    corner: Corner
    func: FlopFunction
    slews_s: tuple[float, ...]             # clock slews of the delay tables
    loads_f: tuple[float, ...]
    clk2q: dict[str, np.ndarray]           # CLK2Q_TABLES -> [clock slew][load]
    clk2q_keys: list[list[str]]
    cgrid: ConstraintGrid
    constraints: dict[tuple[str, str], list[Bisection]]   # (test, 'rise'|'fall') -> bisections, row-major
    mpw: dict[str, list[Bisection]]        # 'high'|'low' -> per mpw slew, worst over captured value
    pin_cap: dict[str, dict[str, float]]   # pin -> rise/fall/min/max (F)
    probe_keys: tuple[str, ...] = ()
    wall_s: float = 0.0
    kind: str = "flip_flop"
    mpw_all: list[list[Bisection]] = field(default_factory=list)   # every pulse-width bisection (both values)

    def table(self, test: str, edge: str) -> np.ndarray:
        """Constraint table [data slew][clock slew] (s)."""
        b = self.constraints[(test, edge)]
        return np.array([x.value for x in b]).reshape(len(self.cgrid.d_slews_s), len(self.cgrid.clk_slews_s))

    def mpw_values(self, level: str) -> np.ndarray:
        return np.array([b.value for b in self.mpw[level]])

    def n_decks(self) -> int:
        """ngspice decks behind this result: probes, clock-to-output grid, every bisection trial."""
        return len(self.probe_keys) + sum(len(r) for r in self.clk2q_keys) + sum(
            len(b.trials) for lst in list(self.constraints.values()) + list(self.mpw_all) for b in lst)

    def bounds(self) -> dict[str, int]:
        """How many constraint entries each rule bounds ('capture', 'pushout', 'slew-limited')."""
        out: dict[str, int] = {}
        for lst in list(self.constraints.values()) + list(self.mpw.values()):
            for b in lst:
                k = "slew-limited" if b.slew_limited else b.bound
                out[k] = out.get(k, 0) + 1
        return out


def constraint_points(cg: ConstraintGrid) -> list[ConstraintPoint]:
    """Every setup/hold entry: per test, the rise and the fall table, row-major over (data slew, clock slew)."""
    pts = []
    for test in TESTS:
        for edge in ("rise", "fall"):
            for i, ds in enumerate(cg.d_slews_s):
                for j, cs in enumerate(cg.clk_slews_s):
                    # setup: data moves to the captured value; hold: away from it
                    cap = (1 if edge == "rise" else 0) if test == "setup" else (0 if edge == "rise" else 1)
                    pts.append(ConstraintPoint(test, cap, ds, cs, (i, j)))
    return pts


def mpw_points(ctx: FlopContext, cg: ConstraintGrid) -> dict[str, list[ConstraintPoint]]:
    """Pulse-width points per clock level ('high', 'low'), both captured values per slew."""
    active_high = ctx.func.rising
    out: dict[str, list[ConstraintPoint]] = {"high": [], "low": []}
    for level in ("high", "low"):
        test = "mpw_active" if (level == "high") == active_high else "mpw_idle"
        for k, s in enumerate(cg.mpw_slews_s):
            for cap in (0, 1):
                out[level].append(ConstraintPoint(test, cap, D_SLEW, s, (k, cap)))
    return out


def pin_capacitance(ctx: FlopContext, res: list[RunResult], ref: int) -> dict[str, dict[str, float]]:
    """Clock and data capacitance = charge drawn during each edge / VDD, at the `ref` deck; range over all."""
    v = ctx.vdd
    caps = {}
    for pin, r_key, f_key in ((ctx.func.clock, "qclk_r", "qclk_f"), (ctx.func.data, "qd_r", "qd_f")):
        cr = np.array([-r.measures[r_key] / v for r in res])
        cf = np.array([r.measures[f_key] / v for r in res])
        caps[pin] = {"rise": float(cr[ref]), "fall": float(cf[ref]), "min": float(min(cr.min(), cf.min())),
                     "max": float(max(cr.max(), cf.max())), "rise_min": float(cr.min()), "rise_max": float(cr.max()),
                     "fall_min": float(cf.min()), "fall_max": float(cf.max())}
    return caps


def characterise_flop(cell: str, corner: Corner, jobs: int | None = None, net: CellNetlist | None = None,
                      tag: str = "", grid=None, cgrid: ConstraintGrid | None = None, progress: bool = True
                      ) -> FlopResult:
    """Clock-to-output tables, pin capacitances, setup/hold tables and pulse widths of one flop."""
    from ..liberty.shipped_seq import constraint_grid, delay_grid
    t_start = time.time()
    grid = grid or delay_grid(cell)
    cgrid = cgrid or constraint_grid(cell)
    ctx = make_context(cell, corner, grid.loads_f, grid.slews_s, net, tag, jobs)
    lbl = f"{cell}{tag and '/' + tag}/{corner.name}"
    out = run_clk2q(ctx, [(s, c, ctx.t_edge(c), f"{lbl}/clk2q/s{i}c{j}")
                          for i, s in enumerate(grid.slews_s) for j, c in enumerate(grid.loads_f)], jobs)
    ns, nl = len(grid.slews_s), len(grid.loads_f)
    vals = [v for v, _ in out]
    res = [r for _, r in out]
    tabs = {k: np.array([v[k] for v in vals]).reshape(ns, nl) for k in CLK2Q_TABLES}
    for k, t in tabs.items():
        if not np.all(np.isfinite(t)) or np.any(t <= 0):
            raise ValueError(f"{lbl}: non-positive {k} measured")
    keys = [[res[i * nl + j].key for j in range(nl)] for i in range(ns)]
    ref = min(3, ns - 1) * nl          # 4th slew, smallest load (as the combinational pin capacitance)
    caps = pin_capacitance(ctx, res, ref)
    pts = constraint_points(cgrid)
    mp = mpw_points(ctx, cgrid)
    flat_mpw = mp["high"] + mp["low"]
    bis = bisect_points(ctx, pts + flat_mpw, jobs, lbl, progress)
    nc = len(pts)
    cons: dict[tuple[str, str], list[Bisection]] = {}
    for b in bis[:nc]:
        cons.setdefault((b.point.test, b.point.d_edge), []).append(b)
    mb = bis[nc:]
    nh = len(mp["high"])
    mpw = {}
    for level, lst in (("high", mb[:nh]), ("low", mb[nh:])):
        mpw[level] = [max(lst[2 * k], lst[2 * k + 1], key=lambda b: b.value) for k in range(len(lst) // 2)]
    return FlopResult(cell, corner, ctx.func, tuple(grid.slews_s), tuple(grid.loads_f), tabs, keys, cgrid, cons, mpw,
                      caps, ctx.probe_keys, time.time() - t_start, mpw_all=[mb])
