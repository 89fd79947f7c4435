"""The extended model for ngspice: compile `models/acmx.va` with openvaf, write drop-in model cards.

`compile_model()` builds out/devices/models/acmx.osdi (rebuilt when the .va is newer; never committed).
`write_card()` writes out/devices/models/acm_<process>_<temp>c.pm with `.model nmos_rvt` .. `.model pmos_slvt`
(the kit's names), so a kit netlist with instances like `N1 d g s b nmos_rvt l=20n nfin=3` runs on it by
including this card instead of the kit's 7nm_<P>.pm. A card carries only the devices whose ACMX row passed its
held-out gate (zapex.devices.written). `model_set()` gives the (card, osdi) pair that the cell characterisation
takes in place of the kit's, or raises LeftOutError for a device that was left out.
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path
from typing import Iterable

import numpy as np

from .. import REPO_ROOT
from ..corners import is_extrapolated
from ..kit import KitError
from ..sim import Job, render_deck, run_jobs
from ..sim.cache import out_dir
from . import acmx
from .written import card_name

VA_FILE = REPO_ROOT / "models" / "acmx.va"
MODULE = "acmx"


class ModelBuildError(KitError):
    """openvaf is missing or failed on the Verilog-A model."""


def models_dir() -> Path:
    d = out_dir() / "devices" / "models"
    d.mkdir(parents=True, exist_ok=True)
    return d


def osdi_path() -> Path:
    return models_dir() / f"{MODULE}.osdi"


def compile_model(force: bool = False) -> Path:
    """openvaf models/acmx.va -o out/devices/models/acmx.osdi (skipped when up to date)."""
    out = osdi_path()
    if not force and out.is_file() and out.stat().st_mtime >= VA_FILE.stat().st_mtime:
        return out
    exe = shutil.which("openvaf")
    if exe is None:
        raise ModelBuildError("openvaf not found on PATH: install OpenVAF to compile models/acmx.va")
    tmp = out.with_suffix(".tmp.osdi")
    proc = subprocess.run([exe, str(VA_FILE), "-o", str(tmp)], capture_output=True, text=True)
    if proc.returncode != 0 or not tmp.is_file():
        raise ModelBuildError(f"openvaf failed on {VA_FILE} (status {proc.returncode}):\n{proc.stdout}{proc.stderr}")
    tmp.replace(out)
    return out


def card_path(process: str, temp_c: float) -> Path:
    return models_dir() / card_name(process, temp_c)


def model_line(device: str, p: dict[str, float]) -> str:
    """`.model <device> acmx type=+-1 ...` with every parameter of the model."""
    typ = -1 if device.startswith("pmos") else 1
    vals = " ".join(f"{k}={p[k]:.9g}" for k in acmx.ALL_PARAMS)
    return f".model {device} {MODULE} type={typ} {vals}"


def write_card(process: str, temp_c: float, params: dict[str, dict[str, float]], provenance: str = "",
               path: Path | None = None) -> Path:
    """Write the drop-in card of one process and temperature; `params` maps kit device name -> acmx parameters."""
    osdi = osdi_path()
    ext = is_extrapolated(temp_c)
    lines = [f"* ZAPEX ACMX model card: process {process}, {temp_c:g} C"
             + (" -- EXTRAPOLATED (below the kit's qualified -40 C)" if ext else ""),
             f"* Drop-in for the kit's 7nm_{process.upper()}.pm: same model names, instances unchanged",
             "*   (e.g. N1 d g s b nmos_rvt l=20n nfin=3); parameters are per fin, valid at L = 20 nm and at this",
             f"*   temperature only (run the deck with .temp {temp_c:g}).",
             "* Load the compiled module first. In .spiceinit:",
             f"*   osdi {osdi}",
             "* or in the deck:",
             f"*   .control / pre_osdi {osdi} / .endc",
             f"* Module: {VA_FILE.relative_to(REPO_ROOT)} compiled by openvaf (zapex.devices.card.compile_model).",
             f"* Equations: src/zapex/devices/acmx.py. {provenance}".rstrip()]
    lines += [model_line(d, params[d]) for d in params]
    p = Path(path) if path else card_path(process, temp_c)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("\n".join(lines) + "\n")
    return p


def card_devices(card: Path) -> tuple[str, ...]:
    """The device names a written card defines (`.model <device> ...`)."""
    return tuple(ln.split()[1] for ln in Path(card).read_text().splitlines()
                 if ln.lower().startswith(".model ") and len(ln.split()) > 1)


def model_set(process: str, temp_c: float, devices: Iterable[str] | None = None):
    """The card and OSDI of the extended model at one process and temperature (for characterise_cell).

    A card carries only the devices whose ACMX row passed its held-out gate: when one of `devices` is not on it
    (or no device passed there, so no card was written) this raises LeftOutError naming each device left out with
    its measured error; KitError when `make devices` has not run at all."""
    from ..cells.characterise import ModelSet
    from .params import LeftOutError, candidates_path, left_out_reason
    card = card_path(process, temp_c)
    want = tuple(devices or ())
    if not card.is_file():
        if not candidates_path("acmx").is_file():
            raise KitError(f"extended-model card {card} not found (run `make devices`)")
        miss = want or tuple(f"{p}_{v}" for v in ("rvt", "lvt", "slvt") for p in ("nmos", "pmos"))
        raise LeftOutError(process, temp_c, "acmx", {d: left_out_reason("acmx", d, process, temp_c) for d in miss},
                           where=f"the card {card.name} (not written: no device passed there)")
    have = set(card_devices(card))
    miss = [d for d in want if d not in have]
    if miss:
        raise LeftOutError(process, temp_c, "acmx", {d: left_out_reason("acmx", d, process, temp_c) for d in miss})
    return ModelSet(card, compile_model())


def check_points(devices: tuple[str, ...], n: int, seed: int = 1, vmax: float = 0.70) -> list[tuple[str, float, float, int]]:
    """Random (device, vgs, vds, nfin) bias points, VDS of both signs, |VGS|, |VDS| <= vmax (signed for PMOS)."""
    rng = np.random.default_rng(seed)
    out = []
    for dev in devices:
        s = -1.0 if dev.startswith("pmos") else 1.0
        for _ in range(n):
            vgs, vds = rng.uniform(0.0, vmax), rng.uniform(-vmax / 2, vmax)
            out.append((dev, s * round(vgs, 4), s * round(vds, 4), int(rng.integers(1, 5))))
    return out


def check_job(card: Path, temp_c: float, pts: list[tuple[str, float, float, int]]) -> Job:
    """One .op deck with an instance per bias point on the card (the compiled module loaded by .spiceinit)."""
    inst = []
    for k, (dev, vgs, vds, nf) in enumerate(pts):
        inst += [f"N{k} d{k} g{k} 0 0 {dev} l=20n nfin={nf}", f"Vg{k} g{k} 0 {vgs:.6g}", f"Vd{k} d{k} 0 {vds:.6g}"]
    deck = render_deck("op_points.sp", title=f"{len(pts)} points", model_card=card, temp_c=f"{temp_c:g}",
                       reltol="1e-9", instances="\n".join(inst))
    return Job(deck, (Path(card),), f"acmx check {Path(card).name} {len(pts)} points", osdi=compile_model())


def check_card(card: Path, temp_c: float, params: dict[str, dict[str, float]], n: int = 20,
               seed: int = 1, jobs: int = 1) -> dict:
    """ngspice DC of the compiled model against acmx.id_acmx at random bias points: worst relative error."""
    pts = check_points(tuple(params), n, seed)
    r = run_jobs([check_job(card, temp_c, pts)], jobs)[0]
    p = r.raw.plot()
    worst, where, errs = 0.0, "", []
    for k, (dev, vgs, vds, nf) in enumerate(pts):
        i_ng = -float(np.real(p[f"i(vd{k})"][0]))          # current into the drain (source convention)
        s = -1.0 if dev.startswith("pmos") else 1.0
        g, d = s * vgs, s * vds
        i_py = s * nf * (float(acmx.id_acmx(g, d, params[dev], temp_c)) if d >= 0
                         else -float(acmx.id_acmx(g - d, -d, params[dev], temp_c)))
        e = abs(i_ng / i_py - 1) * 100 if i_py != 0 else abs(i_ng) * 1e12
        errs.append(e)
        if e > worst:
            worst, where = e, f"{dev} VGS={vgs:g} VDS={vds:g} nfin={nf}: ngspice {i_ng:.6g} A, Python {i_py:.6g} A"
    return dict(max_err_pct=worst, median_err_pct=float(np.median(errs)), n_points=len(pts), worst=where, key=r.key)
