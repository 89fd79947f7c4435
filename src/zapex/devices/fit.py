"""lmfit refinement of the 4PM (VT0, IS, n >= 1, sigma) on LUT points of a stated domain, held-out check, laws.

The domain of a flavour is fixed (floor.py: lower VGS edge from the measured current floor, upper edges
0.30 V) and the same at every temperature; a fit that misses the bound there is reported with its
measured cause, never refitted on a smaller domain.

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
from ..gates.catalogue import GATES

ERR_BOUND_PCT = 100 * GATES["devices.heldout_4pm"].limit
NORM_P = 8.0             # residuals r -> sign(r)|r|^(p/2): least squares then minimises sum |r|^p,
                         # close to the worst error, which is what the 5 % bound is about
HELDOUT_FRAC = 0.25
N_MIN = 1.0              # slope factor: n = 1 + C_dep/C_ox >= 1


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
    pars.add("n", value=max(p0["n"], N_MIN + 1e-3), min=N_MIN, max=3.0)   # n < 1 is not physical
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


def fit_fixed(lut: Lut, domain: Domain, p0: dict[str, float], seed: int = 1) -> DomainSearch:
    """4PM fit on the flavour's stated domain (never moved or shrunk); the cause of a miss is measured."""
    f = fit_4pm(lut, domain, p0, seed)
    ok = _ok(f)
    causes = {"vgs_min": f"VGS >= {domain.vgs_min:.3f} V: the flavour's measured current floor (see floor.py)",
              "vgs_max": f"{domain.vgs_max:.2f} V (stated ULV domain)", "vds_max": f"{domain.vds_max:.2f} V (stated ULV domain)"}
    if not ok:
        causes["bound"] = miss_cause(lut, f)
    return DomainSearch(f, ok, True, causes, [(domain, f.domain_max_err_pct)])


def miss_cause(lut: Lut, f: FitResult) -> str:
    """Where and how the fitted 4PM misses the bound: the worst point, its inversion level and region."""
    e = rel_err(lut, f.params) * 100
    d = f.domain
    m = d.mask(lut)
    k = np.nanargmax(np.where(m, np.abs(e), -1))
    i, j = np.unravel_index(k, e.shape)
    vg, vd = float(lut.vgs[i]), float(lut.vds[j])
    pt = float(acm.phi_t(lut.temp_c))
    i_f = float(acm.uicm_inv((vg - f.vt0 + f.sigma * vd) / f.n / pt))
    if vd < 3 * pt:
        region = f"deep linear region (VDS < 3 phi_t): the 4PM's VDS dependence with linear DIBL sigma"
    elif i_f > 1:
        region = (f"moderate inversion (i_f = {i_f:.1f}): constant n and linear DIBL do not follow the "
                  "gm/ID shape above threshold")
    else:
        region = f"weak inversion (i_f = {i_f:.2f}): DIBL not linear in VDS"
    side = "above" if e[i, j] > 0 else "below"
    return (f"4PM {side} simulation by {abs(e[i, j]):.2f} % at VGS = {vg:.3f} V, VDS = {vd:.3f} V, "
            f"ID = {lut.id[i, j]:.3g} A; {region}")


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
