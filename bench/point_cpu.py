"""CPU per NLDM table point: cells' full grids at one corner, every arc, from an empty cache.

`python bench/point_cpu.py [CELL,CELL,...] [CORNER] [JOBS] [NETLISTS]` prints, per cell and in all, the table points,
ngspice's CPU seconds (user + system of the finished ngspice processes, probes included) per point and the nodes of
the cell's netlist; NETLISTS is plain or extracted (the corner list's `netlists`; omitted: the package's own
default, so that an earlier checkout without the switch runs too). A flop
(`DFF...`) is characterised on 2 points per axis of its grids and prints its constraint trials per point and the
CPU per trial. To compare two commits, run it with PYTHONPATH set to each checkout's src/ in turn
(bench/table_cost.py does, and writes reports/bench.md).
"""
from __future__ import annotations

import os
import resource
import sys
import tempfile

CELLS = (sys.argv[1] if len(sys.argv) > 1 else "INVx1_ASAP7_75t_R").split(",")
CORNER = sys.argv[2] if len(sys.argv) > 2 else "tt_0p70v_25c"
JOBS = int(sys.argv[3]) if len(sys.argv) > 3 else 1
NETLISTS = sys.argv[4] if len(sys.argv) > 4 else ""


def nodes(text: str) -> int:
    """Distinct nets of a cell netlist in ngspice form (every subcircuit's own, ground shared)."""
    out, sub = set(), ""
    for ln in text.splitlines():
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            sub = w[1]
            out |= {(sub, n.lower()) for n in w[2:]}
        elif w[0][0].lower() in "rcn":
            k = 4 if w[0][0].lower() == "n" else 2
            out |= {(sub, n.lower()) for n in w[1:1 + k]}
    return len(out)


def _cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main() -> None:
    with tempfile.TemporaryDirectory(prefix="zapex_point_cpu_") as d:
        os.environ["ZAPEX_OUT"] = d            # an empty cache: every deck runs
        if NETLISTS:
            from zapex.cells.netlist import use_netlists
            use_netlists(NETLISTS)
        from zapex.cells.characterise import characterise_cell
        from zapex.cells.netlist import load_cell
        from zapex.corners import parse_corner_name
        from zapex.liberty.grid import cell_grid
        corner = parse_corner_name(CORNER)
        tot_n, tot_cpu = 0, 0.0
        for cell in CELLS:
            if cell.startswith("DFF"):
                flop(cell, corner)
                continue
            grid = cell_grid(cell, corner, JOBS)
            c0 = _cpu()
            r = characterise_cell(cell, corner, JOBS, grid=grid)
            cpu = _cpu() - c0
            n = sum(a.tables["cell_rise"].size for a in r.arcs)
            tot_n, tot_cpu = tot_n + n, tot_cpu + cpu
            print(f"{cell} {CORNER}: {n} points, ngspice CPU {cpu:.2f} s, {cpu / n:.4f} s per point, "
                  f"{nodes(load_cell(cell).spice())} nodes", flush=True)
        if tot_n:
            print(f"all {CORNER}: {tot_n} points, ngspice CPU {tot_cpu:.2f} s, {tot_cpu / tot_n:.4f} s per point")


def flop(cell: str, corner) -> None:
    """A flop on 2 points per axis: constraint points, trials per point, CPU per trial and in all."""
    from zapex.liberty.procedures import PROCEDURES
    c0 = _cpu()
    r = PROCEDURES["flip_flop"].characterise(cell, corner, JOBS, 2)
    cpu = _cpu() - c0
    bis = [b for v in r.constraints.values() for b in v] + [b for lst in r.mpw_all for b in lst]
    n = sum(len(b.trials) for b in bis)
    print(f"{cell} {CORNER}: {len(bis)} constraint points, {n} trials, {n / len(bis):.2f} trials per point, "
          f"ngspice CPU {cpu:.2f} s in all, {cpu / n:.4f} s per trial", flush=True)


if __name__ == "__main__":
    main()
