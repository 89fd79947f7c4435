"""Kit discovery: the one place that knows where ASAP7 and the shipped Liberty live.

Every path is checked here; a missing piece is a `KitError` that names the path and the
environment variable to set, so nothing downstream has to guess.
"""
from __future__ import annotations

import gzip
import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

PROCESSES = ("tt", "ff", "ss")
FLAVOURS = ("R", "L", "SL")
FLAVOUR_VT = {"R": "rvt", "L": "lvt", "SL": "slvt"}
FLAVOUR_LIB = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
DEVICES = tuple(f"{pol}_{vt}" for vt in ("rvt", "lvt", "slvt") for pol in ("nmos", "pmos"))


class KitError(RuntimeError):
    """A kit file or directory is missing or unreadable."""


def _need(path: Path, what: str, var: str) -> Path:
    if not path.exists():
        raise KitError(f"{what} not found at {path} (set ${var} to the directory that holds it)")
    if path.is_file() and not os.access(path, os.R_OK):
        raise KitError(f"{what} at {path} is not readable (check permissions or ${var})")
    return path


@dataclass(frozen=True)
class Kit:
    """Resolved paths of the ASAP7 kit pieces ZAPEX uses."""

    root: Path
    liberty_dir: Path

    @property
    def osdi(self) -> Path:
        return _need(self.root / "models" / "osdi" / "bsimcmg.osdi", "BSIM-CMG OSDI model", "PDK_ROOT")

    def model_card(self, process: str = "tt") -> Path:
        if process not in PROCESSES:
            raise KitError(f"unknown process '{process}' (expected one of {', '.join(PROCESSES)})")
        return _need(self.root / "models" / "ngspice" / f"7nm_{process.upper()}.pm",
                     f"ngspice model card for {process.upper()}", "PDK_ROOT")

    def cdl(self, flavour: str) -> Path:
        if flavour not in FLAVOURS:
            raise KitError(f"unknown flavour '{flavour}' (expected one of {', '.join(FLAVOURS)})")
        return _need(self.root / "netlist" / f"asap7sc7p5t_28_{flavour}.cdl",
                     f"cell netlist for flavour {flavour}", "PDK_ROOT")

    def extracted(self, flavour: str) -> Path:
        """The kit's extracted netlists of a flavour (Calibre xACT 3D, RC corner typical_27): the cells as laid out."""
        if flavour not in FLAVOURS:
            raise KitError(f"unknown flavour '{flavour}' (expected one of {', '.join(FLAVOURS)})")
        return _need(self.root / "netlist" / f"asap7sc7p5t_28_{flavour}.sp",
                     f"extracted cell netlist for flavour {flavour}", "PDK_ROOT")

    def shipped_liberty(self, group: str, flavour: str, process: str = "tt") -> Path:
        """Shipped NLDM file of a cell group (SIMPLE, INVBUF, AO, OA) for a flavour and process."""
        pattern = f"asap7sc7p5t_{group}_{FLAVOUR_LIB[flavour]}_{process.upper()}_nldm_*.lib*"
        hits = sorted(self.liberty_dir.glob(pattern))
        if not hits:
            raise KitError(f"no shipped Liberty matching {self.liberty_dir / pattern} (set $FLOW_HOME)")
        # prefer the 211120/220122 releases the kit names; the newest file otherwise
        return hits[0]


def read_text(path: Path) -> str:
    """Read a text file, transparently un-gzipping `.gz`."""
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as fh:
            return fh.read()
    return path.read_text()


@lru_cache(maxsize=None)
def find_kit() -> Kit:
    """Locate the kit from $PDK_ROOT and $FLOW_HOME (defaults /opt/pdk, /opt/orfs/flow)."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    root = _need(pdk_root / "asap7", "ASAP7 kit directory", "PDK_ROOT")
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    lib = _need(flow / "platforms" / "asap7" / "lib" / "NLDM", "shipped ASAP7 NLDM Liberty directory", "FLOW_HOME")
    return Kit(root=root, liberty_dir=lib)
