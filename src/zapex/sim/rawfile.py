"""Reader for ngspice's binary raw format (real and complex, several plots per file), in numpy.

Format: per plot an ASCII header (Title, Date, Plotname, Flags, No. Variables, No. Points,
Variables: index/name/type lines) followed by `Binary:` and points x variables float64
(complex: two float64 per value). Anything short or malformed raises RawFileError.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file is truncated, corrupt, or not in ngspice binary format."""


@dataclass
class RawPlot:
    title: str
    plotname: str
    flags: str
    names: list[str]
    units: list[str]
    data: np.ndarray  # shape (points, variables); complex128 if flags has 'complex'

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        for i, n in enumerate(self.names):
            if n.lower() == key:
                return self.data[:, i]
        raise KeyError(f"no variable '{name}' in plot '{self.plotname}' (have: {', '.join(self.names)})")

    def __contains__(self, name: str) -> bool:
        return name.lower() in (n.lower() for n in self.names)


@dataclass
class RawFile:
    path: str
    plots: list[RawPlot] = field(default_factory=list)

    def plot(self, plotname_prefix: str = "") -> RawPlot:
        """First plot whose Plotname starts with the prefix (case-insensitive)."""
        for p in self.plots:
            if p.plotname.lower().startswith(plotname_prefix.lower()):
                return p
        raise KeyError(f"{self.path}: no plot starting with '{plotname_prefix}' "
                       f"(have: {[p.plotname for p in self.plots]})")


def _parse_header(buf: bytes, pos: int, path: str) -> tuple[dict, list[str], list[str], int]:
    end = buf.find(b"Binary:\n", pos)
    if end < 0:
        if buf.find(b"Values:\n", pos) >= 0:
            raise RawFileError(f"{path}: ASCII raw file; ZAPEX reads binary raw files (run ngspice with -r)")
        raise RawFileError(f"{path}: truncated or corrupt raw file: no 'Binary:' marker after byte {pos}")
    lines = buf[pos:end].decode("latin-1").splitlines()
    meta: dict[str, str] = {}
    names: list[str] = []
    units: list[str] = []
    in_vars = False
    for line in lines:
        if in_vars and line[:1] in ("\t", " ") and line.strip():
            parts = line.split()
            if len(parts) < 3:
                raise RawFileError(f"{path}: bad variable line '{line.strip()}'")
            names.append(parts[1])
            units.append(parts[2])
            continue
        in_vars = False
        if ":" in line:
            k, v = line.split(":", 1)
            meta[k.strip().lower()] = v.strip()
            if k.strip().lower() == "variables":
                in_vars = True
    for k in ("plotname", "flags", "no. variables", "no. points"):
        if k not in meta:
            raise RawFileError(f"{path}: raw header lacks '{k}'")
    try:
        nvar = int(meta["no. variables"])
        int(meta["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: raw header counts are not integers") from None
    if len(names) != nvar:
        raise RawFileError(f"{path}: header says {nvar} variables, lists {len(names)}")
    return meta, names, units, end + len(b"Binary:\n")


def read_raw(path: str | Path) -> RawFile:
    """Read every plot of an ngspice binary raw file."""
    path = str(path)
    try:
        buf = Path(path).read_bytes()
    except OSError as exc:
        raise RawFileError(f"{path}: cannot read raw file ({exc})") from None
    if not buf:
        raise RawFileError(f"{path}: empty raw file (the run produced no data)")
    raw = RawFile(path)
    pos = 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        meta, names, units, start = _parse_header(buf, pos, path)
        nvar, npts = len(names), int(meta["no. points"])
        cplx = "complex" in meta["flags"].lower()
        width = 16 if cplx else 8
        nbytes = npts * nvar * width
        if start + nbytes > len(buf):
            raise RawFileError(f"{path}: truncated raw file: plot '{meta['plotname']}' needs {nbytes} "
                               f"data bytes, only {len(buf) - start} present")
        arr = np.frombuffer(buf, dtype="<f8", count=npts * nvar * (2 if cplx else 1), offset=start)
        if cplx:
            arr = arr.view("<c16")
        data = arr.reshape(npts, nvar).copy()
        raw.plots.append(RawPlot(meta.get("title", ""), meta["plotname"], meta["flags"].lower(),
                                 names, units, data))
        pos = start + nbytes
    if not raw.plots:
        raise RawFileError(f"{path}: no plots in raw file")
    return raw
