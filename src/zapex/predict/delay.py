"""Model-predicted delay: t = integral (C_out(V) + C_load) dV / I(V), plus an input-slew term.

Pure functions (no ngspice). The current I(V) of the switching network comes from
(a) the extended ACM devices (`zapex.devices.acmx.id_acmx`, per-fin parameters scaled by nfin; a
    parameter set with only vt0, i_s, n, sigma is the 4PM exactly) with every internal stack node
    solved from Kirchhoff's current law, or
(b) the effective-current stack model I = c_h I_H + c_l I_L + c_3 I_3 (constant current).

Input-slew term (derived here, stated in reports/predict.md): with a linear input ramp of full
duration t_r = slew/0.8 (10-90 % = slew) and the network current separable as
I(v_in, V) ~ g(v_in) I(VDD, V), g = I(v_in, V0)/I(VDD, V0) taken at the output's start value V0,
the output's progress towards VDD/2 advances at rate g(v_in(t))/t_step, where t_step is the
step-input integral. The output reaches VDD/2 at t* with  integral_0^t* g(v_in(t)) dt = t_step,
and the delay (from the input's 50 % crossing) is t* - t_r/2. When t* > t_r this is
t_step + t_r (1/2 - <g>), <g> the mean of g over the ramp; in weak inversion <g> ~ n phi_t / VDD.
Miller term: the gate-drain capacitance C_m of the switching input injects C_m * VDD of extra
charge onto the output during the ramp, removed at the start current: t_m = C_m VDD / I(V0).
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np
from scipy.optimize import brentq

from ..cells.netlist import Transistor
from ..devices.acmx import id_scalar
from .topology import Stage

Params = dict[str, dict[str, float]]   # model name -> acmx parameters per fin (4PM: vt0, i_s, n, sigma)


def integral_delay(v: np.ndarray, c: np.ndarray, i: np.ndarray, c_load: float) -> float:
    """Trapezoidal integral of (C(V)+C_load)/I(V) over the voltage grid v (any direction), as |t|."""
    v, c, i = (np.asarray(a, float) for a in (v, c, i))
    if np.any(i <= 0):
        return float("nan")   # the network does not drive the node there: no transition
    return float(abs(np.trapezoid((c + c_load) / i, v)))


def device_current(t: Transistor, vd: float, vg: float, vs: float, p: dict[str, float], temp_c: float) -> float:
    """Signed model current from drain to source of one transistor (A), nfin fins in parallel.

    The source is the lower terminal (NMOS) or the higher one (PMOS); magnitudes go into acmx.id_scalar.
    """
    hi, lo = max(vd, vs), min(vd, vs)
    vgs = vg - lo if t.polarity == "nmos" else hi - vg
    i = t.nfin * id_scalar(vgs, hi - lo, p, temp_c)
    return i if vd >= vs else -i


def _node_sum(x: float, node: str, stage: Stage, v: dict[str, float], params: Params, temp_c: float) -> float:
    """Net current into `node` at voltage x, every other node fixed (decreasing in x)."""
    v = dict(v)
    v[node] = x
    tot = 0.0
    for t in stage.transistors:
        if node not in (t.drain, t.source):
            continue
        i = device_current(t, v[t.drain], v[t.gate], v[t.source], params[t.model], temp_c)
        tot += -i if t.drain == node else i
    return tot


def solve_internal(stage: Stage, fixed: dict[str, float], params: Params, temp_c: float,
                   vdd: float, guess: np.ndarray | None = None, tol_v: float = 1e-9) -> np.ndarray:
    """Internal-node voltages of a stage from KCL with the model devices.

    The current into a node falls monotonically with its voltage, so each node is solved by
    bisection (brentq) with the others fixed, sweeping the nodes until no voltage moves > tol_v.
    """
    nodes = stage.internal
    if not nodes:
        return np.zeros(0)
    x = np.array(guess if guess is not None else np.full(len(nodes), vdd / 2), float)
    lo, hi = -0.2 * vdd, 1.2 * vdd
    for _ in range(500):
        v = dict(fixed)
        v.update(zip(nodes, x))
        move = 0.0
        for k, nd in enumerate(nodes):
            f_lo = _node_sum(lo, nd, stage, v, params, temp_c)
            f_hi = _node_sum(hi, nd, stage, v, params, temp_c)
            if f_lo == 0.0 and f_hi == 0.0:
                continue
            if f_lo < 0 or f_hi > 0:
                raise RuntimeError(f"KCL at {nd} of stage {stage.out}: no root in [{lo:.3g}, {hi:.3g}] V")
            xn = brentq(_node_sum, lo, hi, args=(nd, stage, v, params, temp_c), xtol=1e-13, rtol=1e-12)
            move = max(move, abs(xn - x[k]))
            x[k] = xn
            v[nd] = xn
        if move < tol_v:
            return x
    raise RuntimeError(f"KCL of stage {stage.out} did not settle (last move {move:.2e} V)")


def stage_current(stage: Stage, fixed: dict[str, float], v_out: float, params: Params, temp_c: float,
                  vdd: float, guess: np.ndarray | None = None) -> tuple[float, np.ndarray]:
    """Net current leaving the stage output node into the network (A) with the output held at v_out."""
    fx = dict(fixed)
    fx[stage.out] = v_out
    x = solve_internal(stage, fx, params, temp_c, vdd, guess)
    v = dict(fx)
    v.update(zip(stage.internal, x))
    i = 0.0
    for t in stage.transistors:
        it = device_current(t, v[t.drain], v[t.gate], v[t.source], params[t.model], temp_c)
        if t.drain == stage.out:
            i += it
        if t.source == stage.out:
            i -= it
    return i, x


def current_curve(stage: Stage, fixed: dict[str, float], v_grid: np.ndarray, rising_out: bool,
                  params: Params, temp_c: float, vdd: float) -> np.ndarray:
    """Driving current magnitude along the output path (positive = towards the final value)."""
    out, guess = [], None
    for vo in v_grid:
        i, guess = stage_current(stage, fixed, float(vo), params, temp_c, vdd, guess)
        out.append(-i if rising_out else i)
    return np.array(out)


def slew_time(t_step: float, t_r: float, g_of_vin: Callable[[np.ndarray], np.ndarray], vdd: float,
              input_rising: bool, n: int = 400) -> float:
    """Delay from the input's 50 % point for a ramp of duration t_r (module docstring derivation)."""
    if t_r <= 0:
        return t_step
    tt = np.linspace(0.0, t_r, n)
    vin = vdd * tt / t_r if input_rising else vdd * (1 - tt / t_r)
    g = np.clip(g_of_vin(vin), 0.0, None)
    cum = np.concatenate([[0.0], np.cumsum(0.5 * (g[1:] + g[:-1]) * np.diff(tt))])
    if cum[-1] >= t_step:
        t_star = float(np.interp(t_step, cum, tt))
    else:
        t_star = t_r + (t_step - cum[-1])
    return t_star - t_r / 2


