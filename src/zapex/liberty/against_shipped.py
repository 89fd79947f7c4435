"""A written Liberty against the shipped library of its process, entry by entry, for every kind of entry.

Entries are matched by cell, pin, related_pin, timing_type, `when` (literals of output pins dropped: the
shipped leakage states name the output too) and the index values of both axes, read from each file's own
templates and units. One error per entry, by kind (`KINDS`):
- delay (cell_rise, cell_fall), transition (rise/fall_transition), capacitance (input pin
  rise_capacitance/fall_capacitance), leakage (leakage_power per state): ZAPEX / shipped - 1;
- power (internal_power rise_power/fall_power of output pins) and constraint (setup/hold/min_pulse_width
  rise/fall_constraint): (ZAPEX - shipped) / largest |shipped| of that table, since both pass through zero.
Rows keep zapex, shipped and the scale in SI, so a scaled copy (`scaled`) recomputes its own error: the gate
cases in tests/ are real rows scaled to land just inside and just past the bound.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .parser import Group, LibertyError, read_liberty
from .shipped import _unit_scale

KINDS = ("delay", "transition", "capacitance", "power", "leakage", "constraint")
TABLE_KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
              "fall_transition": "transition", "rise_power": "power", "fall_power": "power",
              "rise_constraint": "constraint", "fall_constraint": "constraint"}
RELATIVE_TO_PEAK = ("power", "constraint")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "min_pulse_width")


@dataclass(frozen=True)
class Entry:
    """One matched entry, SI values (s, F, J, W)."""

    kind: str
    cell: str
    pin: str
    related_pin: str
    when: str
    table: str
    index: str        # 'input_net_transition=4e-11 total_output_net_capacitance=2.88e-15'
    zapex: float
    shipped: float
    scale: float      # the divisor of a peak-relative error (largest |shipped| of the table); 0 otherwise

    @property
    def err(self) -> float:
        return entry_err(self.kind, self.zapex, self.shipped, self.scale)


def entry_err(kind: str, zapex: float, shipped: float, scale: float = 0.0) -> float:
    """The error of one entry: relative, or relative to its table's peak for power and constraint."""
    if kind in RELATIVE_TO_PEAK:
        return (zapex - shipped) / scale if scale > 0 else float("nan")
    return zapex / shipped - 1 if shipped != 0 else float("nan")


def scaled(entries: list[Entry], factor: float, kind: str | None = None) -> list[Entry]:
    """The same entries with ZAPEX's values multiplied by `factor` (one kind, or all)."""
    return [replace(e, zapex=e.zapex * factor) if kind in (None, e.kind) else e for e in entries]


def shifted(entries: list[Entry], delta: float, kind: str) -> list[Entry]:
    """The entries of a peak-relative kind (power, constraint: values cross zero, so a factor does not move
    them one way) with ZAPEX's values moved by `delta` x the table's peak |shipped|."""
    return [replace(e, zapex=e.zapex + delta * e.scale) if e.kind == kind else e for e in entries]


def moved(entries: list[Entry], x: float, kind: str) -> list[Entry]:
    """ZAPEX's values of one kind moved by x: a factor (1 + x) for relative kinds, a shift of x peaks otherwise."""
    return shifted(entries, x, kind) if kind in RELATIVE_TO_PEAK else scaled(entries, 1 + x, kind)


# ------------------------------------------------------------------ units and tables as each file states them
@dataclass(frozen=True)
class Units:
    time: float      # s per library time unit
    cap: float       # F per capacitance unit
    energy: float    # J per internal power unit (cap unit x voltage unit^2)
    leak: float      # W per leakage power unit


def units(lib: Group) -> Units:
    n, u = lib.complex["capacitive_load_unit"][0]
    cap = float(n) * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}[u.strip().lower()]
    volt = _unit_scale(lib.attrs.get("voltage_unit", "1V"), "v")
    return Units(_unit_scale(lib.attrs["time_unit"], "s"), cap, cap * volt * volt,
                 _unit_scale(lib.attrs.get("leakage_power_unit", "1pW"), "w"))


_AXIS_UNIT = {"input_net_transition": "time", "input_transition_time": "time", "constrained_pin_transition": "time",
              "related_pin_transition": "time", "total_output_net_capacitance": "cap"}


def _table(lib: Group, g: Group, u: Units, value_scale: float) -> dict[tuple, float]:
    """{((variable, SI index value), ...): SI value} of one table, axes named by its template."""
    tmpl = lib.find("lu_table_template", g.name) + lib.find("power_lut_template", g.name)
    if g.name == "scalar" or not tmpl:
        return {}
    t = tmpl[0]
    names = [t.attrs[f"variable_{k}"] for k in (1, 2, 3) if f"variable_{k}" in t.attrs]
    axes = []
    for k, name in enumerate(names, 1):
        src = g if f"index_{k}" in g.complex else t
        s = getattr(u, _AXIS_UNIT.get(name, "time"))
        axes.append([(name, float(f"{v * s:.6g}")) for v in src.floats(f"index_{k}")])
    vals = np.array(g.table(), float).reshape([len(a) for a in axes]) * value_scale
    out = {}
    for idx in np.ndindex(vals.shape):
        out[tuple(sorted(axes[d][i] for d, i in enumerate(idx)))] = float(vals[idx])
    return out


