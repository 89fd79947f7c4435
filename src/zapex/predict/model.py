"""Arc-level prediction: C-V runs per switching stage, 4PM currents, chained stage delays.

An arc (pin, side state, input edge) switches one or more stages (BUFx4, XOR2 have an internal
stage). Each stage's delay comes from `delay.StageModel`; a later stage sees as input slew the
10-90 % transition that the integral predicts for the stage before it (step input, its own node
load). The load C_load is applied to the last stage only.
"""
from __future__ import annotations

from collections import deque
from dataclasses import dataclass, field

import numpy as np

from ..cells.netlist import CellNetlist
from ..kit import FLAVOUR_VT
from ..sim import Job, RunResult
from . import cv
from .delay import StageModel, current_curve, effective_current_delay, slew_time, stage_current
from .topology import Stage, StageEvent, arc_events
from .topology import stages as cell_stages

N_CV = 21
N_I = 41


@dataclass(frozen=True)
class ArcSpec:
    cell: str
    pin: str
    side: tuple[tuple[str, int], ...]
    input_rising: bool


def _state_volts(ev: StageEvent, net: CellNetlist, vdd: float) -> dict[str, float]:
    """Primary inputs at their final values (V)."""
    return {p: vdd * ev.after[p] for p in net.inputs}


def held_stage_outputs(net: CellNetlist, ev: StageEvent, vdd: float) -> dict[str, float]:
    """Every other stage output of the cell at the value the stage model assumes while `ev` switches (V): the
    stages before it at their final value, the stages after it at their start value (they switch later; their
    own Miller term books the coupling). The C-V decks hold these by sources: left floating, the operating point
    of a bias could converge off the circuit's branch (BUFx4_R at ff 0.77 V 0 C: Y at 0.09 V with AN at 0.04 V
    and 1e7 A through VDD, so C(AN) read 13 pF and the arc 25 ns instead of 9.5 ps)."""
    order = [s.out for s in cell_stages(net)]
    k = order.index(ev.stage.out)
    return {o: vdd * (ev.after[o] if i < k else ev.before[o]) for i, o in enumerate(order)
            if o != ev.stage.out and o not in net.inputs}


def arc_jobs(net: CellNetlist, spec: ArcSpec, vdd: float, temp_c: float, process: str = "tt") -> list[Job]:
    """The C-V jobs of every switching stage: node C(V) and trigger-to-output Miller C, every other stage
    output held (`held_stage_outputs`)."""
    jobs = []
    for ev in arc_events(net, spec.pin, dict(spec.side), spec.input_rising):
        st = {**_state_volts(ev, net, vdd), **held_stage_outputs(net, ev, vdd)}
        vb = np.linspace(0, vdd, N_CV)
        jobs.append(cv.node_cv_job(net, ev.stage.out, {k: v for k, v in st.items() if k != ev.stage.out},
                                   vdd, temp_c, vb, process))
        v0 = 0.0 if ev.rising_out else vdd
        side = {k: v for k, v in st.items() if k not in (ev.trigger, ev.stage.out)}
        jobs.append(cv.miller_job(net, ev.trigger, ev.stage.out, side, v0, vdd, temp_c,
                                  np.linspace(0, vdd, 11), process))
    return jobs


def stack_depth(stage: Stage, trigger: str, after: dict[str, int], rising_out: bool) -> int:
    """Series devices on the shortest conducting path (final state) through a trigger-gated device."""
    on = [t for t in stage.transistors if after[t.gate] == (1 if t.polarity == "nmos" else 0)]
    rail = "VDD" if rising_out else "VSS"

    def dist(a: str, goal: str) -> float:
        seen, q = {a: 0}, deque([a])
        while q:
            x = q.popleft()
            if x == goal:
                return seen[x]
            for t in on:
                for u, w in ((t.drain, t.source), (t.source, t.drain)):
                    if u == x and w not in seen and w not in (("VSS",) if rising_out else ("VDD",)):
                        seen[w] = seen[x] + 1
                        q.append(w)
        return np.inf

    best = np.inf
    for t in on:
        if t.gate != trigger:
            continue
        for a, b in ((t.drain, t.source), (t.source, t.drain)):
            best = min(best, dist(stage.out, a) + 1 + dist(b, rail))
    if not np.isfinite(best):
        raise ValueError(f"no conducting path through {trigger} in stage {stage.out}")
    return int(best)


@dataclass
class StagePrediction:
    event: StageEvent
    model: StageModel
    cv_key: str
    cm_key: str
    depth: int
    trigger_nfin: int
    polarity: str


