"""What ZAPEX takes from the shipped SEQ library for a flop: its index grids, and (for the comparison
report only) its clock-to-output, setup/hold and pulse-width tables and pin capacitances.

Grids: the clock-to-output tables' (clock slew x load), the constraint tables' (data slew x clock slew,
`constraint_template_7x7`) and the pulse-width tables' (clock slew, `mpw_constraint_template_7x7`).
"""
from __future__ import annotations

import numpy as np

from ..cells.sequential import ConstraintGrid
from .parser import Group, LibertyError
from .shipped import CellGrid, header, shipped_cell, shipped_library, _unit_scale
from ..cells.netlist import split_cell_name

CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")


def _flop(cell: str) -> tuple[Group, Group]:
    """(library header group, cell group) of the shipped SEQ library holding `cell`."""
    g, c = shipped_cell(cell)
    if g != "SEQ":
        raise LibertyError(f"{cell} is in the shipped {g} library, not SEQ")
    return shipped_library(g, split_cell_name(cell)[1]), c


def _index(lib: Group, tab: Group, n: str) -> list[float]:
    src = tab if f"index_{n}" in tab.complex else lib.get("lu_table_template", tab.name)
    return src.floats(f"index_{n}")


def _scales(cell: str) -> tuple[float, float]:
    h = header(cell)
    a, u = h["capacitive_load_unit"].split(",")
    return _unit_scale(h["time_unit"], "s"), float(a) * {"ff": 1e-15, "pf": 1e-12}[u.strip().lower()]


def _timings(c: Group):
    for pin in c.find("pin"):
        for t in pin.find("timing"):
            yield pin, t


def delay_grid(cell: str) -> CellGrid:
    """(clock slews, loads) of the shipped clock-to-output tables, in s and F."""
    lib, c = _flop(cell)
    ts, cs = _scales(cell)
    for _, t in _timings(c):
        if t.attrs.get("timing_type") in ("rising_edge", "falling_edge"):
            tab = t.find("cell_rise")[0]
            return CellGrid(tuple(v * ts for v in _index(lib, tab, "1")), tuple(v * cs for v in _index(lib, tab, "2")))
    raise LibertyError(f"shipped {cell} has no rising_edge/falling_edge table")


def constraint_grid(cell: str) -> ConstraintGrid:
    """(data slews, clock slews) of the setup/hold tables and the pulse-width slews, in s."""
    lib, c = _flop(cell)
    ts, _ = _scales(cell)
    cons = mpw = None
    for _, t in _timings(c):
        tt = t.attrs.get("timing_type")
        if tt in CONSTRAINT_TYPES and cons is None:
            tab = t.find("rise_constraint")[0]
            cons = (_index(lib, tab, "1"), _index(lib, tab, "2"))
            tmpl = lib.get("lu_table_template", tab.name)
            if not tmpl.attrs.get("variable_1", "").startswith("constrained"):
                raise LibertyError(f"{tab.name}: variable_1 is {tmpl.attrs.get('variable_1')}, expected constrained_pin_transition")
        if tt == "min_pulse_width" and mpw is None:
            mpw = _index(lib, t.find("rise_constraint")[0], "1")
    if cons is None or mpw is None:
        raise LibertyError(f"shipped {cell} lacks setup/hold or min_pulse_width tables")
    return ConstraintGrid(tuple(v * ts for v in cons[0]), tuple(v * ts for v in cons[1]), tuple(v * ts for v in mpw))


def shipped_flop_tables(cell: str) -> dict:
    """Shipped values in SI for the comparison: 'clk2q' {table: array}, (timing_type, rise|fall): array,
    ('min_pulse_width', rise|fall): worst over `when` states, 'cap' {pin: {rise, fall}}."""
    _, c = _flop(cell)
    ts, cs = _scales(cell)
    out: dict = {"clk2q": {}, "cap": {}}
    for pin, t in _timings(c):
        tt = t.attrs.get("timing_type")
        if tt in ("rising_edge", "falling_edge"):
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                out["clk2q"][k] = np.array(t.find(k)[0].table()) * ts
        elif tt in CONSTRAINT_TYPES:
            for e in ("rise", "fall"):
                out[(tt, e)] = np.array(t.find(f"{e}_constraint")[0].table()) * ts
        elif tt == "min_pulse_width":
            for e in ("rise", "fall"):
                v = np.array(t.find(f"{e}_constraint")[0].table()[0]) * ts
                k = ("min_pulse_width", e)
                out[k] = np.maximum(out[k], v) if k in out else v
    for pin in c.find("pin"):
        if pin.attrs.get("direction") == "input":
            out["cap"][pin.name] = {"rise": float(pin.attrs["rise_capacitance"]) * cs,
                                    "fall": float(pin.attrs["fall_capacitance"]) * cs}
    return out


def check_flop_function(cell: str, func) -> list[str]:
    """Differences between a derived FlopFunction and the shipped cell's `ff` group (empty = same)."""
    from ..cells.function import eval_liberty_function
    _, c = _flop(cell)
    ffs = c.find("ff")
    if len(ffs) != 1:
        return [f"shipped {cell} has {len(ffs)} ff groups"]
    ff = ffs[0]
    v1, v2 = [x.strip() for x in ff.name.split(",")]
    out = c.get("pin", func.output).attrs["function"]
    bad = []
    if ff.attrs["clocked_on"].replace(" ", "") != func.clocked_on:
        bad.append(f"clocked_on: shipped {ff.attrs['clocked_on']}, derived {func.clocked_on}")
    for d in (0, 1):
        s = eval_liberty_function(ff.attrs["next_state"], {func.data: d})
        q = eval_liberty_function(out, {v1: s, v2: 1 - s})
        if q != (1 - d if func.inverted else d):
            bad.append(f"{func.output} after capturing {func.data}={d}: shipped {q}, derived {1 - d if func.inverted else d}")
    return bad
