"""Corner list: parse, validate and name corners (`<process>_<vdd>v_<temp>c`).

The file format is one `key = values` line per setting; any bad line is rejected with
its line number and the reason, so a typo never silently drops a corner.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import REPO_ROOT
from .kit import FLAVOURS, PROCESSES

QUALIFIED_TEMP_MIN_C = -40.0   # the kit's models are qualified from -40 C
DEFAULT_CORNERS = REPO_ROOT / "corners" / "default.corners"
_KEYS = ("process", "flavours", "temps_c", "vdd_v", "liberty", "cells", "sweep_cells", "netlists")
_OPTIONAL = ("cells", "sweep_cells", "netlists")
NETLISTS = ("plain", "extracted")   # the kit's CDL (devices only) or its extracted netlists (the cells as laid out)
DEFAULT_NETLISTS = "extracted"
# The default of the `cells` key: one cell of each kind the first round characterised.
DEFAULT_CELLS = ("INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_L", "NOR3xp33_ASAP7_75t_SL", "AOI22xp5_ASAP7_75t_R",
                 "OAI211xp5_ASAP7_75t_SL", "XOR2xp5_ASAP7_75t_L", "BUFx4_ASAP7_75t_R")
# The default of `sweep_cells`: cell kinds (no flavour suffix) run at every VDD and temperature of the list.
DEFAULT_SWEEP_CELLS = ("INVx1", "NAND2xp33")
_NAME_RE = re.compile(r"^(tt|ff|ss)_(\d+)p(\d+)v_(m?)(\d+)c$")


class CornerError(ValueError):
    """A corner list entry is malformed or impossible."""


def is_extrapolated(temp_c: float) -> bool:
    """True below the kit's qualified range (-40 C): such figures are model extrapolations."""
    return temp_c < QUALIFIED_TEMP_MIN_C


def temp_tag(temp_c: float) -> str:
    """'25' -> '25', -55 -> 'm55' (the `<temp>` part of file and corner names)."""
    t = int(round(temp_c))
    return f"m{-t}" if t < 0 else f"{t}"


def corner_name(process: str, vdd_v: float, temp_c: float) -> str:
    """tt, 0.3, -55 -> 'tt_0p30v_m55c'."""
    return f"{process}_{vdd_v:.2f}".replace(".", "p") + f"v_{temp_tag(temp_c)}c"


@dataclass(frozen=True)
class Corner:
    process: str
    vdd_v: float
    temp_c: float

    @property
    def name(self) -> str:
        return corner_name(self.process, self.vdd_v, self.temp_c)

    @property
    def extrapolated(self) -> bool:
        return is_extrapolated(self.temp_c)


def parse_corner_name(name: str) -> Corner:
    """'tt_0p30v_m55c' -> Corner('tt', 0.30, -55)."""
    m = _NAME_RE.match(name)
    if not m:
        raise CornerError(f"corner name '{name}' is not <process>_<d>p<dd>v_<m?temp>c (e.g. tt_0p30v_m55c)")
    proc, vi, vf, neg, t = m.groups()
    vdd = float(f"{vi}.{vf}")
    if vdd <= 0:
        raise CornerError(f"corner '{name}': VDD must be > 0")
    return Corner(proc, vdd, -float(t) if neg else float(t))


@dataclass(frozen=True)
class CornerList:
    processes: tuple[str, ...]
    flavours: tuple[str, ...]
    temps_c: tuple[float, ...]
    vdd_v: tuple[float, ...]
    liberty: tuple[Corner, ...]
    cells: tuple[str, ...] = DEFAULT_CELLS   # resolved kit cell names
    sweep_cells: tuple[str, ...] = DEFAULT_SWEEP_CELLS   # cell kinds swept over every VDD and temperature
    netlists: str = DEFAULT_NETLISTS   # which of the kit's netlists every cell simulation reads (zapex.cells.netlist)
    source: str = field(default="", compare=False)

    @property
    def process(self) -> str:
        """The first listed process (stages that do not yet loop over `processes` use it)."""
        return self.processes[0]

    def for_process(self, process: str) -> "CornerList":
        """The list narrowed to one process (its Liberty corners only): for stages that run per process."""
        if process not in self.processes:
            raise CornerError(f"process '{process}' is not in the corner list ({' '.join(self.processes)})")
        return replace(self, processes=(process,), liberty=tuple(c for c in self.liberty if c.process == process))

    def temps_of(self, process: str) -> tuple[float, ...]:
        """The list's temperatures plus those of the process's Liberty corners (devices run at all of them)."""
        return tuple(sorted(set(self.temps_c) | {c.temp_c for c in self.liberty if c.process == process}))

    def vdds_of(self, process: str) -> tuple[float, ...]:
        """The list's VDDs plus those of the process's Liberty corners (highest first)."""
        return tuple(sorted(set(self.vdd_v) | {c.vdd_v for c in self.liberty if c.process == process}, reverse=True))

    def cell_bases(self) -> tuple[str, ...]:
        """Cell names without the flavour suffix, in list order ('INVx1', 'NAND2xp33', ...)."""
        out: list[str] = []
        for c in self.cells:
            b = c.rsplit("_ASAP7_75t_", 1)[0]
            if b not in out:
                out.append(b)
        return tuple(out)

    def extrapolated_temps(self) -> list[float]:
        return [t for t in self.temps_c if is_extrapolated(t)]


