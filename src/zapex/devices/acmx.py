"""Extended ACM model (ACMX): the 4PM plus the terms its residual over 0..0.70 V asked for.

Pure functions, SI units, magnitudes (PMOS as |VGS|, |VDS|), source and bulk at 0, VDS >= 0
(a circuit simulator swaps source and drain for VDS < 0). One fin; nfin fins scale current and
charge. `models/acmx.va` implements the same equations for ngspice (compared by a test).

Current (ACM normalised charges q, i = q^2 + 2 q, the UICM of the 4PM):
  n_d  = n + nd VDS                                 drain-coupled slope factor
  VP   = (VGS - VT0 + sigma VDS + sigma2 VDS^2) / n_d
  q - 1 + ln q = (VP - V)/phi_t                     q_S at V = 0, q_D,free at V = VDS
  q_Dsat: the drain charge at which carriers reach the saturation velocity (ACM, zeta):
          q_Dsat = q_S + 1 + 1/zeta - sqrt((1 + 1/zeta)^2 + 2 q_S/zeta)
  Delta = q_S - q_D = D_f / (1 + (D_f/D_sat)^MSAT)^(1/MSAT)   (smooth min of the free and the
          saturated charge difference; exactly 0 at VDS = 0)
  ID   = IS Delta (q_S + q_D + 2) / (1 + zeta Delta) / M(q_avg) * (1 + clm phi_t softplus((VDS - VDsat)/phi_t))
  M(q) = 1 + theta q + uc (q/qc) / (1 + q/qc)^2     mobility: surface roughness/phonons (theta) and
          Coulomb scattering, strongest in moderate inversion (uc, qc), q = (q_S + q_D)/2
With zeta = theta = uc = sigma2 = nd = clm = 0 this is the 4PM exactly.

Charges (per fin, electrons; Ward-Dutton partition, charge-conserving): with h(q) = q^2/2 + q,
the channel position x/L = (h(q_S) - h(q))/(h(q_S) - h(q_D)), so
  Q_I = -cinv n phi_t  [(q_S^2 + q_S q_D + q_D^2)/3 + (q_S + q_D)/2] / [(q_S + q_D)/2 + 1]
  Q_D = -cinv n phi_t  integral (x/L) q dx/L  (3-point Gauss, exact for this quartic),  Q_S = Q_I - Q_D
  Q_G = -Q_I, plus linear overlap/fringe charges cgso V_GS, cgdo V_GD and junction charges cj V_DB, cj V_SB.
"""
from __future__ import annotations

import math

import numpy as np
from scipy.special import wrightomega

from .acm import K_B, Q_E, ZERO_C_K, phi_t

MSAT = 20.0        # sharpness of the linear-to-saturation transition (fixed, see reports/devices.md)

# name: (neutral value = 4PM, lower bound, upper bound) of the current parameters
CURRENT_PARAMS: dict[str, tuple[float, float, float]] = {
    "vt0": (0.3, -0.3, 0.9),
    "i_s": (3e-7, 1e-10, 1e-4),
    "n": (1.02, 1.0, 2.0),
    "sigma": (0.02, 0.0, 0.3),
    "zeta": (0.0, 0.0, 1.0),
    "theta": (0.0, 0.0, 5.0),
    "clm": (0.0, 0.0, 5.0),
    "nd": (0.0, -0.5, 0.5),
    "sigma2": (0.0, -0.3, 0.3),
    "uc": (0.0, 0.0, 10.0),
    "qc": (1.0, 0.03, 5.0),
}
# capacitance parameters per fin (F): intrinsic inversion capacitance, overlap+fringe, junction
CAP_PARAMS: dict[str, tuple[float, float, float]] = {
    "cinv": (3e-17, 0.0, 1e-15),
    "cgso": (1e-17, 0.0, 1e-15),
    "cgdo": (1e-17, 0.0, 1e-15),
    "cj": (1e-18, 0.0, 1e-15),
}
ALL_PARAMS = tuple(CURRENT_PARAMS) + tuple(CAP_PARAMS)


def neutral() -> dict[str, float]:
    """Every parameter at its neutral value (the 4PM with zero capacitance terms)."""
    return {k: v[0] for k, v in {**CURRENT_PARAMS, **CAP_PARAMS}.items()}


def q_of(y) -> np.ndarray:
    """Normalised charge q with q - 1 + ln q = y (q = omega(y + 1), Wright omega)."""
    return np.real(wrightomega(np.asarray(y, float) + 1.0))


def _p(p: dict[str, float]) -> dict[str, float]:
    out = neutral()
    out.update(p)
    return out


