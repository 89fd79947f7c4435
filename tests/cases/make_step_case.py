"""Build tests/cases/step_case/: INVx1_ASAP7_75t_R at tt_0p70v_25c, every table point at the product's time step
and at 320 steps per edge (zapex.cells.step_study), as ZAPEX measures them. The step.* gate cases and tests move one entry of it.

Regenerate: `.venv/bin/python tests/cases/make_step_case.py` (ngspice runs come from the cache when present).
"""
from __future__ import annotations

import csv
from pathlib import Path

from zapex.cells.characterise import STEPS_PER_EDGE, characterise_cell
from zapex.cells.step_study import FINE_STEPS_PER_EDGE
from zapex.corners import parse_corner_name

HERE = Path(__file__).parent / "step_case"
CELL, CORNER = "INVx1_ASAP7_75t_R", "tt_0p70v_25c"
COLS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def main() -> None:
    corner = parse_corner_name(CORNER)
    HERE.mkdir(exist_ok=True)
    with (HERE / f"{CELL}__{CORNER}.csv").open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["step", "arc", "i", "j", "slew_s", "load_f", *COLS, "q_rise", "q_fall", "qvdd1", "qvdd2"])
        for name, n in (("product", STEPS_PER_EDGE), ("fine", FINE_STEPS_PER_EDGE)):
            r = characterise_cell(CELL, corner, 2, steps_per_edge=n)
            for a in r.arcs:
                for i, s in enumerate(r.slews_s):
                    for j, c in enumerate(r.loads_f):
                        w.writerow([name, a.arc.tag, i, j, f"{s:.6g}", f"{c:.6g}", *(f"{a.tables[k][i, j]:.9g}" for k in COLS),
                                    f"{a.q_rise[i, j]:.9g}", f"{a.q_fall[i, j]:.9g}", f"{a.measures['qvdd1'][i, j]:.9g}",
                                    f"{a.measures['qvdd2'][i, j]:.9g}"])


if __name__ == "__main__":
    main()
