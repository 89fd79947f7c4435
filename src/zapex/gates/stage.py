"""`make gates` (the last step of `make run`): every figure the stages measured, against the unmet list.

Reads out/gates/<corner list>/*.csv (written by each stage), merges them into <reports>/figures.csv (one row
per figure, the committed record of what was measured), writes each listed figure's current value into
reports/unmet.md, prints the list, and fails (exit 3) on a miss without its row or a row whose figure is met.
An accuracy gate cannot have a row (zapex.gates.core.read_unmet): its miss fails. The items the stages left out
of what ZAPEX writes (zapex.gates.judge) go to <reports>/left_out.csv and, from every committed left_out.csv,
to the list's section "Left out of what ZAPEX writes".
"""
from __future__ import annotations

from pathlib import Path

from .. import REPO_ROOT, REPORTS_DIR
from .core import (FIGURE_COLS, GateError, check, gates_dir, markdown_table, read_rows, read_unmet, recorded,
                   run_label, unmet_path, update_measured, write_rows)
from .judge import LEFT_OUT_COLS, recorded_left_out

FIGURES_CSV = "figures.csv"
LEFT_OUT_CSV = "left_out.csv"
LEFT_OUT_HEADING = "## Left out of what ZAPEX writes"
LIST_COLS = ("item", "scope", "what", "gate", "measured", "bound", "cause", "command")


def merge_figures(rows: list[dict], path: Path) -> list[dict]:
    """Replace the figures of the stages measured now in the committed record (a stage's figure it no longer
    records goes with it: the shipped.* figures moved from `make lib` to `make verify`), keep the other stages'
    rows (e.g. `make coverage`, `make steps`); sorted by figure."""
    stages = {r["stage"] for r in rows}
    old = {r["figure"]: r for r in read_rows(path) if r["stage"] not in stages} if path.is_file() else {}
    old.update({r["figure"]: r for r in rows})
    merged = [old[k] for k in sorted(old)]
    write_rows(path, FIGURE_COLS, merged)
    return merged


def merge_left_out(rows: list[dict], stages: set[str], path: Path) -> list[dict]:
    """The committed record of a corner list's left-out items: the rows of the stages recorded now replace
    theirs, other stages' rows stay; sorted."""
    old = read_rows(path) if path.is_file() else []
    merged = [r for r in old if r["stage"] not in stages] + rows
    merged.sort(key=lambda r: (r["stage"], r["scope"], r["item"], r["what"], r["gate"]))
    write_rows(path, LEFT_OUT_COLS, merged)
    return merged


def committed_left_out(root: Path | None = None) -> list[dict]:
    """Every committed left-out row (reports/left_out.csv and those of other lists, e.g. reports/space_corners/)."""
    root = root or REPO_ROOT / "reports"
    return [r for p in sorted(root.rglob(LEFT_OUT_CSV)) for r in read_rows(p)]


def left_out_section(rows: list[dict]) -> str:
    """The unmet list's section naming every item left out, with its measured error and cause."""
    head = [LEFT_OUT_HEADING, "",
            "Items whose model misses an accuracy gate (a median against the kit's tables, a worst error over points "
            "a fit never saw, a worst error over whole timed paths), items that need one of those, and items no "
            "independent check has judged yet. Each is left out of the written libraries, parameter files and "
            "cards, and out of every count, until it passes; its candidate stays under `out/` for the comparison "
            "reports. Written by `make gates` from `reports/**/left_out.csv`.", ""]
    if not rows:
        return "\n".join(head + ["(none)"]) + "\n"
    return "\n".join(head + markdown_table(rows, LIST_COLS)) + "\n"


def write_left_out_section(rows: list[dict], path: Path | None = None) -> None:
    """Replace (or append) the list's left-out section; the rest of the file is untouched."""
    p = path or unmet_path()
    text = p.read_text()
    sec = left_out_section(rows)
    if LEFT_OUT_HEADING in text:
        a = text.index(LEFT_OUT_HEADING)
        nxt = text.find("\n## ", a + len(LEFT_OUT_HEADING))
        text = text[:a] + sec + (text[nxt + 1:] if nxt >= 0 else "")
    else:
        text = text.rstrip("\n") + "\n\n" + sec
    p.write_text(text)


def run(corners, jobs: int) -> None:
    """Collect, record, print the unmet list; GateError when the run must fail."""
    rows = recorded(corners)
    stages = sorted({r["stage"] for r in rows})
    if not rows:
        raise GateError(f"no figures recorded under {gates_dir(corners)}: run the stages first (make run)")
    unmet = read_unmet()          # a missing or malformed list is a GateError naming it
    left = recorded_left_out(corners)
    if not run_label(corners):    # the project's own lists: the committed record and the list's measured values
        merge_figures(rows, REPORTS_DIR / FIGURES_CSV)
        update_measured([r for r in rows if r["passed"] != "1"])
        ran = {p.name.split(".")[0] for p in gates_dir(corners).glob("*.csv")}   # every stage that recorded
        merge_left_out(left, ran, REPORTS_DIR / LEFT_OUT_CSV)
        write_left_out_section(committed_left_out())
    print(f"gates: {len(left)} item(s) left out of what ZAPEX writes:")
    for r in left:
        print(f"  left out: {r['item']} at {r['scope']} ({r['what']}): {r['measured']} {r['gate']} ({r['bound']}) "
              f"{r['cause']}")
    print(f"gates: {len(rows)} figures from {', '.join(stages)}; {sum(r['passed'] == '1' for r in rows)} met; "
          f"unmet list {unmet_path()} holds {len(unmet)} row(s):")
    text = unmet_path().read_text()
    print("\n".join(ln for ln in text.splitlines() if ln.startswith("|")) or "(empty)")
    v = check(rows, "gates")
    print(f"gates: every miss is listed ({len(v.listed)}), no listed figure is met; record {REPORTS_DIR / FIGURES_CSV}")