def qdsat(qs, zeta: float) -> np.ndarray:
    """Drain charge at velocity saturation, x^2 - 2 (1 + 1/zeta + q_S) x + q_S^2 + 2 q_S = 0 (smaller root,
    written without cancellation); 0 if zeta = 0."""
    qs = np.asarray(qs, float)
    if zeta <= 0:
        return np.zeros_like(qs)
    b = 1.0 + 1.0 / zeta + qs
    c = qs * qs + 2.0 * qs
    return c / (b + np.sqrt(np.maximum(b * b - c, 0.0)))


def state(vgs, vds, p: dict[str, float], temp_c: float) -> dict[str, np.ndarray]:
    """Charges and intermediate quantities of the current equation at |VGS|, |VDS| >= 0."""
    p = _p(p)
    pt = float(phi_t(temp_c))
    vgs = np.asarray(vgs, float)
    vds = np.asarray(vds, float)
    nd_ = p["n"] + p["nd"] * vds
    vp = (vgs - p["vt0"] + p["sigma"] * vds + p["sigma2"] * vds * vds) / nd_
    qs = q_of(vp / pt)
    qdf = q_of((vp - vds) / pt)
    dfree = qs - qdf
    if p["zeta"] > 0:
        qsat = qdsat(qs, p["zeta"])
        dsat = qs - qsat
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            r = np.where(dsat > 0, dfree / dsat, np.inf)
            delta = np.where(np.isfinite(r), dfree / (1.0 + r ** MSAT) ** (1.0 / MSAT), 0.0)
        delta = np.where(r > 1e3, dsat, delta)
        vdsat = vp - pt * (qsat - 1.0 + np.log(np.maximum(qsat, 1e-300)))
    else:
        qsat = np.zeros_like(qs)
        delta = dfree
        vdsat = np.full_like(qs, np.inf)
    qd = qs - delta
    return dict(qs=qs, qd=qd, delta=delta, qdsat=qsat, vp=vp, vdsat=vdsat, n_d=nd_, pt=np.full_like(qs, pt))


def mobility(qavg, p: dict[str, float]) -> np.ndarray:
    """M(q) = 1 + theta q + uc (q/qc) / (1 + q/qc)^2 (current divided by it)."""
    p = _p(p)
    x = np.asarray(qavg, float) / p["qc"]
    return 1.0 + p["theta"] * qavg + p["uc"] * x / (1.0 + x) ** 2


def id_acmx(vgs, vds, p: dict[str, float], temp_c: float) -> np.ndarray:
    """Drain current magnitude (A, one fin) at |VGS|, |VDS| >= 0; broadcasts over arrays."""
    pp = _p(p)
    s = state(vgs, vds, pp, temp_c)
    qs, qd, dl = s["qs"], s["qd"], s["delta"]
    i = pp["i_s"] * dl * (qs + qd + 2.0) / (1.0 + pp["zeta"] * dl)
    i = i / mobility(0.5 * (qs + qd), pp)
    if pp["clm"] > 0:
        pt = s["pt"]
        x = (np.asarray(vds, float) - s["vdsat"]) / pt
        i = i * (1.0 + pp["clm"] * pt * np.logaddexp(0.0, x))
    return i


_GL_T = np.array([-np.sqrt(0.6), 0.0, np.sqrt(0.6)])
_GL_W = np.array([5.0, 8.0, 5.0]) / 9.0


def norm_charges(qs, qd) -> tuple[np.ndarray, np.ndarray]:
    """(q_I, q_D): total and drain-partitioned normalised inversion charge (Ward-Dutton), q_S = q_I - q_D.

    q_D = integral over the channel of (x/L) q d(x/L); the integrand is a quartic in q, so 3-point
    Gauss-Legendre is exact, and the common factor (q_S - q_D) is cancelled by hand (no 0/0 at VDS = 0).
    """
    qs, qd = np.broadcast_arrays(np.asarray(qs, float), np.asarray(qd, float))
    den = (qs + qd) / 2.0 + 1.0
    qi = ((qs * qs + qs * qd + qd * qd) / 3.0 + (qs + qd) / 2.0) / den
    acc = np.zeros_like(qs)
    for t, w in zip(_GL_T, _GL_W):
        q = qd + (qs - qd) * (1.0 + t) / 2.0
        acc = acc + w * (1.0 - t) / 2.0 * ((qs + q) / 2.0 + 1.0) * q * (q + 1.0)
    return qi, 0.5 * acc / (den * den)


