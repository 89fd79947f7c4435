"""`make bench`: ZAPEX's INVx1 7x7 table against the floor of bare ngspice, and the full `make lib` run.

Floor: the same 49 decks that ZAPEX renders for INVx1 (both edges per deck, tt_0p70v_25c), written
to a scratch directory with a `.spiceinit` (`set num_threads=1`, `osdi <kit osdi>`) and run as bare
`ngspice -b` processes 8 at a time by `xargs -P 8` (no Python around them).
ZAPEX: `characterise_cell("INVx1_ASAP7_75t_R", corner, jobs=8)` in-process with a fresh, empty
ZAPEX_OUT (no cache hits): netlist, probe deck, the 49 decks through the runner, table assembly.
Full run: `python -m zapex lib` on the Liberty corners with -j1 and -jN, each in a fresh ZAPEX_OUT.
Writes reports/bench.md and out/bench/bench.json. The issue's bound: ZAPEX <= 1.5 x floor.
"""
from __future__ import annotations

import argparse
import json
import os
import platform
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "src"))

CELL = "INVx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"
PAR = 8          # the floor: 49 decks 8 at a time
BOUND = 1.5
MARK = "\n<!-- throughput: written by bench/throughput.py -->\n"


def fresh_out(tag: str) -> Path:
    """A new, empty ZAPEX_OUT (so nothing comes from the cache), set in the environment."""
    d = Path(tempfile.mkdtemp(prefix=f"zapex_bench_{tag}_", dir="/tmp"))
    os.environ["ZAPEX_OUT"] = str(d)
    return d


def corner_obj(name: str):
    from zapex.corners import load_corners
    return next(c for c in load_corners().liberty if c.name == name)


def inv_jobs():
    """The 49 INVx1 table jobs exactly as ZAPEX renders them (runs the probe deck once)."""
    from zapex.cells.characterise import table_jobs
    from zapex.cells.function import state_arcs
    from zapex.cells.netlist import load_cell
    net = load_cell(CELL)
    arcs = [a for lst in state_arcs(net).values() for a in lst]
    assert len(arcs) == 1, arcs
    return table_jobs(CELL, corner_obj(CORNER), arcs[0], net=net)


def floor_run(jobs, workdir: Path) -> tuple[float, dict[str, dict[str, float]]]:
    """Wall time of the 49 decks as bare ngspice processes, `xargs -P 8`; and their measures."""
    from zapex.sim.runner import ngspice_bin, parse_measures
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    (workdir / ".spiceinit").write_text(jobs[0].spiceinit())
    names = []
    for k, j in enumerate(jobs):
        n = f"d{k:02d}.sp"
        (workdir / n).write_text(j.deck)
        names.append(n)
    (workdir / "list").write_text("\n".join(names) + "\n")
    cmd = f"xargs -P {PAR} -I{{}} {ngspice_bin()} -b -o {{}}.log {{}} < list"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.perf_counter()
    subprocess.run(["sh", "-c", cmd], cwd=workdir, env=env, check=True, stdout=subprocess.DEVNULL)
    dt = time.perf_counter() - t0
    meas = {n: parse_measures((workdir / f"{n}.log").read_text())[0] for n in names}
    return dt, meas


def one_ps(jobs):
    """The same decks with the transient step forced to 1 ps (the issue's reference setting)."""
    import re
    from zapex.sim import Job
    return [Job(re.sub(r"^\.tran\s+\S+\s+(\S+)\s+0\s+\S+", r".tran 1p \1 0 1p", j.deck, flags=re.M),
                j.includes, j.label, j.osdi, j.measures, j.keep_raw) for j in jobs]


def zapex_table() -> tuple[float, object]:
    """Wall time of ZAPEX's full INVx1 table (probe + 49 decks + assembly) with an empty cache."""
    from zapex.cells.characterise import characterise_cell
    corner = corner_obj(CORNER)
    t0 = time.perf_counter()
    res = characterise_cell(CELL, corner, jobs=PAR)
    return time.perf_counter() - t0, res


def zapex_runner_only(jobs) -> float:
    """Wall time of the same 49 decks through ZAPEX's runner alone (no probe), empty cache."""
    from zapex.sim import run_jobs
    t0 = time.perf_counter()
    run_jobs(jobs, PAR)
    return time.perf_counter() - t0


def probe_only() -> float:
    """Wall time of the probe deck alone (it runs before the 49 decks can be planned)."""
    from zapex.cells.characterise import probe
    from zapex.cells.function import state_arcs
    from zapex.cells.netlist import load_cell, write_netlist
    net = load_cell(CELL)
    arc = [a for lst in state_arcs(net).values() for a in lst][0]
    t0 = time.perf_counter()
    probe(net, write_netlist(net, ""), corner_obj(CORNER), arc)
    return time.perf_counter() - t0


