"""Fit of the extended ACM model (acmx) over the whole 0..0.70 V square, its term ladder and its C-V fit.

Points: every LUT grid point with VDS > 0 and ID >= FLOOR_A per fin. A seeded random HELDOUT_FRAC of them
never enters the fit; the bound is on the worst relative error there. Residual: r = ln ID_model - ln ID_sim,
minimised as sum r^8 (sign(r)|r|^4 least squares), after an ordinary least-squares start: close to the worst
error, which is what the bound is about.

The ladder (LADDER) starts from the ACM's own fifth parameter, zeta, and adds one term at a time, each
because the residual of the level before shows its signature (reports/devices.md shows every level's map).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, nnls

from . import acmx
from .lut import Lut
from ..gates.catalogue import GATES

FLOOR_A = 1e-9            # fit and bound wherever ID >= 1 nA per fin
ERR_BOUND_PCT = 100 * GATES["devices.heldout_acmx"].limit
HELDOUT_FRAC = 0.25
NORM_P = 8.0
BASE = ("vt0", "i_s", "n", "sigma")
# (level name, parameters it frees, the residual signature that asked for it)
LADDER: tuple[tuple[str, tuple[str, ...], str], ...] = (
    ("zeta", ("zeta",), "the ACM's fifth parameter: velocity saturation with the drain charge limited at saturation"),
    ("+theta", ("theta",), "4PM/zeta too strong at high VGS in the linear region: charge-based mobility degradation"),
    ("+clm", ("clm",), "model too flat against VDS in saturation: channel-length modulation beyond VDsat"),
    ("+nd", ("nd",), "weak-inversion slope changes with VDS: drain-coupled slope factor n + nd VDS"),
    ("+sigma2", ("sigma2",), "DIBL not linear in VDS: sigma VDS + sigma2 VDS^2"),
    ("+uc", ("uc", "qc"), "hump of the error in moderate inversion: Coulomb scattering term peaking at q = qc"),
)
FULL = tuple(BASE) + tuple(p for _, ps, _ in LADDER for p in ps)


@dataclass
class XFit:
    """One extended-model fit and its held-out check (errors in %)."""

    params: dict[str, float]
    free: tuple[str, ...]
    success: bool
    nfev: int
    heldout_max_err_pct: float
    heldout_median_err_pct: float
    all_max_err_pct: float
    worst_vgs: float
    worst_vds: float
    n_fit: int
    n_heldout: int
    seed: int


def points(lut: Lut, floor_a: float = FLOOR_A) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(vgs, vds, id) of every grid point with VDS > 0 and ID >= floor_a."""
    G, D = np.meshgrid(lut.vgs, lut.vds, indexing="ij")
    m = (D > 0) & (lut.id >= floor_a)
    return G[m], D[m], lut.id[m]


def split(n: int, seed: int, frac: float = HELDOUT_FRAC) -> np.ndarray:
    """Boolean held-out mask of n points (seeded)."""
    return np.random.default_rng(seed).random(n) < frac


def _pack(p: dict[str, float], free: tuple[str, ...]) -> np.ndarray:
    return np.array([np.log(p[k]) if k == "i_s" else p[k] for k in free])


def _unpack(x: np.ndarray, free: tuple[str, ...], base: dict[str, float]) -> dict[str, float]:
    p = dict(base)
    for k, v in zip(free, x):
        p[k] = float(np.exp(v)) if k == "i_s" else float(v)
    return p


def _bounds(free: tuple[str, ...]) -> tuple[list[float], list[float]]:
    lo, hi = [], []
    for k in free:
        _, a, b = acmx.CURRENT_PARAMS[k]
        lo.append(np.log(a) if k == "i_s" else a)
        hi.append(np.log(b) if k == "i_s" else b)
    return lo, hi


def fit_points(vg: np.ndarray, vd: np.ndarray, i_d: np.ndarray, temp_c: float, p0: dict[str, float],
               free: tuple[str, ...]) -> tuple[dict[str, float], bool, int]:
    """Least squares (then the r^8 norm) of ln ID over the given points; returns (params, success, nfev)."""
    y = np.log(i_d)
    lo, hi = _bounds(free)
    x0 = np.clip(_pack(p0, free), np.array(lo) + 1e-9, np.array(hi) - 1e-9)

    def r(x: np.ndarray) -> np.ndarray:
        with np.errstate(all="ignore"):
            m = acmx.id_acmx(vg, vd, _unpack(x, free, p0), temp_c)
            e = np.log(m) - y
        return np.where(np.isfinite(e), e, 10.0)

    s1 = least_squares(r, x0, bounds=(lo, hi), x_scale="jac", max_nfev=2000)
    s2 = least_squares(lambda x: (lambda e: np.sign(e) * np.abs(e) ** (NORM_P / 2))(r(x)), s1.x,
                       bounds=(lo, hi), x_scale="jac", max_nfev=2000)
    return _unpack(s2.x, free, p0), bool(s1.success and s2.success), int(s1.nfev + s2.nfev)


def rel_err(lut: Lut, p: dict[str, float]) -> np.ndarray:
    """Signed relative error (%) of the model on the whole grid (NaN where ID = 0)."""
    G, D = np.meshgrid(lut.vgs, lut.vds, indexing="ij")
    with np.errstate(all="ignore"):
        return (acmx.id_acmx(G, D, p, lut.temp_c) / lut.id - 1.0) * 100.0