def charges(vg, vd, vs, p: dict[str, float], temp_c: float) -> dict[str, np.ndarray]:
    """Terminal charges (C, one fin, NMOS sign convention, bulk at 0) at node voltages vg, vd, vs."""
    pp = _p(p)
    vg, vd, vs = (np.asarray(x, float) for x in (vg, vd, vs))
    swap = vd < vs
    lo = np.where(swap, vd, vs)
    hi = np.where(swap, vs, vd)
    s = state(vg - lo, hi - lo, pp, temp_c)
    qi, qdn = norm_charges(s["qs"], s["qd"])
    scale = pp["cinv"] * s["n_d"] * s["pt"]
    q_i = -scale * qi
    q_dn = -scale * qdn          # drain-side share (drain = the higher node)
    q_sn = q_i - q_dn
    qd_int = np.where(swap, q_sn, q_dn)
    qs_int = np.where(swap, q_dn, q_sn)
    qg = -q_i + pp["cgso"] * (vg - vs) + pp["cgdo"] * (vg - vd)
    qd = qd_int + pp["cgdo"] * (vd - vg) + pp["cj"] * vd
    qsrc = qs_int + pp["cgso"] * (vs - vg) + pp["cj"] * vs
    return dict(g=qg, d=qd, s=qsrc)


def capacitances(vgs, vds, p: dict[str, float], temp_c: float, h: float = 1e-4) -> dict[str, np.ndarray]:
    """cgg = dQg/dVg, cgd = -dQg/dVd, cdd = dQd/dVd, cdg = -dQd/dVg at (|VGS|, |VDS|), source at 0 (central differences)."""
    vgs, vds = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float))
    z = np.zeros_like(vgs)

    def q(dg, dd):
        return charges(vgs + dg, vds + dd, z, p, temp_c)

    gp, gm, dp, dm = q(h, 0), q(-h, 0), q(0, h), q(0, -h)
    return dict(cgg=(gp["g"] - gm["g"]) / (2 * h), cdg=-(gp["d"] - gm["d"]) / (2 * h),
                cgd=-(dp["g"] - dm["g"]) / (2 * h), cdd=(dp["d"] - dm["d"]) / (2 * h))


def _omega(z: float) -> float:
    """Wright omega u + ln u = z by Newton from the start the Verilog-A uses (scalar, fast)."""
    z = max(z, -500.0)
    if z < -20.0:
        u = math.exp(z)
    elif z < 1.0:
        e = math.exp(z)
        u = e / (1.0 + 0.5 * e)
    else:
        u = z - math.log(z) + math.log(z) / z
    for _ in range(8):
        u = u - (u + math.log(u) - z) * u / (1.0 + u)
    return u


def id_scalar(vgs: float, vds: float, p: dict[str, float], temp_c: float) -> float:
    """id_acmx for one bias point (plain floats, about 10x faster; the equations of models/acmx.va line by line)."""
    g = p.get
    vt0, i_s, n, sigma = p["vt0"], p["i_s"], p["n"], p["sigma"]
    zeta, theta, clm, nd = g("zeta", 0.0), g("theta", 0.0), g("clm", 0.0), g("nd", 0.0)
    sigma2, uc, qc = g("sigma2", 0.0), g("uc", 0.0), g("qc", 1.0)
    pt = K_B * (temp_c + ZERO_C_K) / Q_E
    nd_ = n + nd * vds
    vp = (vgs - vt0 + sigma * vds + sigma2 * vds * vds) / nd_
    qs = _omega(vp / pt + 1.0)
    qdf = _omega((vp - vds) / pt + 1.0)
    dfree = qs - qdf
    if zeta > 0.0:
        b = 1.0 + 1.0 / zeta + qs
        c = qs * qs + 2.0 * qs
        qsat = c / (b + math.sqrt(max(b * b - c, 0.0)))
        dsat = qs - qsat
        r = dfree / dsat
        delta = dsat if r > 1e3 else dfree / (1.0 + r ** MSAT) ** (1.0 / MSAT)
        vdsat = vp - pt * (qsat - 1.0 + math.log(max(qsat, 1e-300)))
    else:
        delta, vdsat = dfree, math.inf
    qd = qs - delta
    qavg = 0.5 * (qs + qd)
    x = qavg / qc
    i = i_s * delta * (qs + qd + 2.0) / (1.0 + zeta * delta) / (1.0 + theta * qavg + uc * x / (1.0 + x) ** 2)
    if clm > 0.0:
        xc = (vds - vdsat) / pt
        i *= 1.0 + clm * pt * (xc if xc > 30.0 else math.log1p(math.exp(xc)))
    return i
