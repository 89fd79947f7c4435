"""Cells by name: resolve the corner list's `cells` key (names, glob patterns, family names).

A family is a shipped ASAP7 library group (SIMPLE, INVBUF, AO, OA, SEQ); its members are the cells
that the shipped TT library of that group holds. Names and patterns are matched against the kit's
CDL subcircuits of the listed flavours. An unknown name is an error that lists the nearest matches.
"""
from __future__ import annotations

import difflib
import fnmatch
import re
from functools import lru_cache

from ..kit import FLAVOURS, find_kit, read_text

FAMILIES = ("SIMPLE", "INVBUF", "AO", "OA", "SEQ")
_SUBCKT_RE = re.compile(r"^\.SUBCKT\s+(\S+)", re.M | re.I)
_LIB_CELL_RE = re.compile(r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", re.M)


class CellSelectError(ValueError):
    """A `cells` entry names no cell of the kit."""


@lru_cache(maxsize=None)
def kit_cells(flavour: str) -> tuple[str, ...]:
    """Every subcircuit of the kit's CDL netlist of one flavour, in file order."""
    return tuple(_SUBCKT_RE.findall(find_kit().cdl(flavour).read_text()))


@lru_cache(maxsize=None)
def family_members(family: str, flavour: str) -> frozenset[str]:
    """Cells that the shipped TT library of a group (SIMPLE, INVBUF, AO, OA, SEQ) holds for a flavour."""
    if family not in FAMILIES:
        raise CellSelectError(f"unknown family '{family}' (known: {', '.join(FAMILIES)})")
    return frozenset(_LIB_CELL_RE.findall(read_text(find_kit().shipped_liberty(family, flavour))))


def family_of(cell: str) -> str:
    """The shipped group that holds `cell`, or 'NONE' (TIE, DECAP, TAPCELL, fillers are in none)."""
    flavour = cell.rsplit("_", 1)[-1]
    for fam in FAMILIES:
        if cell in family_members(fam, flavour):
            return fam
    return "NONE"


def resolve_cells(specs: tuple[str, ...], flavours: tuple[str, ...] = FLAVOURS) -> tuple[str, ...]:
    """Expand names, glob patterns and family names to kit cell names (order kept, no repeats).

    Exact names may be of any flavour; patterns and families are expanded over `flavours`.
    """
    known = [c for f in FLAVOURS for c in kit_cells(f)]
    known_set = set(known)
    in_flavours = [c for f in flavours for c in kit_cells(f)]
    out: list[str] = []
    for spec in specs:
        if spec in FAMILIES:
            hits = [c for f in flavours for c in kit_cells(f) if c in family_members(spec, f)]
        elif any(ch in spec for ch in "*?["):
            hits = [c for c in in_flavours if fnmatch.fnmatchcase(c, spec)]
        elif spec in known_set:
            hits = [spec]
        else:
            near = difflib.get_close_matches(spec, known, n=5, cutoff=0.6)
            raise CellSelectError(f"cell '{spec}' is not in the kit's CDL netlists"
                                  + (f"; nearest: {', '.join(near)}" if near else "")
                                  + f" (families: {', '.join(FAMILIES)}; glob patterns like NAND2*_ASAP7_75t_*)")
        if not hits:
            raise CellSelectError(f"'{spec}' matches no cell of flavours {' '.join(flavours)}")
        out += [h for h in hits if h not in out]
    return tuple(out)
