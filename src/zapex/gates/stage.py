"""`make gates` (the last step of `make run`): every figure the stages measured, against the unmet list.

Reads out/gates/<corner list>/*.csv (written by each stage), merges them into <reports>/figures.csv (one row
per figure, the committed record of what was measured), writes each listed figure's current value into
reports/unmet.md, prints the list, and fails (exit 3) on a miss without its row or a row whose figure is met.
"""
from __future__ import annotations

import csv
from pathlib import Path

from .. import REPORTS_DIR
from .core import (FIGURE_COLS, GateError, check, gates_dir, read_unmet, recorded, run_label, unmet_path,
                   update_measured)

FIGURES_CSV = "figures.csv"


def merge_figures(rows: list[dict], path: Path) -> list[dict]:
    """Replace the figures measured now in the committed record, keep the others; sorted by figure."""
    old = {}
    if path.is_file():
        with path.open() as fh:
            old = {r["figure"]: r for r in csv.DictReader(fh)}
    old.update({r["figure"]: r for r in rows})
    merged = [old[k] for k in sorted(old)]
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as fh:
        w = csv.DictWriter(fh, FIGURE_COLS)
        w.writeheader()
        w.writerows(merged)
    return merged


def run(corners, jobs: int) -> None:
    """Collect, record, print the unmet list; GateError when the run must fail."""
    rows = recorded(corners)
    stages = sorted({r["stage"] for r in rows})
    if not rows:
        raise GateError(f"no figures recorded under {gates_dir(corners)}: run the stages first (make run)")
    unmet = read_unmet()          # a missing or malformed list is a GateError naming it
    if not run_label(corners):    # the project's own lists: the committed record and the list's measured values
        merge_figures(rows, REPORTS_DIR / FIGURES_CSV)
        update_measured([r for r in rows if r["passed"] != "1"])
    print(f"gates: {len(rows)} figures from {', '.join(stages)}; {sum(r['passed'] == '1' for r in rows)} met; "
          f"unmet list {unmet_path()} holds {len(unmet)} row(s):")
    text = unmet_path().read_text()
    print("\n".join(ln for ln in text.splitlines() if ln.startswith("|")) or "(empty)")
    v = check(rows, "gates")
    print(f"gates: every miss is listed ({len(v.listed)}), no listed figure is met; record {REPORTS_DIR / FIGURES_CSV}")