QC_STARTS = (0.3, 3.0)   # the Coulomb term's peak position: two starts, the better training fit kept


def fit_lut(lut: Lut, p0: dict[str, float], free: tuple[str, ...] = FULL, seed: int = 1,
            multistart: bool = True) -> XFit:
    """Fit on the training points of a LUT, check on the held-out ones (qc multi-start unless told not to)."""
    vg, vd, i_d = points(lut)
    held = split(vg.size, seed)
    tr = ~held
    starts = [dict(p0, qc=q) for q in QC_STARTS] if "qc" in free and multistart else [p0]
    best = None
    for st in starts:
        p, ok, nfev = fit_points(vg[tr], vd[tr], i_d[tr], lut.temp_c, st, free)
        with np.errstate(all="ignore"):
            w = float(np.max(np.abs(acmx.id_acmx(vg[tr], vd[tr], p, lut.temp_c) / i_d[tr] - 1.0)))
        if best is None or w < best[0]:
            best = (w, p, ok, nfev)
    _, p, ok, nfev = best
    with np.errstate(all="ignore"):
        e = np.abs(acmx.id_acmx(vg, vd, p, lut.temp_c) / i_d - 1.0) * 100.0
    k = int(np.argmax(np.where(held, e, -1)))
    return XFit(p, free, ok, nfev, float(e[held].max()), float(np.median(e[held])), float(e.max()),
                float(vg[k]), float(vd[k]), int((~held).sum()), int(held.sum()), seed)


def start_params(p4: dict[str, float]) -> dict[str, float]:
    """Start of the ladder: the 4PM parameters of the device, every new term neutral."""
    p = acmx.neutral()
    p.update({k: p4[k] for k in BASE})
    p["n"] = max(p["n"], 1.0 + 1e-6)
    p["zeta"] = 0.05
    return p


def ladder(lut: Lut, p4: dict[str, float], seed: int = 1) -> list[tuple[str, XFit]]:
    """Every level of LADDER fitted in turn, each started from the level before."""
    p, free, out = start_params(p4), list(BASE), []
    for name, ps, _ in LADDER:
        free += list(ps)
        f = fit_lut(lut, p, tuple(free), seed)
        out.append((name, f))
        p = f.params
        if name == "zeta":
            p["theta"] = 0.05
    return out


def fit_next(lut: Lut, p_prev: dict[str, float], p4: dict[str, float], seed: int = 1) -> XFit:
    """The full model at a neighbouring temperature, continued from the parameters found there (keeps the
    parameters on one branch across temperature); the ladder from the 4PM is the fallback if that misses."""
    f = fit_lut(lut, p_prev, FULL, seed, multistart=False)
    if f.heldout_max_err_pct > ERR_BOUND_PCT or not f.success:
        g = ladder(lut, p4, seed)[-1][1]
        if g.heldout_max_err_pct < f.heldout_max_err_pct:
            return g
    return f


# ---- capacitances ---------------------------------------------------------------------------------
CV_VGS = np.round(np.arange(0.0, 0.7001, 0.05), 3)
CV_VDS = (0.0, 0.35, 0.70)
CV_KEYS = ("cgg", "cgd", "cdd", "cdg")


def fit_caps(data: dict[str, np.ndarray], p: dict[str, float], temp_c: float) -> tuple[dict[str, float], dict]:
    """cinv, cgso, cgdo, cj by non-negative least squares on relative errors of cgg, cgd, cdd, cdg.

    The charges are linear in the four capacitance parameters for fixed current parameters, so each
    parameter's contribution is evaluated with that parameter at 1 F and the others 0. `data` holds
    vgs, vds and the four measured capacitances (F per fin). Returns (params, residual summary in %).
    """
    vg, vd = data["vgs"], data["vds"]
    cols = []
    for k in acmx.CAP_PARAMS:
        q = dict(p, **{c: (1.0 if c == k else 0.0) for c in acmx.CAP_PARAMS})
        c = acmx.capacitances(vg, vd, q, temp_c)
        cols.append(np.concatenate([c[m] / data[m] for m in CV_KEYS]))
    A = np.column_stack(cols)
    x, _ = nnls(A, np.ones(A.shape[0]))
    caps = dict(zip(acmx.CAP_PARAMS, map(float, x)))
    model = acmx.capacitances(vg, vd, {**p, **caps}, temp_c)
    res = {m: (model[m] / data[m] - 1) * 100 for m in CV_KEYS}
    summ = {f"{m}_max_err_pct": float(np.max(np.abs(v))) for m, v in res.items()}
    summ.update({f"{m}_median_err_pct": float(np.median(np.abs(v))) for m, v in res.items()})
    return caps, summ


def region(p: dict[str, float], vgs: float, vds: float, temp_c: float) -> str:
    """Operating region of a bias point under the model: inversion level q_S and linear/saturated drain."""
    st = acmx.state(vgs, vds, p, temp_c)
    qs, dl, dfree = float(st["qs"]), float(st["delta"]), float(st["qs"] - acmx.q_of((st["vp"] - vds) / st["pt"]))
    inv = "weak inversion" if qs < 0.4 else ("moderate inversion" if qs < 9 else "strong inversion")
    sat = "saturated" if dfree > 0 and dl < 0.95 * dfree or vds > 4 * float(st["pt"]) and qs < 0.4 else "linear"
    return f"{inv} (q_S = {qs:.3g}), {sat}"
