"""`make verify`: judge each candidate library by SPICE, write what passes, and check it as a timing engineer would.

Per Liberty corner of the corner list, from the candidate out/lib/candidates/zapex_<corner>.lib less what
`make lib` left out against the kit's tables (zapex.gates.judge): each combinational cell is judged by its arc
replay (4. below: a cell that misses, on or between index points, is left out); at a corner without kit tables a
flop, which has no replay yet, is not judged and stays out; the rest is written to out/lib/zapex_<corner>.lib
(zapex.liberty.release) and checked there:
1. path replay (zapex.liberty.paths): OpenSTA against flat ngspice on sta/paths.v, every stage and end
   to end, both start edges, two input slews; bound END_BOUND on the end-to-end error;
2. SDF round trip: OpenSTA writes SDF, reads it back (no warning, every arc annotated), and the
   annotated arrival must equal the Liberty-timed one;
3. table sanity (zapex.liberty.sanity) with its margin;
4. arc replay (zapex.liberty.replay) of every cell: at index points (tolerance from measured noise) and
   between them (points the tables never saw; bound OFF_GRID_BOUND);
5. index coverage: output transitions outside the slew index (bound 5 % below the nominal VDD).
A corner whose whole paths miss, or whose every cell was left out, has no written library; paths that need a
cell left out are not timed (both listed by name). The accuracy gates (shipped.*, replay.*, paths.end_to_end)
are measured over what is written, read back from the written file. Writes out/reports/paths.csv,
out/reports/arc_replay.csv, reports/paths.md (+ PNG), reports/lib/zapex_<corner>.lib (the written libraries).
"""
from __future__ import annotations

import csv
import math
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

import numpy as np

from .. import REPO_ROOT, REPORTS_DIR
from ..corners import Corner, CornerList
from ..cells.netlist import current_netlists
from ..gates.catalogue import GATES
from ..gates.core import record
from ..gates.judge import LeftOut, judge, needs, record_left_out, recorded_left_out
from ..gates.figures import count_figure, per_scope, worst_abs
from ..sim import SimulationError
from ..sim.cache import out_dir
from ..cells.kind import combinational_cells
from . import paths as P
from . import replay as R
from . import sanity as S
from .shipped import shipped_corner
from .release import WHAT_CELL, WHAT_LIBRARY, cells_of, release_text
from .writer import candidate_lib_path, merged_lib_path, withdraw, write_released

PATH_COLS = ("corner", "path", "edge", "slew_ps", "stage", "t_sta_ps", "t_spice_ps", "rel_err")
ARC_COLS = ("corner", "cell", "arc", "table", "grid", "slew_ps", "load_ff", "t_lib_ps", "t_spice_ps", "rel_err", "spice_edges")
OUTSIDE_BOUND = GATES["index.outside"].limit
SDF_TOL_PS = round(GATES["sdf.arrival"].limit * 1e12, 12)   # 6 decimals in SDF; OpenSTA's 32-bit floats ~1e-5 ps
VERIFY_GATES = ("paths.end_to_end", "paths.problems", "sdf.arrival", "sdf.problems", "sanity.falls_with_load",
                "sanity.outlier", "replay.on_grid", "replay.off_grid", "index.outside")


