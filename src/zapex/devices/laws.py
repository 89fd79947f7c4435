"""Temperature laws of the extended model, fitted jointly on the LUTs of all qualified temperatures.

Every current parameter P of acmx becomes a law of T, linear in T (ln IS linear in ln T_K):
    P(T) = P_lo + (P_hi - P_lo) (x(T) - x_lo) / (x_hi - x_lo),  x = T (C), or x = ln T_K for IS,
parametrised by its values at the coldest and hottest qualified temperature, so the parameter bounds
hold everywhere between them. The 2 x 12 law values are fitted at once on the training points of every
qualified temperature (ln ID residual, r^8 norm like the per-temperature fit), started from straight
lines through the per-temperature parameters. Temperatures below -40 C are never fitted: there the laws
are extrapolations and are flagged so.
Leave-one-temperature-out: the joint fit without one qualified temperature predicts that temperature's ID.
"""
from __future__ import annotations

import numpy as np
from scipy.optimize import least_squares

from ..corners import is_extrapolated
from . import acmx
from .fitx import NORM_P, points, split
from .lut import Lut

LAW_PARAMS = tuple(acmx.CURRENT_PARAMS)
SUBSAMPLE = 3             # every 3rd training point of each temperature enters the joint fit (speed)


def _x(name: str, temp_c: float | np.ndarray) -> np.ndarray:
    t = np.asarray(temp_c, float)
    return np.log(t + 273.15) if name == "i_s" else t


def law_value(name: str, law: tuple[float, float, float, float], temp_c: float) -> float:
    """Parameter value of a law (t_lo, v_lo, t_hi, v_hi) at temp_c (IS interpolated in ln IS vs ln T_K)."""
    t_lo, v_lo, t_hi, v_hi = law
    x, x0, x1 = _x(name, temp_c), _x(name, t_lo), _x(name, t_hi)
    lo, hi = acmx.CURRENT_PARAMS[name][1:]
    if name == "i_s":
        v = float(np.exp(np.log(v_lo) + (np.log(v_hi) - np.log(v_lo)) * (x - x0) / (x1 - x0)))
    else:
        v = float(v_lo + (v_hi - v_lo) * (x - x0) / (x1 - x0))
    return float(np.clip(v, lo, hi))   # an extrapolated law stays inside the parameter's physical range


def params_at(laws: dict[str, tuple[float, float, float, float]], temp_c: float) -> dict[str, float]:
    """All current parameters from the laws at one temperature."""
    return {k: law_value(k, v, temp_c) for k, v in laws.items()}


def initial_laws(per_t: dict[float, dict[str, float]]) -> dict[str, tuple[float, float, float, float]]:
    """Straight-line least squares through the per-temperature parameters, as values at the end temperatures."""
    ts = sorted(per_t)
    t_lo, t_hi = ts[0], ts[-1]
    out = {}
    for k in LAW_PARAMS:
        x = _x(k, np.array(ts))
        y = np.array([np.log(per_t[t][k]) if k == "i_s" else per_t[t][k] for t in ts])
        b, a = np.polyfit(x, y, 1) if len(ts) > 1 else (0.0, y[0])
        v = [a + b * _x(k, t) for t in (t_lo, t_hi)]
        if k == "i_s":
            v = [float(np.exp(u)) for u in v]
        lo, hi = acmx.CURRENT_PARAMS[k][1:]
        out[k] = (t_lo, float(np.clip(v[0], lo, hi)), t_hi, float(np.clip(v[1], lo, hi)))
    return out


def _data(luts: list[Lut], seed: int, sub: int) -> list[tuple[float, np.ndarray, np.ndarray, np.ndarray]]:
    out = []
    for lut in luts:
        vg, vd, i_d = points(lut)
        tr = ~split(vg.size, seed)
        idx = np.nonzero(tr)[0][::sub]
        out.append((lut.temp_c, vg[idx], vd[idx], i_d[idx]))
    return out


