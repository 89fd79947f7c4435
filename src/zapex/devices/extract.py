"""gm/ID extraction of VT0, IS and n (thesis Annex A, eqs. 33-36) and DIBL sigma (eq. 37).

Linear region at VDS = phi_t/2. n comes from the weak-inversion plateau of gm/ID, found as the
longest flat VGS window (spread within PLATEAU_TOL of its median), not as a single maximum:
near the bottom of the sweep the current is at the resolution of ngspice's current (a few 1e-15 A,
measured per sweep as ID_QUANTUM) or bent by a gate-independent leakage floor, which makes spikes
and dips in gm/ID; such points are excluded. The constants 0.531 and 0.88 are computed from eq. 35
(`acm.threshold_invariants`), never typed in.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import acm
from .lut import Lut, gm_id_of

PLATEAU_TOL = 0.02          # plateau: (max - min) / median of gm/ID within 2 %
RESOLUTION_FACTOR = 1000.0  # gm/ID only where ID >= 1000 current quanta (gm/ID noise < ~1 %)
GMID_VGS_START_V = -0.20    # the gm/ID sweep starts below 0 so the SLVT plateau is inside it
GMID_VGS_STEP_V = 0.001


ABSTOL_A = 1e-12            # ngspice's default absolute current tolerance: resolution is probed below it


def id_quantum(i_d: np.ndarray) -> float:
    """Smallest non-zero step between sorted ID values below 1 pA: the resolution of the simulated current.

    0 when fewer than 3 values lie below 1 pA (the resolution is not reached by the sweep).
    """
    v = np.unique(np.abs(i_d))
    v = v[(v > 0) & (v < ABSTOL_A)]
    d = np.diff(v)
    d = d[d > 0]
    return float(d.min()) if v.size >= 3 and d.size else 0.0


@dataclass(frozen=True)
class Plateau:
    """Weak-inversion plateau of gm/ID: VGS window, median value and flatness."""

    vgs_lo: float
    vgs_hi: float
    gm_id_max: float     # median gm/ID in the window (1/V)
    flatness_pct: float  # (max - min) / median in the window, %
    n_points: int


def find_plateau(vgs: np.ndarray, gm_id: np.ndarray, ok: np.ndarray, tol: float = PLATEAU_TOL) -> Plateau:
    """Longest contiguous run of usable points whose gm/ID spread stays within tol of its median."""
    best = (0, 0)
    n = len(vgs)
    i = 0
    while i < n:
        if not ok[i]:
            i += 1
            continue
        j = i
        lo = hi = gm_id[i]
        while j + 1 < n and ok[j + 1]:
            lo2, hi2 = min(lo, gm_id[j + 1]), max(hi, gm_id[j + 1])
            if (hi2 - lo2) > tol * 0.5 * (hi2 + lo2):
                break
            lo, hi, j = lo2, hi2, j + 1
        if j - i + 1 > best[1] - best[0]:
            best = (i, j + 1)
        i += 1
    a, b = best
    if b - a < 5:
        raise ValueError("no weak-inversion plateau of gm/ID found (fewer than 5 flat points)")
    seg = gm_id[a:b]
    med = float(np.median(seg))
    return Plateau(float(vgs[a]), float(vgs[b - 1]), med, float((seg.max() - seg.min()) / med * 100), b - a)


@dataclass(frozen=True)
class GmIdResult:
    """gm/ID method output for one device and temperature."""

    vt0: float          # VT0 (V), corrected for DIBL at VDS = phi_t/2 when sigma is given
    vgs_t: float        # VGS where gm/ID = 0.531 (gm/ID)max
    i_s: float          # IS = ID(VGS_T) / 0.88 (A)
    n: float            # 1 / (phi_t (gm/ID)max)
    plateau: Plateau
    id_quantum: float   # measured current resolution of the sweep (A)
    vgs: np.ndarray
    id: np.ndarray
    gm_id: np.ndarray


def extract_gmid(vgs: np.ndarray, i_d: np.ndarray, temp_c: float, sigma: float = 0.0) -> GmIdResult:
    """VT0, IS, n from a VGS sweep at VDS = phi_t/2 (eqs. 33-36).

    VP = 0 at i_f = 3, so VGS_T - VT0 + sigma phi_t/2 = 0 and VT0 = VGS_T + sigma phi_t/2.
    """
    inv = acm.threshold_invariants(3.0, 0.5)
    pt = float(acm.phi_t(temp_c))
    g = gm_id_of(vgs, i_d)
    q = id_quantum(i_d)
    ok = np.isfinite(g) & (i_d >= RESOLUTION_FACTOR * q) & (g > 0) & (g <= 1.0 / pt)
    plat = find_plateau(vgs, g, ok)
    target = inv.gm_id_ratio * plat.gm_id_max
    k0 = int(np.searchsorted(vgs, plat.vgs_hi))
    below = np.nonzero(g[k0:] < target)[0]
    if below.size == 0:
        raise ValueError("gm/ID never falls to 0.531 of its plateau within the sweep")
    k = k0 + int(below[0])
    f = (g[k - 1] - target) / (g[k - 1] - g[k])
    vgs_t = float(vgs[k - 1] + f * (vgs[k] - vgs[k - 1]))
    id_t = float(np.exp(np.interp(vgs_t, vgs[k - 1:k + 1], np.log(i_d[k - 1:k + 1]))))
    return GmIdResult(vgs_t + sigma * pt / 2, vgs_t, id_t / inv.id_over_is, 1.0 / (pt * plat.gm_id_max),
                      plat, q, vgs, i_d, g)


@dataclass(frozen=True)
class SigmaResult:
    """DIBL factor from gmd/gm in saturation (eq. 37), with its spread over the bias window."""

    sigma: float
    sigma_min: float
    sigma_max: float
    vgs_lo: float
    vgs_hi: float
    vds_lo: float
    vds_hi: float


def extract_sigma(lut: Lut, vgs_t: float, vds_lo: float = 0.15, vds_hi: float = 0.30) -> SigmaResult:
    """sigma = gmd/gm (eq. 37) on the LUT in saturation and weak inversion.

    Window: VDS in [vds_lo, vds_hi] (>= 6 phi_t, saturated) and VGS from VGS_T - 0.15 V to
    VGS_T - 0.05 V (weak inversion, i_f << 1), clipped to VGS >= 0.02 V and to points whose
    current is above 1000 quanta. The median over the window is sigma; min/max show the spread.
    """
    with np.errstate(divide="ignore", invalid="ignore"):
        ln = np.log(np.where(lut.id > 0, lut.id, np.nan))
    gm = np.gradient(ln, lut.vgs, axis=0)
    gmd = np.gradient(ln, lut.vds, axis=1)
    q = id_quantum(lut.id)
    vg_lo, vg_hi = max(0.02, vgs_t - 0.15), max(0.04, vgs_t - 0.05)
    gi = (lut.vgs >= vg_lo - 1e-9) & (lut.vgs <= vg_hi + 1e-9)
    di = (lut.vds >= vds_lo - 1e-9) & (lut.vds <= vds_hi + 1e-9)
    with np.errstate(divide="ignore", invalid="ignore"):
        r = (gmd / gm)[np.ix_(gi, di)]
    r = r[(lut.id[np.ix_(gi, di)] >= RESOLUTION_FACTOR * q) & np.isfinite(r)]
    if r.size < 5:
        raise ValueError(f"{lut.device} {lut.temp_c:g} C: too few usable points for sigma")
    return SigmaResult(float(np.median(r)), float(r.min()), float(r.max()), vg_lo, vg_hi, vds_lo, vds_hi)