def repo_copy() -> Path:
    """A scratch copy of src/, decks/, corners/ so the stage's committed reports/ are not rewritten."""
    d = Path(tempfile.mkdtemp(prefix="zapex_bench_repo_", dir="/tmp"))
    for sub in ("src", "decks", "corners", "sta"):
        shutil.copytree(REPO / sub, d / sub, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    (d / "reports").mkdir()
    return d


def full_run(jobs: int) -> dict:
    """`python -m zapex lib -j N` from an empty ZAPEX_OUT (run from a scratch copy of the code)."""
    out = fresh_out(f"full_j{jobs}")
    code = repo_copy()
    env = dict(os.environ, ZAPEX_OUT=str(out), PYTHONPATH=str(code / "src"))
    t0 = time.perf_counter()
    p = subprocess.run([sys.executable, "-m", "zapex", "lib", "-j", str(jobs)], cwd=code, env=env,
                       capture_output=True, text=True)
    dt = time.perf_counter() - t0
    decks = sum(1 for _ in (out / "cache").glob("*/*/meas.json")) if (out / "cache").is_dir() else 0
    libs = sorted(p.name for p in (out / "lib").glob("zapex_*.lib")) if (out / "lib").is_dir() else []
    res = {"jobs": jobs, "wall_s": dt, "status": p.returncode, "decks_run": decks, "merged": libs,
           "stderr_tail": (p.stderr or "").strip().splitlines()[-5:],
           "per_cell": [ln for ln in p.stdout.splitlines() if ln.startswith("lib: ")]}
    shutil.rmtree(out, ignore_errors=True)
    shutil.rmtree(code, ignore_errors=True)
    return res


def machine() -> dict:
    model = ""
    try:
        for ln in Path("/proc/cpuinfo").read_text().splitlines():
            if ln.startswith("model name"):
                model = ln.split(":", 1)[1].strip()
                break
    except OSError:
        pass
    ng = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout
    git = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=REPO, capture_output=True, text=True).stdout.strip()
    return {"commit": git, "cores": os.cpu_count(), "cpu": model, "python": platform.python_version(),
            "ngspice": next((w for w in ng.split() if w.startswith("ngspice-")), "?"),
            "loadavg_1min_before": os.getloadavg()[0]}


