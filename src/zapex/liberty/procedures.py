"""Characterisation procedures by cell kind (zapex.cells.kind), for the Liberty stage to dispatch to.

Combinational cells keep the stage's own path (zapex.cells.characterise); every other kind that has a
procedure is listed in PROCEDURES: characterise (cell, corner, jobs, grid_points) -> result, write the
per-cell library, wrap the result for the merged library, and report on a corner list's results.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Any, Callable

from ..corners import Corner


@dataclass(frozen=True)
class Procedure:
    kind: str
    characterise: Callable[[str, Corner, int, int | None], Any]
    write: Callable[[Any], Path]
    lib_cell: Callable[[Any], Any]
    report: Callable[[dict[str, list[Any]], Any, int], None]


def _pick(v: tuple[float, ...], keep: int | None) -> tuple[float, ...]:
    """First, last and evenly spaced points between (the tools tests' reduced grids); all if keep is None."""
    if not keep or keep >= len(v):
        return tuple(v)
    if keep == 1:
        return (v[len(v) // 2],)
    return tuple(v[i] for i in sorted({round(k * (len(v) - 1) / (keep - 1)) for k in range(keep)}))


def _flop(cell: str, corner: Corner, jobs: int, grid_points: int | None = None):
    from ..cells.sequential import ConstraintGrid, characterise_flop
    from .shipped import CellGrid
    from ..cells.netlist import load_cell
    from ..cells.seqfunc import flop_function
    from .shipped_seq import check_flop_function, constraint_grid, delay_grid
    bad = check_flop_function(cell, flop_function(load_cell(cell)))
    if bad:
        raise ValueError(f"{cell}: function derived from the netlist disagrees with the shipped ff group: {'; '.join(bad)}")
    g, cg = delay_grid(cell), constraint_grid(cell)
    if grid_points:
        g = CellGrid(_pick(g.slews_s, grid_points), _pick(g.loads_f, grid_points))
        cg = ConstraintGrid(_pick(cg.d_slews_s, grid_points), _pick(cg.clk_slews_s, grid_points),
                            _pick(cg.mpw_slews_s, grid_points))
    return characterise_flop(cell, corner, jobs, grid=g, cgrid=cg)


def _flop_write(res) -> Path:
    from .writer_seq import write_flop_keys, write_flop_lib
    write_flop_keys(res)
    return write_flop_lib(res)


def _flop_lib_cell(res):
    from .writer_seq import FlopLibCell
    return FlopLibCell(res)


def _flop_report(results, corners, jobs: int) -> None:
    from .stage_seq import report
    report(results, corners, jobs)


PROCEDURES: dict[str, Procedure] = {
    "flip_flop": Procedure("flip_flop", _flop, _flop_write, _flop_lib_cell, _flop_report),
}
