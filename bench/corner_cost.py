"""What the process and temperature corners cost: reports/corner_cost.md from timed stage logs.

Run each stage as `( uptime; time make <stage> J=2 ) > out/bench/cost_<stage>.log 2>&1` (the first run on an
empty cache is the cold cost; a re-run is the warm cost), then
    .venv/bin/python bench/corner_cost.py out/bench/cost_*.log
The script reads the `real` time of each log, the load average at its start, and for `make lib` the per-cell,
per-corner wall times the stage prints; nothing is typed in by hand.
"""
from __future__ import annotations

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from zapex import REPORTS_DIR  # noqa: E402
from zapex.corners import load_corners, parse_corner_name  # noqa: E402

REAL = re.compile(r"^real\s+(\d+)m([\d.]+)s", re.M)
STAGE = re.compile(r"-m zapex .* -j (\d+)\s+(\w+)\s*$", re.M)
LOAD = re.compile(r"load average: ([\d.]+)")
LIB = re.compile(r"^lib: (\S+) (\S+) ([\d.]+) s,", re.M)


def parse_log(path: Path) -> dict:
    """Stage, -j, wall seconds, load at start, per-(corner, cell) seconds of one timed log."""
    t = path.read_text(errors="replace")
    st = STAGE.findall(t)
    real = REAL.findall(t)
    ld = LOAD.search(t)
    cells = [(c, k, float(s)) for c, k, s in LIB.findall(t)]
    return dict(path=path.name, stage=st[0][1] if st else "?", jobs=int(st[0][0]) if st else 0,
                wall_s=int(real[-1][0]) * 60 + float(real[-1][1]) if real else float("nan"),
                load=float(ld.group(1)) if ld else float("nan"), cells=cells,
                failed="Error " in t or "error:" in t)


def main(paths: list[str]) -> Path:
    logs = [parse_log(Path(p)) for p in paths]
    cl = load_corners()
    L = ["# What the process and temperature corners cost on this machine", "",
         "Regenerate: time each stage into a log, `( uptime; time make <stage> J=2 ) > out/bench/cost_<stage>.log 2>&1`, "
         "then `.venv/bin/python bench/corner_cost.py out/bench/cost_*.log`. The machine is shared (8 cores, other "
         "sessions running): the load average at the start of each run is given; wall times include their contention.", "",
         f"Corner list `{cl.source}`: processes {' '.join(cl.processes)}, flavours {' '.join(cl.flavours)}, "
         f"{len(cl.temps_c)} temperatures, {len(cl.vdd_v)} VDDs, {len(cl.liberty)} Liberty corners "
         f"({' '.join(c.name for c in cl.liberty)}), {len(cl.cells)} cells."
         + (f" {', '.join(c.name for c in cl.liberty if c.extrapolated)} lie below the kit's qualified -40 C: their "
            "figures are extrapolations (their cost is measured all the same)."
            if any(c.extrapolated for c in cl.liberty) else ""), "",
         "## Wall time per stage", "",
         "| log | stage | -j | load at start | wall (s) | wall (min) | finished |", "|---|---|---|---|---|---|---|"]
    for g in logs:
        L.append(f"| {g['path']} | {g['stage']} | {g['jobs']} | {g['load']:.1f} | {g['wall_s']:.0f} | "
                 f"{g['wall_s'] / 60:.1f} | {'no (error)' if g['failed'] else 'yes'} |")
    cells = defaultdict(dict)   # corner -> cell -> seconds; over several logs the largest (the cold run) counts
    for g in logs:
        for c, k, s in g["cells"]:
            cells[k][c] = max(s, cells[k].get(c, 0.0))
    per = {k: sum(v.values()) for k, v in cells.items()}
    if per:
        tot = sum(per.values())
        L += ["", "## `make lib`: characterisation time per Liberty corner (sum over the cells, from the stage's log)", "",
              "Step-convergence reruns and the comparison are not included (they follow the per-cell lines). Over several "
              "logs the largest time of a cell and corner counts (the cold run; a re-run hits the cache). A cell at 0 s "
              "in every log was a cache hit (run before by a test), so its corner's figure is a little low.", "",
              "| corner | process | VDD (V) | T (C) | s | share % | slowest cell (s) |", "|---|---|---|---|---|---|---|"]
        for k, s in per.items():
            c = parse_corner_name(k)
            w = max(cells[k].items(), key=lambda x: x[1])
            L.append(f"| {k} | {c.process} | {c.vdd_v:.2f} | {c.temp_c:g}{' (extrapolated)' if c.extrapolated else ''} | "
                     f"{s:.0f} | {100 * s / tot:.0f} | {w[0]} {w[1]:.0f} |")
        base = {"tt_0p70v_25c", "tt_0p30v_25c"}
        b = sum(s for k, s in per.items() if k in base)
        L += ["", f"The two first-round corners ({', '.join(sorted(base))}) took {b:.0f} s; the {len(per) - len(base & set(per))}"
              f" added corners {tot - b:.0f} s ({(tot - b) / b:.1f}x the first-round cost)." if b else ""]
    out = REPORTS_DIR / "corner_cost.md"
    out.write_text("\n".join(L) + "\n")
    return out


if __name__ == "__main__":
    print(main(sys.argv[1:]))
