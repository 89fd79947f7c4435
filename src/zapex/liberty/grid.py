"""The index-grid rule: `cell_grid(cell, corner)` gives the input-slew and load index of every table.

Loads: the shipped points are kept (so the comparison with the shipped tables stays on them) and
the index is extended below the smallest one, halving, down to one minimum-size input: the input
capacitance of INVxp33 (smallest over the flavours, measured at the corner), since a single-gate
load lies below the shipped indices (0.36 fF, 0.72 fF for INVx1, 2.88 fF for BUFx4).
Slews: the shipped points at and above the nominal VDD of the shipped library of the corner's process
(0.70 V TT, 0.63 V SS, 0.77 V FF). Below it the largest slew
is the slowest output transition of the cell (all state arcs at the largest slew and load, iterated
to a fixed point), and the index runs geometrically from the shipped smallest slew to it in steps
no larger than the shipped ratio, so that no table transition lies outside the index.

The grid is written into the Liberty header (one lu_table_template per grid, with `note` as its
comment); every reader takes it from there.
"""
from __future__ import annotations

import math
from functools import lru_cache

from ..corners import Corner
from ..kit import FLAVOURS
from .shipped import CellGrid, shipped_corner
from .shipped import cell_grid as shipped_grid

MIN_SIZE_CELL = "INVxp33_ASAP7_75t_{}"   # the kit's minimum-size input (1-fin NMOS + 1-fin PMOS gate)
CAP_SLEW_S = 40e-12      # input slew at which the minimum input capacitance is measured
MAX_RATIO = 2.0          # largest ratio between neighbouring index points (the shipped one)
EXT_MARGIN = 1.5         # a halving point below the shipped loads is kept if >= EXT_MARGIN * c_min
RULE = ("load index = the shipped points of the cell, extended below by halving down to one minimum-size input "
        "(INVxp33 pin capacitance measured at the corner); slew index = the shipped points at and above the shipped "
        "nominal VDD, below it geometric (ratio <= 2) from the shipped smallest up to the cell's slowest output transition.")
FIX_ITER = 4             # probe iterations of the largest-slew fixed point


def nice(v: float, digits: int = 3) -> float:
    """Round to `digits` significant digits (index values written exactly in the header)."""
    if v <= 0:
        return v
    e = math.floor(math.log10(v)) - digits + 1
    return round(v / 10 ** e) * 10 ** e


def nice_up(v: float, digits: int = 3) -> float:
    """Round up to `digits` significant digits."""
    e = math.floor(math.log10(v)) - digits + 1
    return math.ceil(v / 10 ** e - 1e-9) * 10 ** e


@lru_cache(maxsize=None)
def min_input_cap(corner: Corner, jobs: int | None = None) -> tuple[float, str]:
    """(capacitance F, cell) of the smallest minimum-size input at the corner: charge / VDD on the pin of
    INVxp33 (larger of its two edges) at 40 ps and its smallest shipped load, smallest over flavours."""
    from ..cells import characterise as ch
    from ..cells.function import state_arcs
    from ..cells.netlist import load_cell, write_netlist
    jobs_, cells = [], []
    w = ch.probe_window(corner.vdd_v)
    for f in FLAVOURS:
        cell = MIN_SIZE_CELL.format(f)
        net = load_cell(cell)
        arc = state_arcs(net)["A"][0]
        jobs_.append(ch._job(net, write_netlist(net), corner, arc, CAP_SLEW_S, shipped_grid(cell).loads_f[0],
                             w, w / 400, f"{cell}/{corner.name}/min_input_cap"))
        cells.append(cell)
    res = ch.run_retrying(jobs_, jobs)   # cold corners: see characterise.retry_failed
    caps = [max(-r.measures["qin1"], r.measures["qin2"]) / corner.vdd_v for r in res]
    k = min(range(len(caps)), key=caps.__getitem__)
    return caps[k], cells[k]


