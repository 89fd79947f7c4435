"""What a table point and a flop constraint point cost, before and after a change, and what a library costs.

    .venv/bin/python bench/table_cost.py --old <checkout of the earlier commit> [--jobs 8] [--run-log FILE]

Runs bench/point_cpu.py with each checkout's src/ in turn (from an empty cache each time) on the default
combinational cells at tt_0p70v_25c and tt_0p30v_25c and on DFFHQNx1_ASAP7_75t_R (2 points per axis), and writes
the section below its marker in reports/bench.md: CPU per table point and per constraint trial, the ratios, the
projected cost of a whole-grid combinational library (every kit cell of a flavour, and of the three) at the
measured CPU per point, and the wall time of `make run` from an empty out/ when --run-log names a log of
`( time make run J=8 ) > FILE 2>&1` run on an empty out/.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "src"))
sys.path.insert(0, str(REPO / "bench"))

from zapex.cells.characterise import CHGTOL, RAMP_SHARE, START_SHARE, STEPS_PER_EDGE  # noqa: E402
from zapex.cells.sequential import TRIAL_STEPS_PER_EDGE  # noqa: E402

MARK = "<!-- table cost: written by bench/table_cost.py -->\n"
CELLS = ("INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_L", "NOR3xp33_ASAP7_75t_SL", "AOI22xp5_ASAP7_75t_R",
         "OAI211xp5_ASAP7_75t_SL", "XOR2xp5_ASAP7_75t_L", "BUFx4_ASAP7_75t_R")
CORNERS = ("tt_0p70v_25c", "tt_0p30v_25c")
FLOP = "DFFHQNx1_ASAP7_75t_R"
CELL_RE = re.compile(r"^(\S+) (\S+): (\d+) points, ngspice CPU ([\d.]+) s", re.M)
FLOP_RE = re.compile(r"^(\S+) (\S+): (\d+) constraint points, (\d+) trials, [\d.]+ trials per point, ngspice CPU ([\d.]+) s", re.M)
NODES_RE = re.compile(r"^(\S+) \S+: \d+ points, .*, (\d+) nodes$", re.M)
REAL = re.compile(r"^(?:\S+ )?real\s+(\d+)m([\d.]+)s", re.M)
STAGE = re.compile(r"zapex (\w+): done in (\d+) s", re.M)
TARGET_MIN = 30.0       # the target: `make run` from an empty out/ within 30 min at -j8


def point_cpu(src: Path, cells: list[str], corner: str, jobs: int, netlists: str = "") -> str:
    env = dict(os.environ, PYTHONPATH=str(src))
    return subprocess.run([sys.executable, str(REPO / "bench" / "point_cpu.py"), ",".join(cells), corner, str(jobs)]
                          + ([netlists] if netlists else []), env=env, capture_output=True, text=True, check=True).stdout


def measure(src: Path, jobs: int, corners: tuple[str, ...] = CORNERS, netlists: str = "",
            nodes: dict | None = None) -> tuple[dict, dict]:
    """{(cell, corner): (points, CPU s)} and {(flop, corner): (constraint points, trials, CPU s)}; `nodes` gets
    each cell's netlist nodes where the checkout prints them."""
    cells, flops = {}, {}
    for corner in corners:
        out = point_cpu(src, list(CELLS) + [FLOP], corner, jobs, netlists)
        for c, k, n, cpu in CELL_RE.findall(out):
            if c != "all":
                cells[(c, k)] = (int(n), float(cpu))
        if nodes is not None:
            nodes.update({c: int(v) for c, v in NODES_RE.findall(out)})
        for c, k, npt, ntr, cpu in FLOP_RE.findall(out):
            flops[(c, k)] = (int(npt), int(ntr), float(cpu))
    return cells, flops