@dataclass
class CornerResult:
    corner: Corner
    lib: Path
    path_rows: list[dict] = field(default_factory=list)
    sta_problems: list[str] = field(default_factory=list)
    step_change: tuple[float, str] = (0.0, "")
    sdf: list[tuple[str, float, int, int]] = field(default_factory=list)   # slew, max |d arrival| ps, annotated, total
    sdf_problems: list[str] = field(default_factory=list)
    findings: list[S.Finding] = field(default_factory=list)
    worst_miss: tuple[float, str] = (0.0, "")
    worst_fall: tuple[float, str] = (0.0, "")
    slow_drops: list[str] = field(default_factory=list)
    diagnosis: dict | None = None
    on_grid: list[tuple[str, R.Check]] = field(default_factory=list)
    off_grid: list[tuple[str, R.Check]] = field(default_factory=list)
    outside: list[tuple[str, int, int]] = field(default_factory=list)
    path_failure: str = ""      # the path replay's failed deck and reason; the other checks still ran
    replay_failures: list[str] = field(default_factory=list)   # cells whose arc replay failed (deck, reason)
    seconds: float = 0.0
    written: tuple[str, ...] | None = None   # the cells of the written library (None: every cell replayed)
    paths_timed: bool = True                 # False: a path cell was left out, no path replay or SDF
    shipped: list = field(default_factory=list)   # zapex.liberty.against_shipped figures of the written library

    def _kept(self, lst: list[tuple[str, "R.Check"]]) -> list["R.Check"]:
        return [k for cell, k in lst if self.written is None or cell in self.written]

    def end_rows(self) -> list[dict]:
        return [r for r in self.path_rows if r["stage"] == "end"]

    def worst_end(self) -> float:
        return max((abs(float(r["rel_err"])) for r in self.end_rows()), default=float("nan"))

    def below_nominal(self) -> bool:
        """The index-coverage bound applies below the nominal VDD of the corner's process."""
        return self.corner.vdd_v < shipped_corner(self.corner.process).vdd_v - 1e-9

    def figures(self) -> list:
        """Every gated figure of this corner (zapex.gates) over what is written: replay over the written cells,
        paths and SDF when they were timed; NaN where a check that ran measured nothing."""
        c = self.corner.name
        worst = lambda lst: (max(lst, key=lambda k: abs(k.rel_err)) if lst and   # noqa: E731
                             all(np.isfinite(k.rel_err) for k in lst) else None)
        out = list(self.shipped)
        if self.paths_timed:
            ends = self.end_rows()
            end_labels = [f"{x['path']} {x['edge']} {x['slew_ps']} ps: STA {float(x['t_sta_ps']):.1f} / SPICE "
                          f"{float(x['t_spice_ps']):.1f} ps" for x in ends]
            paths = per_scope(GATES["paths.end_to_end"], ends, [c], lambda r: c, lambda r: r["rel_err"],
                              lambda r: end_labels[ends.index(r)])
            if self.path_failure:     # a failed replay measures nothing, whatever rows came before it
                paths = [GATES["paths.end_to_end"].figure(c, float("nan"), self.path_failure)]
            sdf = worst_abs([d for _, d, _, _ in self.sdf]) * 1e-12   # NaN if a slew compared no path
            out += paths + [count_figure(GATES["paths.problems"], c, self.sta_problems),
                            GATES["sdf.arrival"].figure(c, sdf, f"{len(self.sdf)} slews" if self.sdf
                                                        else "no SDF round trip"),
                            count_figure(GATES["sdf.problems"], c, self.sdf_problems)]   # unannotated arcs among them
        failed_cells = "".join(f"; {f}" for f in self.replay_failures
                               if self.written is None or f.split(" failed")[0].split()[-1] in self.written)
        on = self._kept(self.on_grid)
        tol = R.tolerance(c) if on else float("nan")
        off = [k for k in self._kept(self.off_grid) if not k.envelope]
        won, woff = (None, None) if failed_cells else (worst(on), worst(off))
        out += [GATES["sanity.falls_with_load"].figure(c, self.worst_fall[0], self.worst_fall[1]),
                GATES["sanity.outlier"].figure(c, self.worst_miss[0], self.worst_miss[1])]
        if on or self.written is None or failed_cells:
            out += [GATES["replay.on_grid"].figure(c, abs(won.rel_err) / tol if won else float("nan"),
                                                   f"{len(on)} points, tolerance {100 * tol:.2f} %; worst {won}" if won
                                                   else f"{len(on)} points, none or a failed one" + failed_cells),
                    GATES["replay.off_grid"].figure(c, abs(woff.rel_err) if woff else float("nan"),
                                                    f"{len(off)} points; worst {woff}" if woff
                                                    else f"{len(off)} points, none or a failed one" + failed_cells)]
        if self.below_nominal():
            shares = [(n / tot if tot else float("nan"), f"{cell} {n}/{tot}") for cell, n, tot in self.outside]
            w = max(shares, key=lambda x: x[0] if np.isfinite(x[0]) else 1e9, default=(float("nan"), "no cells"))
            out.append(GATES["index.outside"].figure(c, w[0] if all(np.isfinite(x) for x, _ in shares) else float("nan"),
                                                     f"{len(shares)} cells; largest {w[1]}"))
        return out

    def misses(self) -> list[str]:
        """Every bound or check this corner fails, as one line each."""
        c = self.corner.name
        out = [f"{c}: {p}" for p in self.sta_problems + self.sdf_problems]
        out += [f"{c}: {f}" for f in ([self.path_failure] if self.path_failure else []) + self.replay_failures]
        if self.paths_timed and not worst_abs([d for _, d, _, _ in self.sdf]) <= SDF_TOL_PS:
            out.append(f"{c}: SDF-annotated arrivals off the Liberty-timed ones by more than {SDF_TOL_PS:g} ps "
                       f"(or not compared): {self.sdf}")
        if self.paths_timed and not self.worst_end() <= P.END_BOUND:
            out.append(f"{c}: end-to-end path error {100 * self.worst_end():.1f} % > {100 * P.END_BOUND:g} %"
                       if np.isfinite(self.worst_end()) else f"{c}: no end-to-end path measured")
        out += [f"{c}: table sanity: {f}" for f in self.findings]
        bad = R.failures(self._kept(self.on_grid), R.tolerance(c)) if self._kept(self.on_grid) else []
        if bad:
            out.append(f"{c}: {len(bad)} table values off their SPICE replay by more than {100 * R.tolerance(c):.2f} %, "
                       f"worst {max(bad, key=lambda k: abs(k.rel_err))}")
        off = R.failures([k for k in self._kept(self.off_grid) if not k.envelope], R.OFF_GRID_BOUND)
        if off:
            out.append(f"{c}: {len(off)} interpolated values between index points off SPICE by more than "
                       f"{100 * R.OFF_GRID_BOUND:g} %, worst {max(off, key=lambda k: abs(k.rel_err))}")
        if self.below_nominal():
            for cell, n, tot in self.outside:
                if n > OUTSIDE_BOUND * tot:
                    out.append(f"{c}: {cell}: {n}/{tot} output transitions outside the slew index (> 5 %)")
        return out