@dataclass(frozen=True)
class StageModel:
    """Everything the integral needs for one switching stage at one corner (load-independent)."""

    v: np.ndarray          # output-voltage grid from start to VDD/2
    c: np.ndarray          # C_out(V) on that grid (F)
    i: np.ndarray          # driving current on that grid (A)
    g_vin: np.ndarray      # input-voltage grid for g
    g: np.ndarray          # I(v_in, V0)/I(VDD or 0, V0)
    c_miller: float        # gate-drain capacitance of the trigger input onto the output (F)
    vdd: float
    input_rising: bool
    v10_90: tuple[np.ndarray, np.ndarray, np.ndarray] | None = None   # grid, C, I over 10-90 %

    def step_delay(self, c_load: float) -> float:
        """Step-input delay: the integral plus the Miller charge term."""
        t = integral_delay(self.v, self.c, self.i, c_load)
        return t + self.c_miller * self.vdd / self.i[0]

    def delay(self, slew: float, c_load: float) -> float:
        """Delay from input 50 % to output 50 % for a 10-90 % input slew (ramp of slew/0.8)."""
        ts = self.step_delay(c_load)
        return slew_time(ts, slew / 0.8, lambda x: np.interp(x, self.g_vin, self.g), self.vdd,
                         self.input_rising)

    def transition(self, c_load: float) -> float:
        """Output 10-90 % time for a step input (integral over 10..90 % of VDD)."""
        if self.v10_90 is None:
            return float("nan")
        v, c, i = self.v10_90
        return integral_delay(v, c, i, c_load)


def effective_current_delay(q_half: float, i_eff: float) -> float:
    """Constant-current form of the integral: t = Q / I_eff, Q = integral (C + C_load) dV."""
    return q_half / i_eff if i_eff > 0 else float("nan")
