"""Device look-up tables: ID(VGS, VDS) and gm/ID of one FinFET per temperature, from one DC deck.

Grid: VGS and VDS from 0 to 0.70 V in 5 mV steps (141 x 141), magnitudes (PMOS swept negative).
gm/ID = d ln(ID)/dVGS by second-order central finite differences of ln(ID) on the grid: ln(ID)
is smooth over the decades ID spans, and with reltol = 1e-6 the relative noise of ID (~1e-6)
over a 10 mV central step gives ~1e-4 /V of noise on values of 5 to 55 /V. At VDS = 0 the
current is zero by symmetry, so that column of gm/ID is NaN.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..corners import temp_tag
from ..kit import Kit
from ..sim import Job, RunResult, render_deck
from ..sim.cache import out_dir
from ..sim.runner import ngspice_version

L_M = 20e-9
VMAX_V = 0.70
STEP_V = 0.005


def polarity(device: str) -> str:
    """'nmos' or 'pmos' from a device name."""
    return device.split("_")[0]


def _sign(device: str) -> int:
    return -1 if polarity(device) == "pmos" else 1


def lut_job(kit: Kit, device: str, temp_c: float, process: str = "tt", nfin: int = 1,
            step_v: float = STEP_V, vmax_v: float = VMAX_V, model_card: Path | None = None) -> Job:
    """The nested DC sweep deck (decks/dc_sweep.sp) for one device and temperature."""
    card = Path(model_card) if model_card else kit.model_card(process)
    s = _sign(device)
    deck = render_deck("dc_sweep.sp", device=device, nfin=nfin, l="20n", temp_c=f"{temp_c:g}", process=process,
                       model_card=card, vgs_stop=f"{s * vmax_v:g}", vgs_step=f"{s * step_v:g}",
                       vds_stop=f"{s * vmax_v:g}", vds_step=f"{s * step_v:g}")
    return Job(deck, (card,), f"lut {device} nfin={nfin} {process} {temp_c:g}C step={step_v:g}", osdi=kit.osdi)


def vgs_sweep_job(kit: Kit, device: str, temp_c: float, vds_v: float, process: str = "tt", nfin: int = 1,
                  vgs_start_v: float = 0.0, vgs_stop_v: float = VMAX_V, vgs_step_v: float = 0.001,
                  model_card: Path | None = None) -> Job:
    """A single VGS sweep at fixed |VDS| (decks/dc_vgs.sp), e.g. the gm/ID sweep at VDS = phi_t/2."""
    card = Path(model_card) if model_card else kit.model_card(process)
    s = _sign(device)
    deck = render_deck("dc_vgs.sp", device=device, nfin=nfin, l="20n", temp_c=f"{temp_c:g}", process=process,
                       model_card=card, vds=f"{s * vds_v:.9g}", vgs_start=f"{s * vgs_start_v:.9g}",
                       vgs_stop=f"{s * vgs_stop_v:.9g}", vgs_step=f"{s * vgs_step_v:.9g}")
    return Job(deck, (card,), f"vgs sweep {device} {process} {temp_c:g}C vds={vds_v:.4g}", osdi=kit.osdi)


def gm_id_of(vgs: np.ndarray, i_d: np.ndarray) -> np.ndarray:
    """d ln(ID)/dVGS along axis 0 by central differences (second order at the ends); NaN where ID <= 0."""
    with np.errstate(divide="ignore", invalid="ignore"):
        ln = np.where(i_d > 0, np.log(np.where(i_d > 0, i_d, 1.0)), np.nan)
        return np.gradient(ln, vgs, axis=0, edge_order=2)


@dataclass
class Lut:
    """ID and gm/ID on a (vgs, vds) grid, magnitudes in SI units, with provenance."""

    device: str
    process: str
    temp_c: float
    nfin: int
    vgs: np.ndarray
    vds: np.ndarray
    id: np.ndarray      # shape (len(vgs), len(vds))
    gm_id: np.ndarray
    key: str
    model_card: str
    id_floor: float = 0.0   # currents below this are under the resolution of ngspice's current (not fitted)

    def at(self, vgs_v: float, vds_v: float) -> float:
        """ID at a grid point (nearest grid node)."""
        return float(self.id[int(np.argmin(abs(self.vgs - vgs_v))), int(np.argmin(abs(self.vds - vds_v)))])


def lut_from_result(res: RunResult, job: Job, device: str, process: str, temp_c: float, nfin: int = 1) -> Lut:
    """Reshape the VDS-major raw vectors of a nested sweep into a (vgs, vds) Lut."""
    p = res.raw.plot()
    vg, vd, idd = np.abs(p["v(g)"]), np.abs(p["v(d)"]), np.abs(np.real(p["i(vd)"]))
    vgs = np.unique(np.round(vg, 9))
    vds = np.unique(np.round(vd, 9))
    if vgs.size * vds.size != idd.size:
        raise ValueError(f"{job.label}: raw has {idd.size} points, not {vgs.size} x {vds.size}")
    i2 = idd.reshape(vds.size, vgs.size).T
    card = job.includes[0]
    return Lut(device, process, temp_c, nfin, vgs, vds, i2, gm_id_of(vgs, i2), res.key, str(card))


def lut_paths(device: str, process: str, temp_c: float, root: Path | None = None) -> tuple[Path, Path]:
    """(npz, csv) paths of a LUT: out/devices/lut/<device>_<process>_<temp>c.*"""
    d = (root or out_dir() / "devices" / "lut")
    stem = f"{device}_{process}_{temp_tag(temp_c)}c"
    return d / f"{stem}.npz", d / f"{stem}.csv"


def write_lut(lut: Lut, root: Path | None = None) -> tuple[Path, Path]:
    """Write the .npz (with the resolution floor and the run's key) and the .csv (long format, `#` header with
    provenance)."""
    npz, csv = lut_paths(lut.device, lut.process, lut.temp_c, root)
    npz.parent.mkdir(parents=True, exist_ok=True)
    # id_floor and key: what zapex.devices.written needs to recompute a written row's held-out error on this LUT
    np.savez_compressed(npz, vgs=lut.vgs, vds=lut.vds, id=lut.id, gm_id=lut.gm_id, id_floor=float(lut.id_floor),
                        key=str(lut.key))
    step = float(lut.vgs[1] - lut.vgs[0])
    hdr = [f"# device: {lut.device}", f"# model file: {lut.model_card}", f"# process: {lut.process}",
           f"# temperature: {lut.temp_c:g} C" + (" (extrapolated: below -40 C)" if lut.temp_c < -40 else ""),
           f"# nfin: {lut.nfin}", f"# L: {L_M:g} m",
           f"# grid: vgs 0..{lut.vgs[-1]:g} V and vds 0..{lut.vds[-1]:g} V, step {step:g} V (magnitudes)",
           f"# gm_id: central finite differences of ln(id) along vgs (1/V); NaN where id = 0",
           f"# ngspice version: {ngspice_version()}", f"# deck hash: {lut.key}"]
    G, D = np.meshgrid(lut.vgs, lut.vds, indexing="ij")
    data = np.column_stack([G.ravel(), D.ravel(), lut.id.ravel(), lut.gm_id.ravel()])
    with open(csv, "w") as fh:
        fh.write("\n".join(hdr) + "\n" + "vgs,vds,id,gm_id\n")
        np.savetxt(fh, data, delimiter=",", fmt="%.9g")
    return npz, csv


def load_lut(device: str, process: str, temp_c: float, root: Path | None = None) -> dict[str, np.ndarray]:
    """Arrays of a written LUT (.npz)."""
    npz, _ = lut_paths(device, process, temp_c, root)
    with np.load(npz) as z:
        return {k: z[k] for k in z.files}