def outside_of(transitions: np.ndarray, slews: np.ndarray) -> int:
    """Output transitions of one table above the largest or below the smallest input slew of the index."""
    return int(np.sum(transitions > slews[-1] * (1 + 1e-9)) + np.sum(transitions < slews[0] * (1 - 1e-9)))


def outside_counts(lib: Path) -> list[tuple[str, int, int]]:
    """Per cell: output transitions outside its slew index (read from the header), total entries."""
    counts: dict[str, list[int]] = {}
    for cell, _, _, k, vals, s, _ in S.iter_tables(S.read_liberty(lib)):
        if k.endswith("transition"):
            n = outside_of(vals, s)
            c = counts.setdefault(cell, [0, 0])
            c[0] += n
            c[1] += vals.size
    return [(cell, n, tot) for cell, (n, tot) in counts.items()]


def arrival_diff_ps(annotated_s: float, timed_s: float) -> float:
    """|SDF-annotated - Liberty-timed| arrival of one end point, in ps (the SDF gate's measure)."""
    return abs(annotated_s - timed_s) * 1e12


def sdf_roundtrip(lib: Path, slews: list[str], load: str, workdir: Path, timed: P.StaRun
                  ) -> tuple[list[tuple[str, float, int, int]], list[str]]:
    """Write SDF per slew, read each back into a fresh OpenSTA, compare arrivals with the Liberty-timed ones."""
    import re
    w = P.run_sta(lib, slews, load, sdf_write=workdir)
    probs = [f"SDF write: {p}" for p in w.problems]
    rows = []
    for s in slews:
        f = workdir / f"{s}.sdf"
        if not f.is_file():
            probs.append(f"SDF write: {f} missing")
            continue
        r = P.run_sta(lib, [s], load, sdf_read=f)
        probs += [f"SDF read ({s}): {p}" for p in r.problems]
        m = re.search(r"^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)", r.log, re.M)
        tot, ann = (int(m.group(1)), int(m.group(2))) if m else (0, 0)
        if not m or ann != tot:
            probs.append(f"SDF read ({s}): {ann} of {tot} cell arcs annotated")
        diffs = []    # the arrival tolerance is the sdf.arrival gate's, not a problem line
        for key, pts in timed.paths.items():
            if key[3] != s:
                continue
            got = r.paths.get(key)
            if not got:
                probs.append(f"SDF read ({s}): no path {key}")
                continue
            diffs.append(arrival_diff_ps(got[-1].time, pts[-1].time))
        rows.append((s, max(diffs) if diffs else float("nan"), ann, tot))   # no path compared: NaN, not 0
    return rows, probs


def verify_corner(corner: Corner, lib: Path, cells: tuple[str, ...], jobs: int, paths=P.PATHS, slew_picks=None,
                  arc_cells: tuple[str, ...] | None = None, convergence: bool = True) -> CornerResult:
    """Every check of one library as it is (see the module docstring), nothing judged or written."""
    t0 = time.time()
    res = CornerResult(corner, lib)
    if not lib.is_file():
        raise FileNotFoundError(f"{lib} missing: run `make lib` first (verify checks the merged libraries)")
    replay_cells(res, lib, arc_cells if arc_cells is not None else cells, jobs)
    time_paths(res, lib, jobs, paths, slew_picks, convergence)
    check_tables(res, lib)
    res.seconds = time.time() - t0
    return res


def replay_cells(res: CornerResult, lib: Path, cells: Iterable[str], jobs: int) -> None:
    """Arc replay of each cell of a library, on and between index points, into `res` (a failed replay is
    reported with its deck; the other cells are still replayed)."""
    for cell in cells:
        arcs = R.lib_arcs(lib, cell)
        try:
            on = [(cell, k) for k in R.check_cell(lib, cell, res.corner, jobs=jobs, arcs=arcs)]
            off = [(cell, k) for k in R.check_cell(lib, cell, res.corner, jobs=jobs, arcs=arcs, off_grid=True)]
        except SimulationError as exc:   # that cell is reported failed; the other cells are still replayed
            res.replay_failures.append(f"arc replay of {cell} failed: {exc.label}: {exc.reason} (deck {exc.deck_path})")
            print(f"verify: {res.corner.name}: {res.replay_failures[-1]}", flush=True)
            continue
        res.on_grid += on
        res.off_grid += off