@dataclass
class ArcModel:
    cell: str
    spec: ArcSpec
    vdd: float
    temp_c: float
    stages: list[StagePrediction]
    param_keys: dict[str, str] = field(default_factory=dict)

    @property
    def out_rising(self) -> bool:
        return self.stages[-1].event.rising_out

    def keys(self) -> list[str]:
        return [k for s in self.stages for k in (s.cv_key, s.cm_key)]

    def delay(self, slew: float, c_load: float) -> float:
        """(a) 4PM network currents: chained stage delays (s)."""
        t, s_in = 0.0, slew
        for k, sp in enumerate(self.stages):
            cl = c_load if k == len(self.stages) - 1 else 0.0
            t += sp.model.delay(s_in, cl)
            s_in = sp.model.transition(cl)
        return t

    def delay_ieff(self, slew: float, c_load: float, coeffs: dict, ieff: dict, flavour: str) -> float:
        """(b) effective-current stack model: Q / (nfin (c_H I_H + c_L I_L + c_3 I_3)) + slew term."""
        t, s_in = 0.0, slew
        for k, sp in enumerate(self.stages):
            cl = c_load if k == len(self.stages) - 1 else 0.0
            m = sp.model
            q = abs(np.trapezoid(m.c + cl, m.v))
            c = coeffs.get((min(sp.depth, 3), sp.polarity)) or coeffs.get(min(sp.depth, 3))
            dev = f"{sp.polarity}_{FLAVOUR_VT[flavour]}"
            if c is None or dev not in ieff:
                return float("nan")
            ie = ieff[dev]
            i_eff = sp.trigger_nfin * (c[0] * ie[0] + c[1] * ie[1] + c[2] * ie[2])
            ts = effective_current_delay(q, i_eff) + m.c_miller * m.vdd / i_eff
            t += slew_time(ts, s_in / 0.8, lambda x, m=m: np.interp(x, m.g_vin, m.g), m.vdd, m.input_rising)
            # the next stage's input slew: 10-90 % at the same constant current
            s_in = 0.8 * self.vdd * (np.mean(m.c) + cl) / i_eff if i_eff > 0 else float("nan")
        return t


def build_arc(net: CellNetlist, spec: ArcSpec, vdd: float, temp_c: float, params: dict,
              results: list[RunResult]) -> ArcModel:
    """Stage models of an arc from its C-V results (in `arc_jobs` order) and 4PM parameters."""
    stages = []
    evs = arc_events(net, spec.pin, dict(spec.side), spec.input_rising)
    bound = cv.current_bound(net)
    for k, ev in enumerate(evs):
        r_cv, r_cm = results[2 * k], results[2 * k + 1]
        cv.check_operating_points(r_cv, bound)   # a runaway operating point is a failed run, not a capacitance
        cv.check_operating_points(r_cm, bound)
        vb = np.linspace(0, vdd, N_CV)
        cvd = cv.node_cv(r_cv, ev.stage.out, vb)
        cm = float(np.mean(cv.capacitances(r_cm, cv._src(ev.stage.out))))
        fixed = {"VDD": vdd, "VSS": 0.0}
        fixed.update({g: vdd * ev.after[g] for g in ev.stage.gates})
        v0, vh = (0.0, vdd / 2) if ev.rising_out else (vdd, vdd / 2)
        vg = np.linspace(v0, vh, N_I)
        i = current_curve(ev.stage, fixed, vg, ev.rising_out, params, temp_c, vdd)
        lo, hi = (0.1 * vdd, 0.9 * vdd) if ev.rising_out else (0.9 * vdd, 0.1 * vdd)
        v1090 = np.linspace(lo, hi, N_I)
        i1090 = current_curve(ev.stage, fixed, v1090, ev.rising_out, params, temp_c, vdd)
        # g(v_in): trigger swept, output at its start value
        trig_rising = bool(ev.after[ev.trigger])
        gvin = np.linspace(0, vdd, N_I)
        gi, guess = [], None
        for x in gvin:
            fx = dict(fixed)
            fx[ev.trigger] = float(x)
            ii, guess = stage_current(ev.stage, fx, v0, params, temp_c, vdd, guess)
            gi.append(-ii if ev.rising_out else ii)
        gi = np.array(gi)
        i_full = gi[-1] if trig_rising else gi[0]
        g = gi / i_full
        model = StageModel(vg, cvd.at(vg), i, gvin, g, cm, vdd, trig_rising,
                           (v1090, cvd.at(v1090), i1090))
        pol = "pmos" if ev.rising_out else "nmos"
        tr = [t for t in ev.stage.transistors if t.gate == ev.trigger and t.polarity == pol]
        stages.append(StagePrediction(ev, model, r_cv.key, r_cm.key,
                                      stack_depth(ev.stage, ev.trigger, ev.after, ev.rising_out),
                                      max(t.nfin for t in tr), pol))
    return ArcModel(net.name, spec, vdd, temp_c, stages)
