"""Regenerate the committed golden sample for the planted-fault test (NAND2xp33, tt_0p70v_25c).

Writes tests/cases/golden/NAND2xp33_ASAP7_75t_L__tt_0p70v_25c.lib (ZAPEX's own tables on the shipped 7x7 points) and
reports/golden/noise.csv: per table, the median and max |change| of the entries when the time step
is the step study's fine one (zapex.cells.step_study.FINE_STEPS_PER_EDGE; measured numerical noise). The fault test's tolerance is derived from that noise.
Run: .venv/bin/python tests/cases/nand2_golden.py
"""
from __future__ import annotations

import csv
import shutil

import numpy as np

from zapex import REPO_ROOT
from zapex.cells.characterise import STEPS_PER_EDGE, TABLES, characterise_cell
from zapex.cells.step_study import FINE_STEPS_PER_EDGE
from zapex.cells.netlist import load_cell
from zapex.corners import parse_corner_name
from zapex.liberty.shipped import cell_grid
from zapex.liberty.writer import write_cell_lib

CELL, CORNER = "NAND2xp33_ASAP7_75t_L", "tt_0p70v_25c"
GOLDEN = REPO_ROOT / "tests" / "cases" / "golden"      # the test input
NOISE = REPO_ROOT / "reports" / "golden" / "noise.csv"   # a measured figure the product reads too (liberty.replay)


def main() -> None:
    corner = parse_corner_name(CORNER)
    a = characterise_cell(CELL, corner, grid=cell_grid(CELL))   # the shipped 7x7 points (CI cost)
    b = characterise_cell(CELL, corner, steps_per_edge=FINE_STEPS_PER_EDGE, grid=cell_grid(CELL))
    GOLDEN.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(write_cell_lib(a, load_cell(CELL)), GOLDEN / f"{CELL}__{CORNER}.lib")
    with NOISE.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["arc", "table", "median_abs_change", "max_abs_change", "steps_per_edge", "finer"])
        for x, y in zip(a.arcs, b.arcs):
            for k in TABLES:
                e = np.abs(x.tables[k] / y.tables[k] - 1)
                w.writerow([x.arc.tag, k, f"{np.median(e):.3e}", f"{e.max():.3e}", STEPS_PER_EDGE, FINE_STEPS_PER_EDGE])


if __name__ == "__main__":
    main()
