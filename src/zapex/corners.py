"""Corner list: parse, validate and name corners (`<process>_<vdd>v_<temp>c`).

The file format is one `key = values` line per setting; any bad line is rejected with
its line number and the reason, so a typo never silently drops a corner.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import REPO_ROOT
from .kit import FLAVOURS, PROCESSES

QUALIFIED_TEMP_MIN_C = -40.0   # the kit's models are qualified from -40 C
DEFAULT_CORNERS = REPO_ROOT / "corners" / "default.corners"
_KEYS = ("process", "flavours", "temps_c", "vdd_v", "liberty")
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
    process: str
    flavours: tuple[str, ...]
    temps_c: tuple[float, ...]
    vdd_v: tuple[float, ...]
    liberty: tuple[Corner, ...]
    source: str = field(default="", compare=False)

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
    missing = [k for k in _KEYS if k not in seen]
    if missing:
        raise CornerError(f"{path}: missing key(s) {', '.join(missing)}")

    ln, (process, *extra) = seen["process"]
    if extra or process not in PROCESSES:
        raise CornerError(f"{path}:{ln}: process must be one of {', '.join(PROCESSES)}, got '{' '.join(seen['process'][1])}'")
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
        if c.process != process:
            raise CornerError(f"{path}:{ln}: Liberty corner '{name}' is not of process '{process}'")
        lib.append(c)
    for lst, key in ((fl, "flavours"), (temps, "temps_c"), (vdds, "vdd_v")):
        if len(set(lst)) != len(lst):
            raise CornerError(f"{path}:{seen[key][0]}: duplicate entry in '{key}'")
    return CornerList(process, tuple(fl), tuple(sorted(temps)), tuple(sorted(vdds, reverse=True)),
                      tuple(lib), source=path)


def load_corners(path: str | Path | None = None) -> CornerList:
    """Load a corner list file (default `corners/default.corners`)."""
    p = Path(path) if path else DEFAULT_CORNERS
    if not p.is_file():
        raise CornerError(f"corner list {p} not found (pass an existing file, e.g. {DEFAULT_CORNERS})")
    return parse_corners(p.read_text(), str(p))