def load_cpu(n: int = 40) -> float:
    """ngspice CPU-s of a deck that only loads what a table deck loads (model card, OSDI, the INVx1_R extracted netlist)
    and solves a one-resistor operating point: the part of a table point that several points per session would share."""
    import resource
    import tempfile
    from zapex.cells.characterise import kit_models
    from zapex.cells.netlist import load_cell, write_netlist
    m = kit_models("tt")
    before = os.environ.get("ZAPEX_OUT")
    with tempfile.TemporaryDirectory(prefix="zapex_load_") as d:
        os.environ["ZAPEX_OUT"] = d
        nl = write_netlist(load_cell("INVx1_ASAP7_75t_R", netlists="extracted"))
        deck = Path(d) / "deck.sp"
        deck.write_text(f"* load only\n.include {m.card}\n.include {nl}\nR1 a 0 1k\nV1 a 0 0.7\n.op\n.end\n")
        (Path(d) / ".spiceinit").write_text(f"set num_threads=1\nosdi {m.osdi}\n")
        r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        for _ in range(n):
            subprocess.run(["ngspice", "-b", str(deck)], cwd=d, capture_output=True, check=True)
        r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    if before is None:
        del os.environ["ZAPEX_OUT"]
    else:
        os.environ["ZAPEX_OUT"] = before
    return (r1.ru_utime + r1.ru_stime - r0.ru_utime - r0.ru_stime) / n


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--old", required=True, help="checkout of the earlier commit (its src/ is imported)")
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--run-log", default=None)
    ap.add_argument("--run-note", default="", help="a sentence on the timed run (what it left out)")
    ap.add_argument("--corners", default=",".join(CORNERS), help="comma-separated (default: both)")
    ap.add_argument("--report", default=str(REPO / "reports" / "bench.md"))
    args = ap.parse_args()
    old_rev = subprocess.run(["git", "-C", args.old, "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    new_rev = subprocess.run(["git", "-C", str(REPO), "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    corners = tuple(args.corners.split(","))
    nodes_plain, nodes_ext = {}, {}
    new_c, new_f = measure(REPO / "src", args.jobs, corners, "plain", nodes_plain)
    ext_c, ext_f = measure(REPO / "src", args.jobs, corners[:1], "extracted", nodes_ext)
    old_c, old_f = measure(Path(args.old) / "src", args.jobs, corners)
    L = ["## Table points at a fraction of the CPU (issue \"Table points at a fraction of today's CPU\")", "",
         f"Regenerate: `.venv/bin/python bench/table_cost.py --old <checkout of {old_rev}> --jobs {args.jobs} "
         f"--corners {args.corners}"
         f"{' --run-log LOG' if args.run_log else ''}` (LOG: the output of `( time make run J=8 )` on an empty out/). Each figure is ngspice's CPU (user + system of the "
         f"finished processes, probes included), from an empty cache, {os.cpu_count()} cores shared with other work "
         f"(1-minute load average {os.getloadavg()[0]:.1f} at the end). Before: {old_rev} (320 steps per edge, "
         f"ramp/10 floor, default chgtol, first edge at 2 steps; flop trials at 40 steps per edge, initial state "
         f"by the operating-point ladder). After: this checkout ({new_rev}+; {STEPS_PER_EDGE} steps per edge, ramp x "
         f"{RAMP_SHARE:.3g} floor, chgtol {CHGTOL:g} C, a guard point after each ramp corner, first edge {START_SHARE:.3g} "
         f"of a ramp in; flop trials at {TRIAL_STEPS_PER_EDGE} steps per edge, each from the state after capturing, "
         "solved once per data level, not through its own initialising capture). Accuracy of the new step: "
         "reports/steps.md.", "",
         "| corner | cell | points | CPU s/point before | after | ratio |", "| --- | --- | --- | --- | --- | --- |"]
    tot = {k: [0, 0.0, 0.0] for k in corners}
    for corner in corners:
        for cell in CELLS:
            if (cell, corner) not in new_c or (cell, corner) not in old_c:
                continue
            (n, a), (m, b) = new_c[(cell, corner)], old_c[(cell, corner)]
            L.append(f"| {corner} | {cell} | {n} | {b / m:.4f} | {a / n:.4f} | {b / m / (a / n):.2f}x |")
            tot[corner][0] += n
            tot[corner][1] += a
            tot[corner][2] += b * n / m
    for corner, (n, a, b) in tot.items():
        if n:
            L.append(f"| {corner} | **all seven** | {n} | {b / n:.4f} | {a / n:.4f} | **{b / a:.2f}x** |")
    L += ["", "| corner | flop (2 points per axis) | constraint points | trials per point before | after | "
              "CPU s in all before | after | ratio |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for corner in corners:
        k = (FLOP, corner)
        if k in new_f and k in old_f:
            (p1, t1, c1), (p0, t0, c0) = new_f[k], old_f[k]
            L.append(f"| {corner} | {FLOP} | {p1} | {t0 / p0:.2f} | {t1 / p1:.2f} | {c0:.1f} | {c1:.1f} | {c0 / c1:.2f}x |")
    corner = corners[0]
    L += ["", f"The kit's extracted netlists against the plain ones (this checkout, {corner}, full grids; nodes: the "
              "distinct nets of the cell's netlist, parasitic subcircuits included):", "",
          "| cell | nodes plain | extracted | CPU s/point plain | extracted | ratio |", "| --- | --- | --- | --- | --- | --- |"]
    te = [0, 0.0, 0, 0.0]
    for cell in CELLS:
        if (cell, corner) in new_c and (cell, corner) in ext_c:
            (n, a), (m, b) = new_c[(cell, corner)], ext_c[(cell, corner)]
            L.append(f"| {cell} | {nodes_plain.get(cell, '-')} | {nodes_ext.get(cell, '-')} | {a / n:.4f} | {b / m:.4f} "
                     f"| {b / m / (a / n):.2f}x |")
            te = [te[0] + n, te[1] + a, te[2] + m, te[3] + b]
    if te[0] and te[2]:
        L.append(f"| **all seven** | | | {te[1] / te[0]:.4f} | {te[3] / te[2]:.4f} | **{te[3] / te[2] / (te[1] / te[0]):.2f}x** |")
    k = (FLOP, corner)
    if k in new_f and k in ext_f:
        (p1, t1, c1), (p2, t2, c2) = new_f[k], ext_f[k]
        L += ["", f"{FLOP} at {corner} (2 points per axis): {t1 / p1:.2f} trials per constraint point plain, "
                  f"{t2 / p2:.2f} extracted; CPU {c1:.1f} s plain, {c2:.1f} s extracted ({c2 / c1:.2f}x)."]
    from throughput import library_cost, library_points
    n70, a70, _ = tot[corner]
    if n70:
        lc = load_cpu()
        L += ["", f"Loading alone (model card, OSDI, the INVx1_R extracted netlist, a one-resistor operating point; 40 runs): "
                  f"{1e3 * lc:.1f} ms of ngspice CPU, {100 * lc / (a70 / n70):.1f} % of a table point at {corner} "
                  f"({a70 / n70:.4f} s, plain): several points per ngspice session would save at most that share, so "
                  "each point keeps its own session (and its own cache key)."]
    L += ["", library_cost(library_points(), a70 / n70 if n70 else float("nan"), f"the seven cells at {corner}, plain")]
    if te[2]:
        L += ["", library_cost(library_points(), te[3] / te[2], f"the seven cells at {corner}, extracted netlists")]
    if args.run_log:
        t = Path(args.run_log).read_text(errors="replace")
        m = REAL.findall(t)
        if m:   # a run stopped by a gate and resumed holds several timed parts: their sum; each stage its longest
            mins = sum(int(a) + float(b) / 60 for a, b in m)
            longest: dict[str, int] = {}
            for name, sec in STAGE.findall(t):
                longest[name] = max(longest.get(name, 0), int(sec))
            stages = ", ".join(f"{name} {sec / 60:.1f}" for name, sec in longest.items())
            L += ["", f"`make run` from an empty out/ at -j8: {mins:.1f} min wall (target {TARGET_MIN:.0f} min: "
                      f"{'met' if mins <= TARGET_MIN else 'not met'}); by stage (min): {stages}. {args.run_note}"]
    path = Path(args.report)
    text = path.read_text() if path.is_file() else "# Speed bench\n"
    head, _, rest = text.partition(MARK)
    tail = rest.split("\n<!-- ", 1)[1] if "\n<!-- " in rest else ""
    path.write_text(head.rstrip("\n") + "\n\n" + MARK + "\n".join(L) + "\n" + ("\n<!-- " + tail if tail else ""))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