def extend_loads(loads: tuple[float, ...], c_min: float) -> tuple[float, ...]:
    """Shipped loads with points below the smallest: halving while >= EXT_MARGIN * c_min, then c_min."""
    below, c = [], loads[0] / 2
    while c >= EXT_MARGIN * c_min:
        below.append(nice(c))
        c /= 2
    if c_min < loads[0]:
        below.append(nice(c_min))
    return tuple(sorted(below)) + tuple(loads)


def geometric(lo: float, hi: float, ratio: float = MAX_RATIO) -> tuple[float, ...]:
    """lo .. hi in equal ratios no larger than `ratio` (3 significant digits)."""
    n = max(1, math.ceil(math.log(hi / lo) / math.log(ratio) - 1e-9))
    return tuple(nice(lo * (hi / lo) ** (k / n)) for k in range(n)) + (nice(hi),)


def slowest_transition(cell: str, corner: Corner, slew: float, load: float, jobs: int | None = None) -> float:
    """Largest output transition (s) over every state arc and both edges at (slew, load): probe decks."""
    from ..cells import characterise as ch
    from ..cells.function import state_arcs
    from ..cells.netlist import load_cell, write_netlist
    net = load_cell(cell)
    netlist = write_netlist(net)
    w = ch.probe_window(corner.vdd_v)
    arcs = [a for lst in state_arcs(net).values() for a in lst]
    todo = [ch._job(net, netlist, corner, a, slew, load, w, w / 400, f"{cell}/{corner.name}/{a.tag}/probe")
            for a in arcs]
    res = ch.run_retrying(todo, jobs)
    return max(max(r.measures["slew1"], r.measures["slew2"]) for r in res)


@lru_cache(maxsize=None)
def cell_grid(cell: str, corner: Corner, jobs: int | None = None) -> CellGrid:
    """The index grid of `cell` at `corner` (SI), with a note saying how it was made."""
    ship = shipped_grid(cell)
    c_min, c_cell = min_input_cap(corner, jobs)
    loads = extend_loads(ship.loads_f, c_min)
    ext = [c for c in loads if c < ship.loads_f[0]]
    note = (f"loads: shipped {ship.loads_f[0] / 1e-15:g}-{ship.loads_f[-1] / 1e-15:g} fF kept, extended below by "
            f"{', '.join(f'{c / 1e-15:g}' for c in ext)} fF (smallest = one minimum-size input: {c_cell} pin A, "
            f"{c_min / 1e-15:.4g} fF at this corner). ")
    slews = tuple(ship.slews_s)
    if corner.vdd_v < shipped_corner(corner.process).vdd_v - 1e-9:
        s, n_probe = ship.slews_s[-1], 0
        for _ in range(FIX_ITER):
            t = slowest_transition(cell, corner, s, loads[-1], jobs)
            n_probe += 1
            if t <= s:
                break
            s = nice_up(t)
        if s > ship.slews_s[-1]:
            slews = geometric(ship.slews_s[0], s)
            note += (f"slews: {slews[0] / 1e-12:g}-{slews[-1] / 1e-12:g} ps, {len(slews)} points, ratio <= {MAX_RATIO:g} "
                     f"(below the shipped {corner.process.upper()} library's {shipped_corner(corner.process).vdd_v:g} V the largest slew is the slowest output transition of the "
                     f"cell at the largest slew and load, {n_probe} probe rounds).")
        else:
            note += "slews: shipped (the slowest output transition stays inside it)."
    else:
        note += "slews: shipped."
    return CellGrid(slews, loads, note)


def outside(values, grid: CellGrid) -> int:
    """Number of output transitions outside the slew index (below the first or above the last point)."""
    import numpy as np
    v = np.asarray(values, dtype=float)
    return int(np.sum(v > grid.slews_s[-1] * (1 + 1e-9)) + np.sum(v < grid.slews_s[0] * (1 - 1e-9)))

