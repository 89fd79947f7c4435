"""ACM four-parameter model (4PM) of the ULV thesis (seed 000, eqs. 6-11, 14, 33-37).

Pure functions, SI units, magnitudes (PMOS as |VGS|, |VDS|), source and bulk at 0:
  VP = (VGS - VT0 + sigma*VDS)/n,  (VP - 0)/phi_t = F(i_f),  (VP - VDS)/phi_t = F(i_r),
  ID = IS (i_f - i_r),  F(i) = sqrt(1+i) - 2 + ln(sqrt(1+i) - 1).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import wrightomega

K_B = 1.380649e-23      # J/K
Q_E = 1.602176634e-19   # C
ZERO_C_K = 273.15


def phi_t(temp_c: float | np.ndarray) -> float | np.ndarray:
    """Thermal voltage kT/q at a temperature in C."""
    return K_B * (np.asarray(temp_c, dtype=float) + ZERO_C_K) / Q_E


def uicm_f(i: float | np.ndarray) -> np.ndarray:
    """F(i) = sqrt(1+i) - 2 + ln(sqrt(1+i) - 1): normalised voltage of inversion level i (eq. 8)."""
    i = np.asarray(i, dtype=float)
    s = np.sqrt(1.0 + i)
    return s - 2.0 + np.log(i / (s + 1.0))   # s - 1 written without cancellation


def uicm_inv(y: float | np.ndarray) -> np.ndarray:
    """Inversion level i with F(i) = y. With u = sqrt(1+i) - 1: u + ln u = y + 1, u = omega(y + 1)."""
    u = np.real(wrightomega(np.asarray(y, dtype=float) + 1.0))
    return u * (2.0 + u)   # = (1+u)^2 - 1 without cancellation in weak inversion


def vds_of_levels(i_f: float, i_r: float) -> float:
    """Eq. 35: VDS/phi_t = (sqrt(1+i_f) - sqrt(1+i_r)) + ln((sqrt(1+i_f)-1)/(sqrt(1+i_r)-1))."""
    sf, sr = np.sqrt(1 + i_f), np.sqrt(1 + i_r)
    return float((sf - sr) + np.log((sf - 1) / (sr - 1)))


def gm_id_norm(i_f: float, i_r: float) -> float:
    """(gm/ID) / (gm/ID)max from eq. 33: n phi_t gm/ID = 2 (sqrt(1+i_f) - sqrt(1+i_r)) / (i_f - i_r)."""
    return float(2.0 * (np.sqrt(1 + i_f) - np.sqrt(1 + i_r)) / (i_f - i_r))


@dataclass(frozen=True)
class ThresholdInvariants:
    """The gm/ID-method constants at i_f = 3 and VDS = phi_t/2 (thesis: 2.12, 0.531, 0.88)."""

    i_f: float
    i_r: float
    gm_id_ratio: float   # gm/ID at VT0 relative to its weak-inversion maximum
    id_over_is: float    # ID(VT0) / IS


def threshold_invariants(i_f: float = 3.0, vds_over_phi_t: float = 0.5) -> ThresholdInvariants:
    """Solve eq. 35 for i_r at i_f and VDS, then the gm/ID ratio (eq. 33) and ID/IS (eq. 6)."""
    i_r = brentq(lambda ir: vds_of_levels(i_f, ir) - vds_over_phi_t, 1e-12, i_f - 1e-12, xtol=1e-14)
    return ThresholdInvariants(i_f, i_r, gm_id_norm(i_f, i_r), i_f - i_r)


def id_4pm(vgs, vds, vt0: float, i_s: float, n: float, sigma: float, temp_c: float) -> np.ndarray:
    """Drain current magnitude of the 4PM (A) at |VGS|, |VDS| (V); broadcasts over arrays."""
    pt = phi_t(temp_c)
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    vp = (vgs - vt0 + sigma * vds) / n
    return i_s * (uicm_inv(vp / pt) - uicm_inv((vp - vds) / pt))


def gm_id_4pm(vgs, vds, vt0: float, i_s: float, n: float, sigma: float, temp_c: float) -> np.ndarray:
    """gm/ID of the 4PM (1/V), eq. 33 with the levels at the bias point."""
    pt = phi_t(temp_c)
    vp = (np.asarray(vgs, float) - vt0 + sigma * np.asarray(vds, float)) / n
    i_f, i_r = uicm_inv(vp / pt), uicm_inv((vp - vds) / pt)
    return 2.0 / (n * pt * (np.sqrt(1 + i_f) + np.sqrt(1 + i_r)))
