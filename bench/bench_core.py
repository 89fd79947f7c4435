"""Issue-2 bench: 1,000 DC points as one nested-sweep deck against 1,000 single-point decks,
and the single-point decks on -j1 against -jN. Writes reports/bench_core.md.

Run: .venv/bin/python bench/bench_core.py [-j N]
Every run uses a fresh, empty ZAPEX_OUT so nothing comes from the cache.
"""
from __future__ import annotations

import argparse
import os
import tempfile
import time
from pathlib import Path

import numpy as np

from zapex import REPO_ROOT
from zapex.kit import find_kit
from zapex.sim import Job, render_deck, run_jobs, ngspice_version


def sweep_job(kit, n_side: int) -> Job:
    card = kit.model_card("tt")
    step = 0.7 / (n_side - 1)
    deck = render_deck("dc_sweep.sp", device="nmos_rvt", nfin=1, l="20n", temp_c=25, process="tt",
                       model_card=card, vgs_stop=0.7, vgs_step=f"{step:.6g}", vds_stop=0.7, vds_step=f"{step:.6g}")
    return Job(deck, (card,), "bench sweep", osdi=kit.osdi)


def point_jobs(kit, n_side: int) -> list[Job]:
    card = kit.model_card("tt")
    v = np.linspace(0, 0.7, n_side)
    return [Job(render_deck("dc_point.sp", device="nmos_rvt", nfin=1, l="20n", temp_c=25, model_card=card,
                            vgs=f"{g:.6g}", vds=f"{d:.6g}"), (card,), f"bench point {g:.3f} {d:.3f}", osdi=kit.osdi)
            for d in v for g in v]


def timed(jobs: list[Job], n: int) -> float:
    with tempfile.TemporaryDirectory() as d:
        os.environ["ZAPEX_OUT"] = d
        t0 = time.perf_counter()
        res = run_jobs(jobs, n)
        dt = time.perf_counter() - t0
        assert not any(r.cached for r in res)
    return dt


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("-j", type=int, default=os.cpu_count() or 1)
    args = ap.parse_args()
    kit = find_kit()
    n_side = 32   # 32 x 32 = 1,024 points
    t_sweep = timed([sweep_job(kit, n_side)], 1)
    pts = point_jobs(kit, n_side)
    t_pts_1 = timed(pts, 1)
    t_pts_n = timed(pts, args.j)
    rows = [
        ("one nested-sweep deck, 1,024 points", t_sweep),
        ("1,024 single-point decks, -j1", t_pts_1),
        (f"1,024 single-point decks, -j{args.j}", t_pts_n),
    ]
    lines = ["# Simulation-core bench", "",
             f"Regenerate: `.venv/bin/python bench/bench_core.py -j {args.j}` "
             f"({os.cpu_count()} cores, {ngspice_version()}, nmos_rvt at 25 C, empty cache each run).", "",
             "| run | wall time (s) |", "| --- | --- |"]
    lines += [f"| {name} | {t:.2f} |" for name, t in rows]
    lines += ["", f"- single-point decks / nested sweep (-j1): **{t_pts_1 / t_sweep:.0f}x**",
              f"- single-point decks -j1 / -j{args.j}: **{t_pts_1 / t_pts_n:.1f}x** speed-up",
              "", "One deck per device and temperature with `.dc` nested sweeps is what the LUTs use."]
    out = REPO_ROOT / "reports" / "bench_core.md"
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
