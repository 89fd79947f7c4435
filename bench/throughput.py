"""Throughput: cells per hour and table points per hour, -j1 against -jN, and what a whole library costs.

`.venv/bin/python bench/throughput.py [--jobs N] [--cells ...]` characterises each cell on its full
shipped grid exactly as `make lib` does (its time step, leakage), from an empty cache, once with -j1
and once with -jN, and writes the section of reports/bench.md after the throughput marker (the rest
of the file is bench/run_bench.py's). The cost of the whole combinational library is
extrapolated from the measured seconds per table point times each cell's arcs x 49 points.
"""
from __future__ import annotations

import argparse
import json
import os
import platform
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "src"))
MARK = "\n<!-- throughput: written by bench/throughput.py -->\n"
CELLS = ("INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R", "HAxp5_ASAP7_75t_R")
CORNER = "tt_0p70v_25c"


def one(cell: str, jobs: int) -> dict:
    """Characterise one cell (full grid, leakage) in a fresh ZAPEX_OUT; wall time and deck count."""
    os.environ["ZAPEX_OUT"] = tempfile.mkdtemp(prefix="zapex_tp_", dir="/tmp")
    from zapex.cells.characterise import characterise_cell
    from zapex.cells.netlist import load_cell
    from zapex.cells.power import leakage
    from zapex.corners import parse_corner_name
    corner = parse_corner_name(CORNER)
    t0 = time.time()
    res = characterise_cell(cell, corner, jobs)
    t1 = time.time()
    res.leakage = leakage(load_cell(cell), corner, jobs)
    t2 = time.time()
    n_points = sum(a.tables["cell_rise"].size for a in res.arcs)
    subprocess.run(["rm", "-rf", os.environ["ZAPEX_OUT"]])
    return dict(cell=cell, jobs=jobs, tables_s=t1 - t0, leakage_s=t2 - t1, arcs=len(res.arcs), points=n_points,
                probes=len(res.arcs), leak_vectors=len(res.leakage))


from zapex.cells.characterise import STEPS_PER_EDGE  # noqa: E402


def library_cost(pts: dict[str, int], per_point: float, basis: str) -> str:
    """The projected CPU of a whole-grid combinational library from a measured CPU per table point."""
    tot = sum(pts.values())
    return (f"A full-grid library of every combinational kit cell (its state arcs x 49 points) runs {tot} table points "
            f"({', '.join(f'{k}: {v}' for k, v in pts.items())}). At {per_point:.4f} CPU-s per point ({basis}; the "
            f"9-input AO/OA cells have 2-3x the transistors, so this is a lower bound) that is {tot * per_point / 3600:.1f} "
            f"CPU-hours per corner: {tot * per_point / 3600 / 8:.1f} h on this 8-core machine for the three flavours, "
            f"{pts['R'] * per_point / 3600 / 8:.1f} h for R alone.")


def library_points() -> dict[str, int]:
    """State arcs x 49 per flavour over every combinational kit cell (what a full-grid library runs)."""
    from zapex.cells.function import state_arcs
    from zapex.cells.kind import classify
    from zapex.cells.netlist import load_cell
    from zapex.cells.select import kit_cells
    out = {}
    for fl in ("R", "L", "SL"):
        n = 0
        for c in kit_cells(fl):
            net = load_cell(c)
            if classify(net).characterised:
                n += sum(len(v) for v in state_arcs(net).values()) * 49
        out[fl] = n
    return out


def coverage_stats() -> list[str]:
    """Throughput of the last `make coverage` run, from its log (cells, decks, wall)."""
    log = REPO / "out" / "coverage_run.log"
    md = REPO / "reports" / "coverage.md"
    if not md.is_file():
        return []
    m = re.search(r"This run: (\d+) cells, (\d+) ok.*?; (\d+) decks, wall (\d+) min with -j (\d+)", md.read_text())
    if not m:
        return []
    cells, ok, decks, wall, j = (int(x) for x in m.groups())
    return [f"- `make coverage` (whole kit, 3 flavours, 3 index points per arc, steps 80): {ok} cells characterised, "
            f"{decks} decks in {wall} min with -j {j}: {60 * ok / max(wall, 1):.0f} cells/h, "
            f"{60 * decks / max(wall, 1):.0f} decks/h (log: {log.relative_to(REPO)})."]


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--cells", nargs="*", default=list(CELLS))
    ap.add_argument("--one", default=None, help="(internal) run one cell and print its timing as JSON")
    ap.add_argument("--report", default=str(REPO / "reports" / "bench.md"))
    args = ap.parse_args()
    if args.one:
        print(json.dumps(one(args.one, args.jobs)))
        return
    rows = []
    for cell in args.cells:
        for j in (1, args.jobs):
            r = json.loads(subprocess.run([sys.executable, __file__, "--one", cell, "--jobs", str(j)],
                                          capture_output=True, text=True, check=True).stdout.strip().splitlines()[-1])
            rows.append(r)
            print(r, flush=True)
    pts = library_points()
    load = os.getloadavg()[0]
    L = ["## Throughput: cells and table points per hour (issue 12)", "",
         f"Regenerate: `.venv/bin/python bench/throughput.py --jobs {args.jobs}`. "
         f"Machine: {os.cpu_count()} cores shared with other work (1-minute load average {load:.1f} at the end); "
         f"{platform.python_version()}. Each row: one cell on its full shipped 7x7 grid at {CORNER}, steps {STEPS_PER_EDGE} "
         "(as `make lib`), every state arc, probes, then leakage of every input vector, from an empty cache.", "",
         "| cell | -j | arcs | table points | table s | leakage s | cells/h | table points/h | s per point (x j = CPU) |",
         "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for r in rows:
        tot = r["tables_s"] + r["leakage_s"]
        L.append(f"| {r['cell']} | {r['jobs']} | {r['arcs']} | {r['points']} | {r['tables_s']:.1f} | {r['leakage_s']:.1f} | "
                 f"{3600 / tot:.0f} | {3600 * r['points'] / r['tables_s']:.0f} | {r['tables_s'] / r['points']:.3f} |")
    L += ["", "Speed-up -jN over -j1 per cell: " + ", ".join(
        f"{a['cell'].split('_')[0]} {a['tables_s'] / b['tables_s']:.2f}x" for a, b in zip(rows[::2], rows[1::2])) + "."]
    cpu_per_point = [r["tables_s"] * r["jobs"] / r["points"] for r in rows if r["jobs"] == 1]
    mean = sum(cpu_per_point) / len(cpu_per_point)
    L += ["", library_cost(pts, mean, "the measured -j1 mean of these cells") +
          f" On 64 cores of dask workers (`--executor dask://host:port`): {sum(pts.values()) * mean / 3600 / 64:.1f} h. "
          "This is why `make coverage` compares 3 index points per arc by default (reports/coverage.md)."]
    L += [""] + coverage_stats()
    path = Path(args.report)
    head = path.read_text().split(MARK, 1)[0] if path.is_file() else "# Speed bench\n"
    path.write_text(head.rstrip("\n") + "\n" + MARK + "\n".join(L) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