def _when(when: str, outputs: set[str]) -> frozenset[str]:
    lits = re.split(r"[*&\s]+", when.replace('"', " ").replace("(", " ").replace(")", " ").strip())
    return frozenset(x for x in lits if x and x.lstrip("!") not in outputs)


def _groups(lib: Group, cell: Group, u: Units) -> dict[tuple, dict[tuple, float]]:
    """Every comparable table of a cell: {(kind, pin, related_pin, when, table): {index: SI value}}.
    Output literals are dropped from a combinational cell's `when` (the shipped leakage states name the output,
    a function of the inputs); a flop's state (QN) is kept."""
    seq = bool(cell.find("ff") or cell.find("latch"))
    outputs = set() if seq else {p.name for p in cell.find("pin") if p.attrs.get("direction") == "output"}
    out: dict[tuple, dict[tuple, float]] = {}

    def put(key, tab):
        if tab and key not in out:
            out[key] = tab

    for pin in cell.find("pin"):
        if pin.attrs.get("direction") == "input":
            for k in ("rise_capacitance", "fall_capacitance"):
                if k in pin.attrs:
                    put(("capacitance", pin.name, "", frozenset(), k), {(): float(pin.attrs[k]) * u.cap})
        for t in pin.find("timing"):
            tt = t.attrs.get("timing_type", "combinational")
            rel = t.attrs.get("related_pin", "").strip('"')
            w = _when(t.attrs.get("when", ""), outputs)
            for name, kind in TABLE_KIND.items():
                if kind == "power" or (kind == "constraint") != (tt in CONSTRAINT_TYPES):
                    continue
                for g in t.find(name):
                    put((kind, pin.name, f"{rel} {tt}", w, name), _table(lib, g, u, u.time))
        if pin.attrs.get("direction") == "output":
            for ip in pin.find("internal_power"):
                if ip.attrs.get("related_pg_pin", "VDD").strip('"') != "VDD":
                    continue
                rel = ip.attrs.get("related_pin", "").strip('"')
                w = _when(ip.attrs.get("when", ""), outputs)
                for name in ("rise_power", "fall_power"):
                    for g in ip.find(name):
                        put(("power", pin.name, rel, w, name), _table(lib, g, u, u.energy))
    for lk in cell.find("leakage_power"):
        if lk.attrs.get("related_pg_pin", "VDD").strip('"') == "VDD" and lk.attrs.get("when"):
            put(("leakage", "", "", _when(lk.attrs["when"], outputs), "leakage_power"),
                {(): float(lk.attrs["value"]) * u.leak})
    return out


def compare_cell(lib: Group, cell: Group, ref_lib: Group, ref_cell: Group) -> list[Entry]:
    """Every entry of `cell` (a written library) that has a counterpart in `ref_cell` (the shipped one)."""
    ours, ref = _groups(lib, cell, units(lib)), _groups(ref_lib, ref_cell, units(ref_lib))
    rows = []
    for key, tab in ours.items():
        kind, pin, rel, when, name = key
        refs = [(when, ref[key])] if key in ref else []
        if not refs and kind == "constraint" and not when:
            # a constraint written without `when` (min_pulse_width) against each state the shipped one splits it into
            refs = [(k[3], v) for k, v in ref.items() if k[:3] == key[:3] and k[4] == name]
        for w, r in refs:
            peak = max(abs(v) for v in r.values()) if kind in RELATIVE_TO_PEAK else 0.0
            for idx, z in tab.items():
                if idx in r and np.isfinite(entry_err(kind, z, r[idx], peak)):   # a zero reference is not comparable
                    rows.append(Entry(kind, cell.name, pin, rel, " * ".join(sorted(w)), name,
                                      " ".join(f"{a}={v:.6g}" for a, v in idx), z, r[idx], peak))
    return rows


def compare_library(path: Path, process: str, cells: tuple[str, ...] | None = None) -> list[Entry]:
    """Every matched entry of a written library (all its cells, or those named) against the shipped one."""
    from .compare import shipped_cell_of
    lib = read_liberty(path)
    rows = []
    for cell in lib.find("cell"):
        if cells is not None and cell.name not in cells:
            continue
        try:
            ref_lib, ref_cell = shipped_cell_of(cell.name, process)
        except LibertyError:
            continue
        rows += compare_cell(lib, cell, ref_lib, ref_cell)
    return rows