def time_paths(res: CornerResult, lib: Path, jobs: int, paths=P.PATHS, slew_picks=None,
               convergence: bool = True) -> None:
    """OpenSTA on sta/paths.v against the flat SPICE replay, then the SDF round trip, into `res`."""
    slews, slews_si = P.input_slews(lib, slew_picks)
    load = P.load_lib_units(lib)
    run = P.run_sta(lib, slews, load, paths=paths)
    res.sta_problems = list(run.problems)
    if not run.problems:
        try:
            _replay_paths_of(res, run, slews_si, jobs, convergence)
        except SimulationError as exc:   # reported with its deck; SDF, sanity and arc replay still run
            res.path_rows, res.diagnosis = [], None
            res.path_failure = f"path replay failed: {exc.label}: {exc.reason} (deck {exc.deck_path})"
            print(f"verify: {res.corner.name}: {res.path_failure}", flush=True)
        res.sdf, res.sdf_problems = sdf_roundtrip(lib, slews, load,
                                                  out_dir() / "verify" / res.corner.name / "sdf", run)


def check_tables(res: CornerResult, lib: Path) -> None:
    """Table sanity and index coverage of a library, into `res`."""
    res.findings = S.check_library(lib)
    res.worst_miss = S.worst_outlier_miss(lib)
    res.worst_fall = S.worst_fall_of(lib)
    res.slow_drops = S.slow_input_drops(lib)
    res.outside = outside_counts(lib)


def _replay_paths_of(res: CornerResult, run: P.StaRun, slews_si: dict[str, float], jobs: int,
                     convergence: bool) -> None:
    """Path replay of one corner into `res`: stage and end rows, the step-convergence check, the diagnosis."""
    corner = res.corner
    res.path_rows = P.compare(corner, run, slews_si, jobs)
    res.sta_problems = list(run.problems)      # edge mismatches found by the replay
    if convergence:
        cases = [c for c, _ in P.cases_from_sta(run, slews_si)][:1]
        a = P.replay_paths(corner, cases, jobs)[0]
        b = P.replay_paths(corner, cases, jobs, finer=4)[0]
        n = cases[0].nets[-1]
        res.step_change = (abs(a[n] / b[n] - 1), f"{cases[0].start}->{cases[0].end} {cases[0].edge}, "
                                                 f"{cases[0].slew * 1e12:.4g} ps")
    res.diagnosis = P.diagnose(corner, run, slews_si, res.path_rows, jobs)


# ------------------------------------------------------------------ reports
def _write_csvs(results: list[CornerResult]) -> None:
    d = out_dir() / "reports"
    d.mkdir(parents=True, exist_ok=True)
    with (d / "paths.csv").open("w", newline="") as fh:
        w = csv.DictWriter(fh, PATH_COLS)
        w.writeheader()
        for r in results:
            w.writerows(r.path_rows)
    with (d / "arc_replay.csv").open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(ARC_COLS)
        for r in results:
            for grid, lst in (("on", r.on_grid), ("off", r.off_grid)):
                for cell, k in lst:
                    w.writerow([r.corner.name, cell, k.arc, k.table, grid, f"{k.slew_s * 1e12:.4g}", f"{k.load_f * 1e15:.4g}",
                                f"{k.t_lib * 1e12:.4f}", f"{k.t_spice * 1e12:.4f}", f"{k.rel_err:.5f}", k.spice_edges])