def write_report(r: dict, path: Path) -> None:
    m = r["machine"]
    fl, zp = r["floor_s"], r["zapex_s"]
    ratio = statistics.median(zp) / statistics.median(fl)
    lines = [
        "# Speed bench (issue 5, step 8)", "",
        "Regenerate: `make bench` (`.venv/bin/python bench/run_bench.py`; `--no-full` skips the full run).", "",
        f"Code: {m.get('commit', '?')}. Machine: {m['cores']} cores, {m['cpu']}; {m['ngspice']}; Python {m['python']}; "
        f"1-minute load average at start {m['loadavg_1min_before']:.1f} (other work on the machine inflates both "
        "columns alike; reps are interleaved floor/ZAPEX).", "",
        f"## INVx1 7x7 table, both edges, {CORNER}, {PAR} parallel processes, one thread each", "",
        "| what | runs (s) | median (s) |", "| --- | --- | --- |",
        f"| floor: the same 49 decks as bare `ngspice -b -o log deck` via `xargs -P {PAR}` | "
        f"{', '.join(f'{x:.3f}' for x in fl)} | {statistics.median(fl):.3f} |",
        *([f"| for reference: the same decks with the step forced to 1 ps (`.tran 1p`), bare ngspice | "
           f"{', '.join(f'{x:.3f}' for x in r['floor_1ps_s'])} | {statistics.median(r['floor_1ps_s']):.3f} |"]
          if r.get("floor_1ps_s") else []),
        f"| ZAPEX `characterise_cell` (empty cache: netlist, probe, 49 decks, tables) | "
        f"{', '.join(f'{x:.3f}' for x in zp)} | {statistics.median(zp):.3f} |",
        f"| of which: probe deck alone | {', '.join(f'{x:.3f}' for x in r['probe_s'])} | "
        f"{statistics.median(r['probe_s']):.3f} |",
        f"| of which: the 49 decks through `run_jobs` alone | {', '.join(f'{x:.3f}' for x in r['runner_s'])} | "
        f"{statistics.median(r['runner_s']):.3f} |", "",
        f"Ratio ZAPEX / floor = **{ratio:.2f}** (bound {BOUND}): **{'PASS' if ratio <= BOUND else 'FAIL'}**. "
        f"Runner-only / floor = {statistics.median(r['runner_s']) / statistics.median(fl):.2f}.", "",
        f"Floor and ZAPEX tables agree: largest relative difference of the 49 x 4 delays/slews "
        f"{r['max_rel_diff']:.2e}.", "",
    ]
    if r.get("notes"):
        lines += r["notes"] + [""]
    if r.get("full"):
        lines += ["## Full `make lib` (two Liberty corners, seven cells), empty cache", "",
                  *([f"(full-run numbers taken from an earlier run of this bench: `{r['full_from']}`, code "
                     f"{r.get('full_commit', 'as of that run')})", ""] if r.get("full_from") else []),
                  "| -j | wall (s) | decks run | merged libraries | status |", "| --- | --- | --- | --- | --- |"]
        for f in r["full"]:
            lines.append(f"| {f['jobs']} | {f['wall_s']:.1f} | {f['decks_run']} | {', '.join(f['merged']) or '-'} | "
                         f"{'ok' if f['status'] == 0 else 'FAILED: ' + ' / '.join(f['stderr_tail'])} |")
        if len(r["full"]) == 2 and all(f["status"] == 0 for f in r["full"]):
            a, b = r["full"]
            lines += ["", f"Speed-up -j{b['jobs']} over -j1: {a['wall_s'] / b['wall_s']:.2f}x.", "",
                      f"Per cell and corner with -j{b['jobs']} (the stage's own log):", "", "```"] + b["per_cell"] + ["```"]
        lines.append("")
    # sections that other bench scripts own (bench/throughput.py) are kept as they are
    keep = path.read_text().split(MARK, 1) if path.is_file() else []
    path.write_text("\n".join(lines) + (MARK + keep[1] if len(keep) == 2 else ""))


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--reps", type=int, default=5)
    ap.add_argument("-j", type=int, default=os.cpu_count() or 1, help="-jN of the full run")
    ap.add_argument("--no-full", action="store_true", help="skip the full two-corner run")
    ap.add_argument("--full-j", type=int, nargs="+", default=None, help="-j values of the full run (default: 1 and -j)")
    ap.add_argument("--report", default=str(REPO / "reports" / "bench.md"))
    ap.add_argument("--full-from", default=None,
                    help="take the full-run results from an earlier bench.json instead of re-running them")
    args = ap.parse_args()
    from zapex.sim.runner import ngspice_version
    ngspice_version()   # one `ngspice -v` probe, outside every timed region
    r: dict = {"machine": machine(), "floor_s": [], "zapex_s": [], "probe_s": [], "runner_s": [], "floor_1ps_s": []}
    scratch = fresh_out("decks")
    jobs = inv_jobs()          # renders the decks (its probe fills only this scratch cache)
    floor_meas = None
    for k in range(args.reps):
        fdir = Path(tempfile.mkdtemp(prefix="zapex_floor_", dir="/tmp"))
        dt, floor_meas = floor_run(jobs, fdir)
        shutil.rmtree(fdir, ignore_errors=True)
        fdir = Path(tempfile.mkdtemp(prefix="zapex_floor1ps_", dir="/tmp"))
        r["floor_1ps_s"].append(floor_run(one_ps(jobs), fdir)[0])
        shutil.rmtree(fdir, ignore_errors=True)
        r["floor_s"].append(dt)
        o = fresh_out(f"zapex{k}")
        dt, res = zapex_table()
        r["zapex_s"].append(dt)
        shutil.rmtree(o, ignore_errors=True)
        o = fresh_out(f"probe{k}")
        r["probe_s"].append(probe_only())
        shutil.rmtree(o, ignore_errors=True)
        o = fresh_out(f"runner{k}")
        r["runner_s"].append(zapex_runner_only(jobs))   # decks name netlists in `scratch`: still there
        shutil.rmtree(o, ignore_errors=True)
        print(f"rep {k}: floor {r['floor_s'][-1]:.3f} s, zapex {r['zapex_s'][-1]:.3f} s, "
              f"probe {r['probe_s'][-1]:.3f} s, runner {r['runner_s'][-1]:.3f} s", flush=True)
    # the floor's numbers must be ZAPEX's numbers (same decks)
    tab = res.arcs[0].tables
    ns = len(res.slews_s)
    worst = 0.0
    names = sorted(floor_meas)
    for idx, n in enumerate(names):
        i, j = divmod(idx, len(res.loads_f))
        fm = floor_meas[n]
        z = {"delay2": tab["cell_rise"][i, j], "slew2": tab["rise_transition"][i, j],
             "delay1": tab["cell_fall"][i, j], "slew1": tab["fall_transition"][i, j]}
        for k2, v in z.items():
            worst = max(worst, abs(fm[k2] - v) / abs(v))
    assert ns * len(res.loads_f) == len(names)
    r["max_rel_diff"] = worst
    shutil.rmtree(scratch, ignore_errors=True)
    if args.full_from:
        r["full"] = json.loads(Path(args.full_from).read_text())["full"]
        r["full_from"] = args.full_from
    elif not args.no_full:
        r["full"] = [full_run(j) for j in (args.full_j or [1, args.j])]
        for f in r["full"]:
            print(f"full -j{f['jobs']}: {f['wall_s']:.1f} s, status {f['status']}, {f['decks_run']} decks", flush=True)
    out = Path(os.environ.get("ZAPEX_BENCH_JSON", REPO / "out" / "bench" / "bench.json"))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(r, indent=1, default=str))
    write_report(r, Path(args.report))
    print(Path(args.report).read_text())


if __name__ == "__main__":
    main()
