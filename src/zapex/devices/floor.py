"""The measured current floor and the 4PM's fixed domain per flavour.

A small nested sweep around VGS = 0 (`decks/dc_floor.sp`, VGS -0.20..0.20 V, VDS 0..0.70 V) per device and
temperature. At VGS = -0.20 V the channel is off, so the current there is the gate-independent floor
(GIDL when it grows as VGS goes more negative, junction leakage otherwise). Neither the 4PM nor the
extended model has that floor, so a point is fittable only where it is at most LEAK_SHARE of the
current, and above 1000 quanta of ngspice's current resolution:
    floor(VDS) = max(RESOLUTION_FACTOR * quantum, leak(VDS) / LEAK_SHARE).
The 4PM's domain of a flavour starts at the smallest VGS above which both devices of the flavour are
above their floor at every VDS of the domain and every temperature of the corner list; it does not move
with temperature. The upper edges are the ULV domain's 0.30 V.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit import Kit
from ..sim import Job, RunResult, render_deck
from .extract import RESOLUTION_FACTOR, id_quantum

LEAK_SHARE = 0.05          # the leakage may be at most 5 % of the current (the 5 % error bound)
VGS_OFF_V = -0.20          # the channel is off here: what flows is the floor
VGS_TOP_V = 0.20
DOMAIN_VMAX_V = 0.30       # upper edge of the 4PM domain (VGS and VDS)
VDS_MIN_V = 0.005
VDS_TOP_V = 0.70          # the floor sweep covers the whole VDS range (sub-floor causes of the extended model)
STEP_V = 0.005


def floor_job(kit: Kit, device: str, temp_c: float, process: str = "tt", model_card: Path | None = None) -> Job:
    """Nested sweep VGS -0.20..0.20 V x VDS 0..0.70 V (5 mV) for one device and temperature."""
    card = Path(model_card) if model_card else kit.model_card(process)
    s = -1 if device.startswith("pmos") else 1
    deck = render_deck("dc_floor.sp", device=device, nfin=1, l="20n", temp_c=f"{temp_c:g}", process=process,
                       model_card=card, vgs_start=f"{s * VGS_OFF_V:g}", vgs_stop=f"{s * VGS_TOP_V:g}",
                       vgs_step=f"{s * STEP_V:g}", vds_stop=f"{s * VDS_TOP_V:g}", vds_step=f"{s * STEP_V:g}")
    return Job(deck, (card,), f"floor {device} {process} {temp_c:g}C", osdi=kit.osdi)


@dataclass
class Floor:
    """Currents around VGS = 0 of one device and temperature, and the floor they imply."""

    device: str
    temp_c: float
    vgs: np.ndarray          # signed magnitudes (-0.20 .. 0.20)
    vds: np.ndarray
    id: np.ndarray           # (vgs, vds), A
    quantum: float
    key: str

    @property
    def leak(self) -> np.ndarray:
        """Gate-independent floor against VDS: the current at VGS = -0.20 V."""
        return self.id[0]

    @property
    def gidl(self) -> np.ndarray:
        """True where the off current grows as VGS goes more negative (GIDL) rather than staying flat."""
        k = int(np.argmin(abs(self.vgs - VGS_OFF_V / 2)))
        return self.id[0] > 1.2 * self.id[k]

    def floor(self) -> np.ndarray:
        """floor(VDS) (A): the larger of 1000 current quanta and leak / LEAK_SHARE."""
        return np.maximum(RESOLUTION_FACTOR * self.quantum, self.leak / LEAK_SHARE)

    def vgs_min(self, vds_max: float = DOMAIN_VMAX_V) -> float:
        """Smallest VGS >= 0 of the grid above which ID >= floor(VDS) for every VDS in [VDS_MIN_V, vds_max]."""
        cols = (self.vds >= VDS_MIN_V - 1e-9) & (self.vds <= vds_max + 1e-9)
        ok = (self.id[:, cols] >= self.floor()[cols]).all(axis=1)
        rows = np.nonzero(self.vgs >= -1e-9)[0]
        good = [i for i in rows if ok[i:].all()]
        return float(self.vgs[good[0]]) if good else float("nan")


def floor_from_result(res: RunResult, device: str, temp_c: float) -> Floor:
    """Reshape the VDS-major raw vectors of the floor sweep into a Floor (magnitudes, VGS signed)."""
    p = res.raw.plot()
    s = -1.0 if device.startswith("pmos") else 1.0
    vg = np.round(s * np.real(p["v(g)"]), 9)
    vd = np.round(np.abs(np.real(p["v(d)"])), 9)
    idd = np.abs(np.real(p["i(vd)"]))
    vgs, vds = np.unique(vg), np.unique(vd)
    if vgs.size * vds.size != idd.size:
        raise ValueError(f"floor {device} {temp_c:g} C: raw has {idd.size} points, not {vgs.size} x {vds.size}")
    i2 = idd.reshape(vds.size, vgs.size).T
    return Floor(device, temp_c, vgs, vds, i2, id_quantum(i2), res.key)


def flavour_domain(floors: list[Floor]) -> tuple[float, Floor]:
    """(vgs_min, binding Floor): the largest vgs_min over the flavour's devices and temperatures."""
    vals = [(f.vgs_min(), f) for f in floors]
    bad = [f for v, f in vals if not np.isfinite(v)]
    if bad:
        raise ValueError(f"{bad[0].device} {bad[0].temp_c:g} C: current never rises above its floor up to "
                         f"VGS = {VGS_TOP_V} V (floor sweep {bad[0].key[:12]})")
    return max(vals, key=lambda x: x[0])


def subfloor_cause(floor: Floor, i_d: float, vds: float) -> str:
    """What dominates a current below the fit floor at VDS: the current quantum, GIDL, junction leakage or the channel."""
    j = int(np.argmin(abs(floor.vds - vds)))
    if i_d < RESOLUTION_FACTOR * floor.quantum:
        return "quantum"
    if floor.leak[j] >= 0.5 * i_d:
        return "gidl" if floor.gidl[j] else "junction"
    return "channel"