def fit_laws(luts: list[Lut], per_t: dict[float, dict[str, float]], seed: int = 1, sub: int = SUBSAMPLE,
             start: dict | None = None) -> tuple[dict[str, tuple[float, float, float, float]], bool]:
    """Joint fit of all law values on the (qualified) LUTs given; returns (laws, success)."""
    luts = [lut for lut in luts if not is_extrapolated(lut.temp_c)]
    laws0 = start or initial_laws({t: p for t, p in per_t.items() if not is_extrapolated(t)})
    t_lo = min(lut.temp_c for lut in luts)
    t_hi = max(lut.temp_c for lut in luts)
    laws0 = {k: (t_lo, law_value(k, v, t_lo), t_hi, law_value(k, v, t_hi)) for k, v in laws0.items()}
    data = _data(luts, seed, sub)
    keys = [(k, j) for k in LAW_PARAMS for j in (1, 3)]

    def enc(v: float, k: str) -> float:
        return float(np.log(v)) if k == "i_s" else float(v)

    x0, lo, hi = [], [], []
    for k, j in keys:
        a, b = acmx.CURRENT_PARAMS[k][1:]
        x0.append(np.clip(enc(laws0[k][j], k), enc(a, k) + 1e-9, enc(b, k) - 1e-9))
        lo.append(enc(a, k))
        hi.append(enc(b, k))

    def dec(x: np.ndarray) -> dict[str, tuple[float, float, float, float]]:
        vals = {}
        for (k, j), v in zip(keys, x):
            vals.setdefault(k, {})[j] = float(np.exp(v)) if k == "i_s" else float(v)
        return {k: (t_lo, v[1], t_hi, v[3]) for k, v in vals.items()}

    def r(x: np.ndarray) -> np.ndarray:
        laws = dec(x)
        out = []
        for t, vg, vd, i_d in data:
            with np.errstate(all="ignore"):
                e = np.log(acmx.id_acmx(vg, vd, params_at(laws, t), t)) - np.log(i_d)
            out.append(np.where(np.isfinite(e), e, 10.0))
        return np.concatenate(out)

    s1 = least_squares(r, x0, bounds=(lo, hi), x_scale="jac", max_nfev=3000)
    s2 = least_squares(lambda x: (lambda e: np.sign(e) * np.abs(e) ** (NORM_P / 2))(r(x)), s1.x,
                       bounds=(lo, hi), x_scale="jac", max_nfev=3000)
    return dec(s2.x), bool(s1.success and s2.success)


def heldout_error(lut: Lut, p: dict[str, float], seed: int = 1) -> tuple[float, float]:
    """(worst, median) |error| % of a parameter set on a LUT's held-out points."""
    vg, vd, i_d = points(lut)
    held = split(vg.size, seed)
    with np.errstate(all="ignore"):
        e = np.abs(acmx.id_acmx(vg[held], vd[held], p, lut.temp_c) / i_d[held] - 1) * 100
    return float(e.max()), float(np.median(e))


def law_report(device: str, luts: list[Lut], per_t: dict[float, dict[str, float]], seed: int = 1) -> dict:
    """Joint laws of one device, their residuals and leave-one-temperature-out errors.

    Returns dict(laws, success, rows) with one row per temperature: the law's ID error there (held-out
    points), the per-temperature fit's error for comparison, the leave-one-out error (qualified
    temperatures only) and the extrapolated flag; and one row per parameter with the law's residual
    against the per-temperature values.
    """
    laws, ok = fit_laws(luts, per_t, seed)
    qual = [lut for lut in luts if not is_extrapolated(lut.temp_c)]
    temp_rows = []
    for lut in luts:
        t = lut.temp_c
        w, m = heldout_error(lut, params_at(laws, t), seed)
        wf, _ = heldout_error(lut, per_t[t], seed)
        row = dict(device=device, temp_c=t, extrapolated=is_extrapolated(t), law_max_err_pct=w,
                   law_median_err_pct=m, pert_max_err_pct=wf, loto_max_err_pct=float("nan"),
                   loto_median_err_pct=float("nan"))
        if not is_extrapolated(t) and len(qual) > 2:
            rest = [x for x in qual if x.temp_c != t]
            lo_laws, _ = fit_laws(rest, per_t, seed, start=laws)
            row["loto_max_err_pct"], row["loto_median_err_pct"] = heldout_error(lut, params_at(lo_laws, t), seed)
        temp_rows.append(row)
    par_rows = []
    for k in LAW_PARAMS:
        res = []
        for t in sorted(per_t):
            if is_extrapolated(t):
                continue
            v, f = law_value(k, laws[k], t), per_t[t][k]
            res.append((v / f - 1) * 100 if k == "i_s" else v - f)
        ext = [t for t in per_t if is_extrapolated(t)]
        par_rows.append(dict(device=device, param=k, law=("ln i_s linear in ln T_K" if k == "i_s" else f"{k} linear in T"),
                             t_lo=laws[k][0], value_lo=laws[k][1], t_hi=laws[k][2], value_hi=laws[k][3],
                             max_abs_resid=float(np.max(np.abs(res))) if res else float("nan"),
                             resid_kind="%" if k == "i_s" else "abs",
                             extrapolated=" ".join(f"{t:g}C: {law_value(k, laws[k], t):.4g}" for t in ext)))
    return dict(laws=laws, success=ok, temp_rows=temp_rows, param_rows=par_rows)
