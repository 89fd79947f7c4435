"""What ZAPEX takes from the shipped ASAP7 Liberty: header conventions and each cell's index grid.

Only units, thresholds, `slew_derate_from_library` and index_1/index_2 are read here; table values
are read only by `shipped_tables` for the comparison report.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

from ..cells.netlist import split_cell_name
from ..kit import find_kit
import re

from ..kit import read_text
from .parser import Group, LibertyError, parse

GROUPS = ("SIMPLE", "INVBUF", "AO", "OA", "SEQ")   # SEQ: flops and latches (zapex.liberty.shipped_seq)
HEADER_ATTRS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
                "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
                "output_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_derate_from_library",
                "delay_model")


@dataclass(frozen=True)
class CellGrid:
    """A cell's NLDM index grid in SI: input slews (s, 10-90%) and loads (F)."""

    slews_s: tuple[float, ...]
    loads_f: tuple[float, ...]
    note: str = ""          # how the grid was made (written as a comment on its lu_table_template)


@lru_cache(maxsize=None)
def _shipped_text(group: str, flavour: str) -> str:
    return read_text(find_kit().shipped_liberty(group, flavour))


def _cut(text: str, cell: str | None) -> str:
    """The library header (everything before the first cell) plus one cell's group, closed."""
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[: first.start()] if first else text
    if cell is None:
        return head + "\n}\n"
    m = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text, re.M)
    if not m:
        return ""
    depth, i = 0, text.index("{", m.end())
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return head + text[m.start(): j + 1] + "\n}\n"
    raise LibertyError(f"cell {cell}: unbalanced braces")


@lru_cache(maxsize=None)
def shipped_library(group: str, flavour: str) -> Group:
    """Header and templates of a shipped library (cells are parsed one at a time by shipped_cell)."""
    return parse(_cut(_shipped_text(group, flavour), None))


@lru_cache(maxsize=None)
def shipped_cell(cell: str) -> tuple[str, Group]:
    """(group, cell group) of the shipped TT library that holds `cell` (parses only that cell)."""
    _, flavour = split_cell_name(cell)
    for g in GROUPS:
        text = _cut(_shipped_text(g, flavour), cell)
        if text:
            return g, parse(text).get("cell", cell)
    raise LibertyError(f"{cell} is in none of the shipped {', '.join(GROUPS)} libraries")


@lru_cache(maxsize=None)
def shipped_corner(process: str, group: str = "SIMPLE", flavour: str = "R") -> "Corner":
    """The corner a shipped library was characterised at (its nom_voltage and nom_temperature)."""
    from ..corners import Corner
    lib = parse(_cut(read_text(find_kit().shipped_liberty(group, flavour, process)), None))
    return Corner(process, float(lib.attrs["nom_voltage"]), float(lib.attrs["nom_temperature"]))


def header(cell: str) -> dict[str, str]:
    """Header attributes (units, thresholds, derate) of the library holding `cell`."""
    g, _ = shipped_cell(cell)
    lib = shipped_library(g, split_cell_name(cell)[1])
    h = {k: lib.attrs[k] for k in HEADER_ATTRS if k in lib.attrs}
    h["capacitive_load_unit"] = ",".join(lib.complex["capacitive_load_unit"][0])
    return h


def _unit_scale(unit: str, base: str) -> float:
    pre = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    u = unit.strip().strip('"').lstrip("0123456789.").lower()
    if not u.endswith(base):
        raise LibertyError(f"unit '{unit}' is not in {base}")
    return float(unit.strip().strip('"')[: len(unit.strip().strip('"')) - len(u)] or 1) * pre[u[: -len(base)]]


def cell_grid(cell: str) -> CellGrid:
    """Index grid of the cell's delay tables (first timing table of its output), in s and F."""
    g, c = shipped_cell(cell)
    h = header(cell)
    ts = _unit_scale(h["time_unit"], "s")
    n, u = h["capacitive_load_unit"].split(",")
    cs = float(n) * {"ff": 1e-15, "pf": 1e-12}[u.strip().lower()]
    for pin in c.find("pin"):
        for t in pin.find("timing"):
            for tab in t.find("cell_rise") + t.find("cell_fall"):
                tmpl = shipped_library(g, split_cell_name(cell)[1]).get("lu_table_template", tab.name)
                i1 = tab.floats("index_1") if "index_1" in tab.complex else tmpl.floats("index_1")
                i2 = tab.floats("index_2") if "index_2" in tab.complex else tmpl.floats("index_2")
                return CellGrid(tuple(v * ts for v in i1), tuple(v * cs for v in i2))
    raise LibertyError(f"shipped {cell} has no delay table")


def shipped_function(cell: str) -> str:
    _, c = shipped_cell(cell)
    for pin in c.find("pin"):
        if "function" in pin.attrs:
            return pin.attrs["function"]
    raise LibertyError(f"shipped {cell} has no function")


def shipped_functions(cell: str) -> dict[str, str]:
    """Function of every output pin of the shipped cell (FAx1 and HAxp5 have two)."""
    _, c = shipped_cell(cell)
    out = {pin.name: pin.attrs["function"] for pin in c.find("pin") if "function" in pin.attrs}
    if not out:
        raise LibertyError(f"shipped {cell} has no function")
    return out
