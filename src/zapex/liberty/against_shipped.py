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

from ..corners import DEFAULT_NETLISTS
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


# ------------------------------------------------------------------ judge each cell, gate what is written
# What leaves when a kind misses (zapex.liberty.release): timing or pin capacitance take the cell (STA cannot
# time it without them); power and leakage take their groups; a flop's constraint table takes its arc.
# The measured causes, per kind and netlist (KIT_NOTES, fourth round: the kit's extracted netlists, the model version)
_MODEL = ("the kit's BSIM-CMG is 111, the shipped tables were made with 107 (the kit notes, the model version: "
          "extracted INVx1/BUFx4/NAND2/FAx1 1.3 % median with 107 against 3.1 % with 111; its worst points at slow "
          "rising inputs and the smallest load)")
CAUSES = {
    "plain": {
        "capacitance": "the plain CDL netlist carries no wiring on the input net; the kit's tables come from its "
                       "extracted netlists (INVx1_R A: +0.21 fF extracted on 0.33 fF plain, kit 0.62 fF)",
        "delay": "the plain CDL netlist: no wiring on internal and input nets (extracted INVx1/BUFx4/NAND2/FAx1 "
                 "3.1 % median against 5.6 % plain, BSIM-CMG 111)",
        "transition": "the plain CDL netlist: no wiring on internal and input nets (as for delay)",
        "power": "internal power from ZAPEX's own booking of the table transients (zapex.cells.power) on the plain netlist",
        "constraint": "constraint from bisection on the plain netlist (clock nets carry no wiring: CLK 0.217 fF "
                      "against the kit's 0.475 fF)",
    },
    "extracted": {
        "capacitance": "pin charge of an ideal linear ramp on the kit's extracted netlist; " + _MODEL,
        "delay": "linear input ramps against the kit's driver waveform; " + _MODEL,
        "transition": "linear input ramps against the kit's driver waveform; " + _MODEL,
        "power": "internal power from ZAPEX's own booking of the table transients (zapex.cells.power); " + _MODEL,
        "constraint": "constraint from bisection with ZAPEX's criterion (clock-to-output +10 %); " + _MODEL,
    },
}
_LEAKAGE = ("the kit's BSIM-CMG is 111, the shipped tables were made with 107: leakage ratio 0.725 with 111 "
            "against 1.001 with 107 over 1212 cell states (KIT_NOTES, the model version)")


def causes(netlists: str) -> dict[str, str]:
    """The measured cause of a miss per kind of entry, for the netlists a library came from."""
    return {**CAUSES[netlists], "leakage": _LEAKAGE}


def item_of(e: Entry) -> tuple[str, str]:
    """(cell, what) an entry belongs to when it is judged (zapex.liberty.release names)."""
    from .release import WHAT_CELL, WHAT_LEAKAGE, WHAT_POWER, what_arc
    if e.kind == "constraint":
        rel, tt = (e.related_pin.split() + [""])[:2]
        return e.cell, what_arc(e.pin, rel, tt)
    return e.cell, {"leakage": WHAT_LEAKAGE, "power": WHAT_POWER}.get(e.kind, WHAT_CELL)


def item_medians(entries: list[Entry]) -> dict[tuple[str, str, str], tuple[float, float, int]]:
    """{(cell, what, kind): (median |error|, median signed error, entries)}: the gate's metric on each item."""
    by: dict[tuple[str, str, str], list[float]] = {}
    for e in entries:
        by.setdefault(item_of(e) + (e.kind,), []).append(e.err)
    out = {}
    for k, errs in by.items():
        a = np.array(errs, float)
        ok = a.size and np.all(np.isfinite(a))
        out[k] = (float(np.median(np.abs(a))) if ok else float("nan"), float(np.median(a)) if ok else float("nan"),
                  int(a.size))
    return out


def judge_cells(entries: list[Entry], corner: str, cells: tuple[str, ...] = (),
                netlists: str = DEFAULT_NETLISTS) -> list:
    """Each (cell, kind) of a candidate library at a shipped corner against the kit's table of the same cell, by
    the gate's own median for the netlists it came from: the LeftOut items (zapex.gates.judge) of what misses. A
    cell of `cells` with no matched entry at all is left out too (nothing compared it)."""
    from ..gates.catalogue import shipped_gate
    from ..gates.judge import LeftOut, judge
    from .release import WHAT_CELL
    out = []
    for (cell, what, kind), (med, signed, n) in sorted(item_medians(entries).items()):
        cause = f"signed median {100 * signed:+.1f} % over {n} entries; {causes(netlists)[kind]}"
        lo = judge(shipped_gate(kind, netlists), cell, corner, what, med, cause)
        if lo:
            out.append(lo)
    seen = {e.cell for e in entries}
    out += [LeftOut(c, corner, WHAT_CELL, "", float("nan"), "no entry matched the kit's table of the cell", "make lib")
            for c in cells if c not in seen]
    return out


def written_figures(entries: list[Entry], corner: str, netlists: str = DEFAULT_NETLISTS) -> list:
    """The shipped.* gates over a written library: per kind, the largest item median among the items written
    (a cell, or a flop's constraint arc). Each written item passes its gate, so each figure passes; a kind with
    no written item records no figure (its items stand left out)."""
    from ..gates.catalogue import shipped_gate
    med = item_medians(entries)
    out = []
    for kind in KINDS:
        items = {k: v for k, v in med.items() if k[2] == kind}
        if not items:
            continue
        (cell, what, _), (m, s, n) = max(items.items(), key=lambda kv: kv[1][0] if np.isfinite(kv[1][0]) else 1e9)
        g = shipped_gate(kind, netlists)
        worst = m if all(np.isfinite(v[0]) for v in items.values()) else float("nan")
        out.append(g.figure(corner, worst, f"{len(items)} items written; largest median {g.show(m)} at {cell} "
                                            f"({what}, {n} entries, signed {100 * s:+.1f} %)"))
    return out