def _floats(key: str, vals: list[str], lineno: int, path: str) -> list[float]:
    try:
        return [float(v) for v in vals]
    except ValueError as exc:
        raise CornerError(f"{path}:{lineno}: '{key}' needs numbers ({exc})") from None


def parse_corners(text: str, path: str = "<corners>") -> CornerList:
    """Parse and validate a corner list; raises CornerError naming the line and the reason."""
    seen: dict[str, tuple[int, list[str]]] = {}
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise CornerError(f"{path}:{lineno}: expected 'key = values', got '{raw.strip()}'")
        key, val = (s.strip() for s in line.split("=", 1))
        if key not in _KEYS:
            raise CornerError(f"{path}:{lineno}: unknown key '{key}' (allowed: {', '.join(_KEYS)})")
        if key in seen:
            raise CornerError(f"{path}:{lineno}: key '{key}' repeated (first on line {seen[key][0]})")
        vals = val.replace(",", " ").split()
        if not vals:
            raise CornerError(f"{path}:{lineno}: key '{key}' has no value")
        seen[key] = (lineno, vals)
    missing = [k for k in _KEYS if k not in seen and k not in _OPTIONAL]
    if missing:
        raise CornerError(f"{path}: missing key(s) {', '.join(missing)}")

    ln, procs = seen["process"]
    for p in procs:
        if p not in PROCESSES:
            raise CornerError(f"{path}:{ln}: process must be one or more of {', '.join(PROCESSES)}, got '{p}'")
    ln, fl = seen["flavours"]
    for f in fl:
        if f not in FLAVOURS:
            raise CornerError(f"{path}:{ln}: unknown flavour '{f}' (allowed: {', '.join(FLAVOURS)})")
    ln, tv = seen["temps_c"]
    temps = _floats("temps_c", tv, ln, path)
    for t in temps:
        if not -273.15 < t <= 200:
            raise CornerError(f"{path}:{ln}: temperature {t} C is impossible (allowed -273 < T <= 200)")
    ln, vv = seen["vdd_v"]
    vdds = _floats("vdd_v", vv, ln, path)
    for v in vdds:
        if v <= 0 or v > 1.2:
            raise CornerError(f"{path}:{ln}: VDD {v} V is impossible (need 0 < VDD <= 1.2)")
    ln, lv = seen["liberty"]
    lib = []
    for name in lv:
        try:
            c = parse_corner_name(name)
        except CornerError as exc:
            raise CornerError(f"{path}:{ln}: {exc}") from None
        if c.process not in procs:
            raise CornerError(f"{path}:{ln}: Liberty corner '{name}' is of process '{c.process}', "
                              f"which the 'process' line does not list ({' '.join(procs)})")
        lib.append(c)
    cells = DEFAULT_CELLS
    if "cells" in seen:
        from .cells.select import CellSelectError, resolve_cells
        ln, specs = seen["cells"]
        try:
            cells = resolve_cells(tuple(specs), tuple(fl))
        except CellSelectError as exc:
            raise CornerError(f"{path}:{ln}: {exc}") from None
    sweep = DEFAULT_SWEEP_CELLS
    if "sweep_cells" in seen:
        from .cells.select import kit_cells
        ln, sweep = seen["sweep_cells"]
        known = {c.rsplit("_ASAP7_75t_", 1)[0] for c in kit_cells("R")}
        bad = [b for b in sweep if b not in known]
        if bad:
            raise CornerError(f"{path}:{ln}: sweep_cells takes cell kinds without flavour (e.g. INVx1); "
                              f"unknown: {', '.join(bad)}")
        sweep = tuple(sweep)
    netlists = DEFAULT_NETLISTS
    if "netlists" in seen:
        ln, nv = seen["netlists"]
        if len(nv) != 1 or nv[0] not in NETLISTS:
            raise CornerError(f"{path}:{ln}: netlists takes one of {', '.join(NETLISTS)}, got '{' '.join(nv)}'")
        netlists = nv[0]
    for lst, key in ((procs, "process"), (fl, "flavours"), (temps, "temps_c"), (vdds, "vdd_v"), (lv, "liberty")):
        if len(set(lst)) != len(lst):
            raise CornerError(f"{path}:{seen[key][0]}: duplicate entry in '{key}'")
    return CornerList(tuple(procs), tuple(fl), tuple(sorted(temps)), tuple(sorted(vdds, reverse=True)),
                      tuple(lib), cells, sweep, netlists, source=path)


def with_cells(corners: CornerList, specs: str) -> CornerList:
    """The corner list with its `cells` replaced by `specs` (the `make lib CELLS=...` shortcut)."""
    from .cells.select import CellSelectError, resolve_cells
    try:
        cells = resolve_cells(tuple(specs.replace(",", " ").split()), corners.flavours)
    except CellSelectError as exc:
        raise CornerError(f"cells = {specs}: {exc}") from None
    return replace(corners, cells=cells)


def load_corners(path: str | Path | None = None) -> CornerList:
    """Load a corner list file (default `corners/default.corners`)."""
    p = Path(path) if path else DEFAULT_CORNERS
    if not p.is_file():
        raise CornerError(f"corner list {p} not found (pass an existing file, e.g. {DEFAULT_CORNERS})")
    return parse_corners(p.read_text(), str(p))