def _png(results: list[CornerResult], path: Path) -> None:
    if not results:          # no corner timed: no picture (reports/paths.md says why)
        path.unlink(missing_ok=True)
        return
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(results), figsize=(4.2 * len(results), 3.0), dpi=75, squeeze=False)
    for ax, r in zip(axes[0], results):
        st = [r_ for r_ in r.path_rows if r_["stage"] != "end"]
        en = r.end_rows()
        ax.scatter([float(x["t_spice_ps"]) for x in st], [100 * float(x["rel_err"]) for x in st], s=8, c="0.6", label="stage")
        ax.scatter([float(x["t_spice_ps"]) for x in en], [100 * float(x["rel_err"]) for x in en], s=22, c="C3", label="end to end")
        ax.axhspan(-100 * P.END_BOUND, 100 * P.END_BOUND, color="C2", alpha=0.1)
        ax.set_xscale("log")
        ax.set_xlabel("SPICE time (ps)")
        ax.set_ylabel("OpenSTA / SPICE - 1 (%)")
        ax.set_title(r.corner.name, fontsize=9)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def report_text(results: list[CornerResult], cmd: str = "make verify", left: list[dict] = ()) -> str:
    written = [r for r in results if r.written is None or r.written]
    timed = [r for r in written if r.paths_timed]
    L = ["# Liberty verification: paths replayed in SPICE, SDF, table sanity, arc replay", "",
         "Each corner's candidate library (`make lib`, less what missed the kit's tables) is judged here: a cell whose "
         "arc replay misses is left out, a corner whose whole paths miss is not written, a flop at a corner without "
         "kit tables is not judged (no replay yet) and stays out. What passes is `out/lib/zapex_<corner>.lib` "
         "(`reports/lib/`). Written: " + (", ".join(f"{r.corner.name}{' (extrapolated)' if r.corner.extrapolated else ''}"
                                            f" {len(r.written or ())} cells" for r in written) or "nothing") + "; "
         "not written: " + (", ".join(f"{r.corner.name}{' (extrapolated)' if r.corner.extrapolated else ''}"
                                       for r in results if r not in written) or "none") + ".", "",
         f"Regenerate: `{cmd}` (after `make lib`; this run: {sum(r.seconds for r in results):.0f} s, simulations cached "
         "by deck hash; from an empty cache it took ~38 min at J=2 on a shared 8-core machine). "
         "Per-stage data: `out/reports/paths.csv`; every arc-replay point: `out/reports/arc_replay.csv`.", "",
         "## Path replay", "",
         f"`sta/paths.v`: three paths, each through all seven cells ({', '.join(P.design_cells(P.read_design()))}), "
         "fanouts 1 to 3 (off-path loads are real gates), side inputs held by `set_case_analysis` on `t0`/`t1`. "
         f"OpenSTA (`sta/paths.tcl`) times each path for both start edges at two input slews (index points "
         f"{', '.join(str(k + 1) for k in P.SLEW_PICKS)} of the first cell's slew index), {P.C_OUT * 1e15:g} fF on every output. "
         "The SPICE reference is a flat deck built by `zapex.liberty.paths`, not by OpenSTA's `write_path_spice`. Tried on "
         "this build, that command does put the off-path load gates in at transistor level, but it drops the output "
         "port's `set_load`, takes the `.tran` stop time from the STA arrival (the reference would depend on the library "
         "under test), writes no `.measure` and no OSDI load, and starts from the DC state. Here every gate a path net "
         "drives is a transistor-level kit cell, with the same ramp (10-90 % = slew), output load and case values, no "
         "wires on either side, window and step from a first SPICE run. The start port toggles (the "
         "opposite edge first), so each stage switches with the internal charge its previous transition left, as in the "
f"table decks. Bound: end-to-end worst |error| <= {100 * P.END_BOUND:g} %.", "",
         "| corner | worst end-to-end | worst stage | end-to-end cases (STA / SPICE ps, error) | replay step check |",
         "| --- | --- | --- | --- | --- |"]
    for r in results:
        if not (r.written is None or r.written) and not r.path_rows:
            continue
        if not r.paths_timed:
            L.append(f"| {r.corner.name} | not timed: a path cell was left out | - | - | - |")
            continue
        if r.path_failure:
            L.append(f"| {r.corner.name} | **failed** | - | {r.path_failure} | - |")
            continue
        st = [x for x in r.path_rows if x["stage"] != "end"]
        ws = max(st, key=lambda x: abs(float(x["rel_err"])), default=None)
        cases = "; ".join(f"{x['path']} {x['edge']} {x['slew_ps']} ps: {float(x['t_sta_ps']):.1f}/{float(x['t_spice_ps']):.1f} "
                          f"({100 * float(x['rel_err']):+.1f} %)" for x in r.end_rows())
        L.append(f"| {r.corner.name} | **{100 * r.worst_end():.1f} %** | "
                 + (f"{100 * float(ws['rel_err']):+.1f} % ({ws['stage']}, {ws['path']} {ws['edge']} {ws['slew_ps']} ps)" if ws else "-")
                 + f" | {cases} | 4x finer step: {100 * r.step_change[0]:.3f} % ({r.step_change[1]}) |")
    L += ["", "Stage errors are larger than end-to-end ones. The worst stage of each corner, replayed from its input net "
          "with the path's real loads, splits its error into: the waveform (an ideal ramp of the same 10-90 % slew "
          "instead of the real curved edge), the slew (OpenSTA's propagated slew instead of SPICE's), and the load and "
          "table (OpenSTA's value, with the Liberty pin capacitances as load):", "",
          "| corner | stage | SPICE real waveform | ramp, SPICE slew | ramp, OpenSTA slew | OpenSTA | waveform | slew | load + table |",
          "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for r in results:
        d = r.diagnosis
        if d:
            f = lambda a, b: f"{100 * (a / b - 1):+.1f} %"   # noqa: E731
            L.append(f"| {r.corner.name} | {d['stage']} ({d['case']}) | {d['real'] * 1e12:.2f} ps | "
                     f"{d['ramp_spice'] * 1e12:.2f} ps ({d['slew_spice'] * 1e12:.1f} ps) | {d['ramp_sta'] * 1e12:.2f} ps "
                     f"({d['slew_sta'] * 1e12:.1f} ps) | {d['sta'] * 1e12:.2f} ps | {f(d['ramp_spice'], d['real'])} | "
                     f"{f(d['ramp_sta'], d['ramp_spice'])} | {f(d['sta'], d['ramp_sta'])} |")
    L += ["", "The tables are made with linear ramps (10-90 % = slew); a real edge is curved, slow at its ends and steep "
          "in the middle, so a gate it drives switches sooner than under the ramp of equal 10-90 % slew. That, and the "
          "pin capacitance (charge over the whole edge / VDD) exceeding the load a gate presents while its driver "
          "switches, make OpenSTA pessimistic per stage; they partly cancel along a path through the slews.", "",
          "![path errors](paths.png)", "",
          "## SDF round trip", "",
          "OpenSTA writes SDF (`write_sdf -digits 6`) for each corner and input slew, a fresh OpenSTA reads it back "
          "(`read_sdf`, `report_annotated_delay`), and the annotated end-point arrivals are compared with the Liberty-timed ones "
          f"(tolerance {SDF_TOL_PS:g} ps: 6 decimals in the file, 32-bit floats in OpenSTA).", "",
          "| corner | slew | cell arcs annotated | max |annotated - Liberty-timed| arrival | warnings / problems |",
          "| --- | --- | --- | --- | --- |"]
    for r in timed:
        for s, d, ann, tot in r.sdf:
            L.append(f"| {r.corner.name} | {s} | {ann} / {tot} | {d:.2g} ps | {len(r.sdf_problems) or 'none'} |")
    if not timed:
        L.append("| (no corner's paths were timed: see 'Left out' below) | | | | |")
    L += ["", "## Table sanity (every library `zapex.liberty.writer` writes)", "",
          f"Delay and transition may not fall with load by more than {100 * S.MONO_TOL:g} % (entry-wise numerical noise, "
          f"of one sign along a row: <= 0.15 % at 0.70 V, <= 0.55 % at 0.30 V, reports/liberty_build.md); an entry may not miss both its row's and its column's neighbour line "
          f"by more than {100 * S.OUTLIER_TOL:g} % (relative to the larger of it, the line and the two neighbours).", "",
          f"Exception (physical, not a finding): an output transition may fall with load where the input slew is >= "
          f"{S.SLOW_INPUT:g}x the transition (the later output crossing meets a further-driven input); such entries are listed.", "",
          "| corner | findings | largest neighbour-line miss of a clean entry | slow-input transition drops |", "| --- | --- | --- | --- |"]
    for r in written:
        L.append(f"| {r.corner.name} | {len(r.findings)} | {100 * r.worst_miss[0]:.1f} % ({r.worst_miss[1]}) | "
                 f"{'; '.join(r.slow_drops) or 'none'} |")
    L += ["", "**XOR2xp5_ASAP7_75t_L pin B `when \"!A\"` fall_transition at 0.30 V, (5 ps, 0.36 fF)**: the table used to read "
          "63.75 ps against 38.46 ps at the next load and 25.52 ps at the next slew. Root cause, from the waveform: with A = 0 "
          "and a 5 ps fall on B, B couples through the gate-drain capacitance of MM10 (gate B, drain Y) and pulls Y from "
          "0.300 V to 0.264 V, below the 90 % threshold (0.27 V), 1.6 ps after the edge; Y recovers to 0.325 V and only then "
          "falls through net036. The measurement took the first 90 % crossing (the glitch). The table deck now takes the last "
          "crossing of each threshold inside each edge's window (`decks/tran_table.sp`): 25.53 ps, in line with its row and "
          "column. The sanity check flags the old value (tests/test_verify.py).", "",
          "## Arc replay (each cell of the library against its own SPICE replay)", "",
          "`zapex.liberty.replay`: every timing group and table of each cell, read as a tool reads it (units and indices from "
          "the header, value by bilinear lookup, input edge from `timing_sense`, state from `when`), against "
          f"`decks/arc_replay.sp` (one measured edge, output direction measured, its own fine step: {R.STEPS_PER_EDGE_REPLAY} per "
          "output edge). At index points the "
          f"tolerance is {R.NOISE_FACTOR} x the largest measured numerical noise of a table entry at the corner "
          "(change under a 320-steps-per-edge step: reports/golden/noise.csv at tt_0p70v_25c, the step-convergence check of `make lib` "
          f"elsewhere): " + ", ".join(f"{r.corner.name} {100 * R.tolerance(r.corner.name):.2f} %" for r in results
                                 if r.on_grid)
          + f". Between index points (geometric midpoints, never simulated for the table) the bound is "
          f"{100 * R.OFF_GRID_BOUND:g} %.", "",
          "A default (no-`when`) arc of a pin with several sensitising states is the entry-wise maximum of its state "
          "tables, an envelope: between index points its interpolated maximum can exceed the largest interpolated state. "
          "Those points are compared with the worst SPICE state and listed apart; the bound applies to the state arcs.", "",
          "| corner | points on the index | worst on the index | state-arc points between | worst between (bound 5 %) | "
          "envelope points between | worst envelope between |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for r in results:
        worst = lambda lst: max(lst, key=lambda k: abs(k.rel_err), default=None)   # noqa: E731
        on = worst([k for _, k in r.on_grid])
        st = [k for _, k in r.off_grid if not k.envelope]
        env = [k for _, k in r.off_grid if k.envelope]
        L.append(f"| {r.corner.name} | {len(r.on_grid)} | {on or '-'} | {len(st)} | {worst(st) or '-'} | {len(env)} | "
                 f"{worst(env) or '-'} |")
    L += ["", "## Index coverage (`zapex.liberty.grid`, stated in each library's header)", "",
          "Output transitions outside the slew index of their cell (bound 5 % below the nominal VDD; at 0.70 V the index is "
          "the shipped one, kept for the comparison with the shipped tables).", "",
          "| corner | cells (transitions outside / total) |", "| --- | --- |"]
    for r in written:
        L.append(f"| {r.corner.name} | " + ", ".join(f"{c.split('_ASAP7')[0]} {n}/{tot} ({100 * n / tot:.0f} %)"
                                                    for c, n, tot in r.outside) + " |")
    misses = [m for r in written for m in r.misses()]
    L += ["", "## Bounds missed by what is written", ""] + ([f"- {m}" for m in misses] or ["None."])
    L += ["", "## Left out of the written libraries", "",
          "By `make lib` (the kit's tables) and here (replay, paths, flops not judged); the same items stand in "
          "`reports/unmet.md`.", ""]
    L += [f"- {r['item']} at {r['scope']} ({r['what']}): "
          + (f"{r['gate']} {r['measured']} ({r['bound']}); " if r['gate'] else "") + r["cause"] for r in left] or ["None."]
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------ judge, write what passes
NOT_JUDGED_FLOP = ("not judged: a flop's tables have no independent replay yet and the corner has no kit table; "
                   "it stays a candidate (out/lib/candidates/)")


def lib_drops(rows: list[dict], corner: str) -> list[tuple[str, str]]:
    """(cell, what) that `make lib` left out at a corner (its recorded left-out rows)."""
    return [(r["item"], r["what"]) for r in rows if r["scope"].split()[0] == corner]


def _cell_of_failure(line: str) -> str:
    return line.split(" failed")[0].split()[-1]


def replay_judgements(res: CornerResult, cells: Iterable[str]) -> list[LeftOut]:
    """Each replayed cell by its own worst point: on the index (as a ratio to the corner's tolerance) and between
    index points (state arcs; a cell with no such point is judged on the index alone). A failed replay
    measures nothing and leaves the cell out."""
    c = res.corner.name
    failed = {_cell_of_failure(f): f for f in res.replay_failures}
    out: list[LeftOut] = []
    for cell in cells:
        if cell in failed:
            out.append(LeftOut(cell, c, WHAT_CELL, "replay.on_grid", float("nan"), failed[cell], "make verify"))
            continue
        on = [k for x, k in res.on_grid if x == cell]
        off = [k for x, k in res.off_grid if x == cell and not k.envelope]
        tol = R.tolerance(c)
        won = max(on, key=lambda k: abs(k.rel_err), default=None)
        ratio = abs(won.rel_err) / tol if on and all(math.isfinite(k.rel_err) for k in on) else float("nan")
        lo = judge(GATES["replay.on_grid"], cell, c, WHAT_CELL, ratio,
                   f"{len(on)} points; worst {won}; tolerance {100 * tol:.2f} % (10 x the step noise)")
        out += [lo] if lo else []
        if off:
            woff = max(off, key=lambda k: abs(k.rel_err))
            err = abs(woff.rel_err) if all(math.isfinite(k.rel_err) for k in off) else float("nan")
            lo = judge(GATES["replay.off_grid"], cell, c, WHAT_CELL, err, f"{len(off)} points; worst {woff}")
            out += [lo] if lo else []
    return out


def paths_judgement(res: CornerResult, lib_name: str) -> LeftOut | None:
    """The corner's library by its worst whole path (a failed replay or an OpenSTA problem measures nothing)."""
    worst = float("nan") if res.path_failure or res.sta_problems else res.worst_end()
    ends = res.end_rows()
    w = max(ends, key=lambda x: abs(float(x["rel_err"])), default=None)
    why = res.path_failure or "; ".join(res.sta_problems[:2]) or (
        f"worst of {len(ends)} end-to-end cases: {w['path']} {w['edge']} {w['slew_ps']} ps, STA "
        f"{float(w['t_sta_ps']):.1f} / SPICE {float(w['t_spice_ps']):.1f} ps (reports/paths.md)" if w else "no path timed")
    return judge(GATES["paths.end_to_end"], lib_name, res.corner.name, WHAT_LIBRARY, worst, why)


def _note(rows: list[dict], items: list[LeftOut]) -> list[str]:
    """One line per item left out at a corner, for the written library's header comment."""
    return ([f"{r['item']} ({r['what']}): {r['gate']} {r['measured']} ({r['bound']})" for r in rows]
            + [it.line().split(": ", 1)[1] for it in items])


def judge_corner(corner: Corner, jobs: int, lib_rows: list[dict], convergence: bool = True
                 ) -> tuple[CornerResult, list[LeftOut]]:
    """Judge one corner's candidate library and write what passes (see the module docstring). Returns the
    measurements (`written` empty when nothing is written) and the items this stage left out."""
    from ..cells.kind import COMBINATIONAL, cell_kind
    from .against_shipped import compare_library, written_figures
    from .compare import is_shipped_corner
    t0 = time.time()
    cand = candidate_lib_path(corner)
    if not cand.is_file():
        raise FileNotFoundError(f"{cand} missing: run `make lib` first (verify judges its candidates)")
    c, left = corner.name, []
    mine = [r for r in lib_rows if r["scope"].split()[0] == c]
    text = release_text(cand.read_text(), lib_drops(lib_rows, c))
    kept = cells_of(text)
    comb = [x for x in kept if cell_kind(x) == COMBINATIONAL]
    if not is_shipped_corner(corner):
        flops = [x for x in kept if x not in comb]
        left += [LeftOut(f, c, WHAT_CELL, "", float("nan"), NOT_JUDGED_FLOP, "make verify") for f in flops]
        text = release_text(text, [(f, WHAT_CELL) for f in flops])
    work = out_dir() / "verify" / c
    work.mkdir(parents=True, exist_ok=True)
    judged = work / "judged.lib"      # the candidate less what the kit's tables left out: what the replay reads
    judged.write_text(text)
    res = CornerResult(corner, judged)
    replay_cells(res, judged, comb, jobs)
    rj = replay_judgements(res, comb)
    left += rj
    text = release_text(text, [(x.item, x.what) for x in rj])
    res.written = tuple(cells_of(text))
    lib_name = f"zapex_{c}.lib"
    if not res.written:
        withdraw(corner)
        res.paths_timed = False
        left.append(LeftOut(lib_name, c, WHAT_LIBRARY, "", float("nan"), "every cell left out", "make verify"))
        res.seconds = time.time() - t0
        return res, left
    lib = write_released(corner, release_text(text, [], _note(mine, left)))
    res.lib = lib
    missing = set(P.design_cells(P.read_design())) - set(res.written)
    if missing:
        res.paths_timed = False
        left.append(needs("paths (sta/paths.v)", c, "path replay and SDF", missing, "make verify"))
    else:
        time_paths(res, lib, jobs, convergence=convergence)
        lo = paths_judgement(res, lib_name)
        if lo:
            left.append(lo)
            withdraw(corner)
            res.written = ()
            res.seconds = time.time() - t0
            return res, left
    check_tables(res, lib)
    if is_shipped_corner(corner):
        res.shipped = written_figures(compare_library(lib, corner.process), c, current_netlists())
    res.seconds = time.time() - t0
    return res, left


def _sample(corner: Corner, written: bool) -> None:
    """reports/lib/zapex_<corner>.lib: the committed copy of a written library (removed when none is written)."""
    d = REPORTS_DIR / "lib"
    d.mkdir(parents=True, exist_ok=True)
    dst = d / merged_lib_path(corner).name
    if written:
        shutil.copyfile(merged_lib_path(corner), dst)
    else:
        dst.unlink(missing_ok=True)


def run(corners: CornerList, jobs: int) -> None:
    """`make verify` on every Liberty corner of the list: judge, write what passes, check it; every item left
    out is recorded by name (zapex.gates.judge) and the gates are measured over what is written."""
    lib_rows = recorded_left_out(corners, ["lib"])
    results, left, figs = [], [], []
    for corner in corners.liberty:
        print(f"verify: {corner.name} ...", flush=True)
        try:
            r, lo = judge_corner(corner, jobs, lib_rows)
        except FileNotFoundError as exc:
            raise SystemExit(f"zapex verify: error: {exc}") from None
        left += lo
        results.append(r)
        _sample(corner, bool(r.written))
        if r.written:
            figs += r.figures()
            ends = f"worst end-to-end {100 * r.worst_end():.1f} %" if r.paths_timed else "paths not timed"
            print(f"verify: {corner.name}: {len(r.written)} cells written; {ends}, {len(r.misses())} problems, "
                  f"{r.seconds:.0f} s", flush=True)
        else:
            print(f"verify: {corner.name}: nothing written ({r.seconds:.0f} s)", flush=True)
    _write_csvs(results)
    REPORTS_DIR.mkdir(parents=True, exist_ok=True)
    timed = [r for r in results if r.written and r.paths_timed]
    _png(timed, REPORTS_DIR / "paths.png")
    src = Path(corners.source) if corners.source else None
    cmd = "make verify" + (f" CORNERS=corners/{src.name}" if src and src.resolve().parent ==
                           (REPO_ROOT / "corners").resolve() and src.name != "default.corners" else "")
    text = report_text(results, cmd, lib_rows + [x.row("verify") for x in left])
    (REPORTS_DIR / "paths.md").write_text(text)
    misses = [m for r in results if r.written for m in r.misses()]
    print(f"verify: {len(misses)} bound(s) missed" + ("" if not misses else ":\n  " + "\n  ".join(misses)))
    record_left_out("verify", corners, left)
    record("verify", corners, figs)   # the gates decide, against reports/unmet.md (zapex.gates)
