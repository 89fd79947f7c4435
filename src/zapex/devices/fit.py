"""lmfit refinement of the 4PM (VT0, IS, n, sigma) on LUT points, held-out check, validity domain, temperature laws.

Residual: ln(ID_4PM) - ln(ID_sim), i.e. relative error, so weak-inversion points (pA) weigh as
much as strong-inversion ones (uA). A random HELDOUT_FRAC of the domain's grid points (seeded)
never enters the fit; the worst relative error on them is the domain's figure of merit.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import lmfit
import numpy as np

from . import acm
from .lut import Lut

ERR_BOUND_PCT = 5.0
NORM_P = 8.0             # residuals r -> sign(r)|r|^(p/2): least squares then minimises sum |r|^p,
                         # close to the worst error, which is what the 5 % bound is about
HELDOUT_FRAC = 0.25
REQUIRED_V = 0.30        # the domain must reach VGS and VDS up to here (issue 3)
VGS_MIN_STEPS = np.round(np.arange(0.0, 0.1001, 0.005), 4)   # candidate low VGS edges
UP_STEP_V = 0.025        # the high edges grow in these steps


@dataclass(frozen=True)
class Domain:
    """Rectangle of |VGS|, |VDS| (V) the fit and the held-out check cover."""

    vgs_min: float
    vgs_max: float
    vds_min: float
    vds_max: float

    def mask(self, lut: Lut) -> np.ndarray:
        g = (lut.vgs >= self.vgs_min - 1e-9) & (lut.vgs <= self.vgs_max + 1e-9)
        d = (lut.vds >= self.vds_min - 1e-9) & (lut.vds <= self.vds_max + 1e-9) & (lut.vds > 0)
        return np.outer(g, d) & (lut.id > max(lut.id_floor, 0.0))


@dataclass
class FitResult:
    """One lmfit refinement and its held-out check."""

    domain: Domain
    success: bool
    message: str
    nfev: int
    vt0: float
    i_s: float
    n: float
    sigma: float
    stderr: dict[str, float]
    correl: dict[str, float]
    heldout_max_err_pct: float
    heldout_median_err_pct: float
    domain_max_err_pct: float     # over every grid point of the domain (fit + held-out)
    worst_vgs: float
    worst_vds: float
    n_fit: int
    n_heldout: int
    seed: int
    extra: dict = field(default_factory=dict)

    @property
    def params(self) -> dict[str, float]:
        return dict(vt0=self.vt0, i_s=self.i_s, n=self.n, sigma=self.sigma)


def rel_err(lut: Lut, p: dict[str, float]) -> np.ndarray:
    """Signed relative error ID_4PM / ID_sim - 1 on the whole grid."""
    G, D = np.meshgrid(lut.vgs, lut.vds, indexing="ij")
    m = acm.id_4pm(G, D, p["vt0"], p["i_s"], p["n"], p["sigma"], lut.temp_c)
    with np.errstate(divide="ignore", invalid="ignore"):
        return m / lut.id - 1.0


def fit_4pm(lut: Lut, domain: Domain, p0: dict[str, float], seed: int = 1,
            heldout_frac: float = HELDOUT_FRAC) -> FitResult:
    """Fit VT0, ln IS, n, sigma by least squares on ln ID over the domain minus a held-out part."""
    mask = domain.mask(lut)
    gi, di = np.nonzero(mask)
    rng = np.random.default_rng(seed)
    held = rng.random(gi.size) < heldout_frac
    vg, vd, y = lut.vgs[gi], lut.vds[di], np.log(lut.id[gi, di])
    tr = ~held
    pars = lmfit.Parameters()
    pars.add("vt0", value=p0["vt0"], min=-0.5, max=1.0)
    pars.add("ln_is", value=float(np.log(p0["i_s"])), min=np.log(1e-12), max=np.log(1e-3))
    pars.add("n", value=p0["n"], min=0.8, max=3.0)
    pars.add("sigma", value=max(p0["sigma"], 1e-4), min=0.0, max=0.5)

    def resid(pp: lmfit.Parameters) -> np.ndarray:
        v = pp.valuesdict()
        m = acm.id_4pm(vg[tr], vd[tr], v["vt0"], np.exp(v["ln_is"]), v["n"], v["sigma"], lut.temp_c)
        with np.errstate(divide="ignore", invalid="ignore"):
            r = np.log(m) - y[tr]
        r = np.where(np.isfinite(r), r, 1e3)
        return np.sign(r) * np.abs(r) ** (NORM_P / 2.0)

    out = lmfit.minimize(resid, pars, method="least_squares")
    v = out.params.valuesdict()
    p = dict(vt0=v["vt0"], i_s=float(np.exp(v["ln_is"])), n=v["n"], sigma=v["sigma"])
    e = np.abs(rel_err(lut, p))[gi, di] * 100
    eh = e[held]
    k = int(np.argmax(e))
    se = {nm: (out.params[nm].stderr if out.params[nm].stderr is not None else float("nan")) for nm in out.params}
    stderr = dict(vt0=se["vt0"], i_s=p["i_s"] * se["ln_is"], n=se["n"], sigma=se["sigma"])
    correl = {}
    for a in out.params:
        for b, c in (out.params[a].correl or {}).items():
            if a < b:
                correl[f"{a}:{b}"] = float(c)
    return FitResult(domain, bool(out.success), str(out.message), int(out.nfev), p["vt0"], p["i_s"], p["n"],
                     p["sigma"], stderr, correl, float(eh.max()) if eh.size else float("nan"),
                     float(np.median(eh)) if eh.size else float("nan"), float(e.max()),
                     float(vg[k]), float(vd[k]), int(tr.sum()), int(held.sum()), seed)


def _ok(f: FitResult) -> bool:
    return f.success and f.heldout_max_err_pct <= ERR_BOUND_PCT and f.domain_max_err_pct <= ERR_BOUND_PCT


@dataclass
class DomainSearch:
    """The validity domain found for one device and temperature, with the measured cause at each edge."""

    fit: FitResult
    meets_bound: bool
    reaches_required: bool
    causes: dict[str, str]
    tried: list[tuple[Domain, float]]


def find_domain(lut: Lut, p0: dict[str, float], seed: int = 1, vds_min: float = 0.005) -> DomainSearch:
    """Smallest low-VGS edge that meets the 5 % bound on [.., 0.30]^2, then grow VGS and VDS upwards.

    The bound is on both the held-out points and every point of the domain. If no low edge up to
    0.10 V meets it, the best domain on [0.10, 0.30] is kept and reported as failing, with its error.
    """
    tried: list[tuple[Domain, float]] = []
    best: FitResult | None = None
    p = dict(p0)
    j = int(np.argmin(abs(lut.vds - vds_min)))
    above = np.nonzero(lut.id[:, j] >= lut.id_floor)[0]
    start = float(lut.vgs[above[0]]) if above.size else 0.0   # resolution floor of the simulated current
    for lo in np.round(start + VGS_MIN_STEPS, 4):
        f = fit_4pm(lut, Domain(float(lo), REQUIRED_V, vds_min, REQUIRED_V), p, seed)
        tried.append((f.domain, f.domain_max_err_pct))
        if best is None or f.domain_max_err_pct < best.domain_max_err_pct:
            best = f
        if _ok(f):
            best = f
            break
    assert best is not None
    if not _ok(best):
        return DomainSearch(best, False, False, _causes(lut, best, edge_fail=True), tried)
    # grow the high edges alternately while the bound holds
    cur = best
    grow = {"vgs": True, "vds": True}
    while any(grow.values()):
        for ax in ("vgs", "vds"):
            if not grow[ax]:
                continue
            d = cur.domain
            nd = Domain(d.vgs_min, min(0.70, d.vgs_max + UP_STEP_V) if ax == "vgs" else d.vgs_max,
                        d.vds_min, min(0.70, d.vds_max + UP_STEP_V) if ax == "vds" else d.vds_max)
            if nd == d:
                grow[ax] = False
                continue
            f = fit_4pm(lut, nd, cur.params, seed)
            tried.append((nd, f.domain_max_err_pct))
            if _ok(f):
                cur = f
            else:
                grow[ax] = False
    return DomainSearch(cur, True, True, _causes(lut, cur), tried)


def _causes(lut: Lut, f: FitResult, edge_fail: bool = False) -> dict[str, str]:
    """Measured cause at each edge of the domain: the signed error of the fitted 4PM just outside it."""
    e = rel_err(lut, f.params) * 100
    d = f.domain
    gsel = (lut.vgs >= d.vgs_min - 1e-9) & (lut.vgs <= d.vgs_max + 1e-9)
    dsel = (lut.vds >= d.vds_min - 1e-9) & (lut.vds <= d.vds_max + 1e-9) & (lut.vds > 0)
    out: dict[str, str] = {}

    def worst(rows: np.ndarray, cols: np.ndarray) -> tuple[float, float, float]:
        sub = e[np.ix_(rows, cols)]
        if sub.size == 0 or not np.isfinite(sub).any():
            return float("nan"), float("nan"), float("nan")
        k = np.nanargmax(np.abs(sub))
        i, j = np.unravel_index(k, sub.shape)
        return float(sub[i, j]), float(lut.vgs[rows][i]), float(lut.vds[cols][j])

    start = float(lut.vgs[np.nonzero(lut.id[:, int(np.argmin(abs(lut.vds - d.vds_min)))] >= lut.id_floor)[0][0]])
    if d.vgs_min > 0 and abs(d.vgs_min - start) < 1e-9:
        out["vgs_min"] = (f"below VGS={d.vgs_min:.3f} V the simulated ID at VDS={d.vds_min:.3f} V is under "
                          f"{lut.id_floor:.2e} A = 1000 x the measured resolution of ngspice's current")
    elif d.vgs_min > 0:
        below = lut.vgs < d.vgs_min - 1e-9
        w, g, v = worst(below, dsel)
        out["vgs_min"] = (f"below VGS={d.vgs_min:.3f} V the 4PM is off by {w:+.1f}% (at VGS={g:.3f}, VDS={v:.3f}); "
                          "4PM below simulation = a gate-independent floor (leakage) adds current" if w < 0 else
                          f"below VGS={d.vgs_min:.3f} V the 4PM is off by {w:+.1f}% (at VGS={g:.3f}, VDS={v:.3f})")
    else:
        out["vgs_min"] = "VGS = 0 (grid start): no low edge needed"
    out["vds_min"] = f"VDS = {d.vds_min:.3f} V (first non-zero grid point; ID = 0 at VDS = 0)"
    for ax, sel_other, arr in (("vgs_max", dsel, lut.vgs), ("vds_max", gsel, lut.vds)):
        hi = d.vgs_max if ax == "vgs_max" else d.vds_max
        if hi >= 0.70 - 1e-9:
            out[ax] = "0.70 V (grid end)"
            continue
        nxt = (arr > hi + 1e-9) & (arr <= hi + UP_STEP_V + 1e-9)
        w, g, v = worst(nxt, sel_other) if ax == "vgs_max" else worst(gsel, nxt)
        kind = ("4PM above simulation: the device delivers less current than the 4PM "
                "(mobility degradation / series resistance)" if w > 0 else
                "4PM below simulation: more current than the 4PM (DIBL not linear in VDS / moderate-inversion shape)")
        if ax == "vds_max":
            kind = ("4PM above simulation at high VDS (drain current saturates more than the linear-DIBL 4PM)" if w > 0
                    else "4PM below simulation at high VDS (DIBL stronger than linear in VDS)")
        out[ax] = f"extending to {hi + UP_STEP_V:.3f} V gives {w:+.1f}% at VGS={g:.3f}, VDS={v:.3f} before refit; {kind}"
    if edge_fail:
        out["bound"] = (f"no low VGS edge up to {start + VGS_MIN_STEPS[-1]:.3f} V meets {ERR_BOUND_PCT:g}% on VGS, VDS <= "
                        f"{REQUIRED_V:.2f} V: best {f.domain_max_err_pct:.2f}% at VGS={f.worst_vgs:.3f}, VDS={f.worst_vds:.3f}")
    return out


def beyond_domain(lut: Lut, f: FitResult, vmax: float = 0.70) -> dict[str, float]:
    """Worst |error| of the fitted 4PM over the whole grid up to vmax (VDS > 0), outside the domain too."""
    e = np.abs(rel_err(lut, f.params)) * 100
    g = lut.vgs <= vmax + 1e-9
    d = (lut.vds <= vmax + 1e-9) & (lut.vds > 0)
    sub = e[np.ix_(g, d)]
    i, j = np.unravel_index(np.nanargmax(sub), sub.shape)
    out = dict(err_070_max_pct=float(sub[i, j]), err_070_vgs=float(lut.vgs[g][i]), err_070_vds=float(lut.vds[d][j]))
    sel = (lut.vgs <= 0.30 + 1e-9)
    out["err_030_max_pct"] = float(np.nanmax(e[np.ix_(sel, (lut.vds <= 0.30 + 1e-9) & (lut.vds > 0))]))
    return out


# ---- temperature laws --------------------------------------------------------------------
TEMP_LAWS = {
    "vt0": "vt0(T) = a + b (T - 25 C)",
    "n": "n(T) = a + b (T - 25 C)",
    "sigma": "sigma(T) = a + b (T - 25 C)",
    "i_s": "i_s(T) = a (T_K / 298.15 K)^b",
}


def fit_temp_law(name: str, temps_c: np.ndarray, vals: np.ndarray) -> dict[str, float]:
    """Least-squares law of one parameter against temperature; residuals as max |abs| (or rel % for i_s)."""
    t = np.asarray(temps_c, float)
    v = np.asarray(vals, float)
    if name == "i_s":
        x = np.log((t + acm.ZERO_C_K) / 298.15)
        b, lna = np.polyfit(x, np.log(v), 1)
        pred = np.exp(lna) * np.exp(b * x)
        res = (v / pred - 1) * 100
        return dict(a=float(np.exp(lna)), b=float(b), max_abs_resid=float(np.abs(res).max()), resid_unit=1.0,
                    law=TEMP_LAWS[name], resid_kind="%")
    b, a = np.polyfit(t - 25.0, v, 1)
    res = v - (a + b * (t - 25.0))
    return dict(a=float(a), b=float(b), max_abs_resid=float(np.abs(res).max()), resid_unit=1.0,
                law=TEMP_LAWS[name], resid_kind="abs")


def eval_temp_law(name: str, law: dict[str, float], temp_c: float) -> float:
    """Value of a fitted temperature law at temp_c."""
    if name == "i_s":
        return law["a"] * ((temp_c + acm.ZERO_C_K) / 298.15) ** law["b"]
    return law["a"] + law["b"] * (temp_c - 25.0)
