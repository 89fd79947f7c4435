"""Issue 11 (reduced for CI): one path replayed in SPICE at one corner, its SDF round trip, table sanity,
the XOR2 glitch measurement, and the index-grid rule. `make verify` runs all paths, slews and corners."""
from __future__ import annotations

import re

import numpy as np
import pytest

from zapex.cells import characterise as ch
from zapex.cells.function import state_arcs
from zapex.cells.netlist import load_cell, write_netlist
from zapex.corners import parse_corner_name
from zapex.liberty import grid as G
from zapex.liberty import paths as P
from zapex.liberty import sanity as S
from zapex.liberty import verify as V
from zapex.liberty.shipped import cell_grid as shipped_grid
from zapex.sim import run_jobs
from zapex.sim.refine import run_refining

NOM, LOW = parse_corner_name("tt_0p70v_25c"), parse_corner_name("tt_0p30v_25c")


@pytest.fixture(scope="module")
def one_path(merged_libs, tmp_path_factory):
    """Path a -> y0 (through all seven cells), both edges, one input slew, at tt_0p70v_25c."""
    lib = merged_libs[NOM.name]
    slews, slews_si = P.input_slews(lib, (1,))
    load = P.load_lib_units(lib)
    run = P.run_sta(lib, slews, load, paths=(P.PATHS[0],))
    assert run.problems == [], run.problems
    rows = P.compare(NOM, run, slews_si, jobs=2)
    sdf, probs = V.sdf_roundtrip(lib, slews, load, tmp_path_factory.mktemp("sdf"), run)
    return run, rows, sdf, probs


def test_path_through_all_seven_cells_within_bound(one_path):
    run, rows, _, _ = one_path
    assert run.problems == []          # no warning, and OpenSTA's end edges agree with SPICE's
    stages = [r for r in rows if r["stage"] != "end"]
    ends = [r for r in rows if r["stage"] == "end"]
    assert {r["edge"] for r in ends} == {"rise", "fall"} and len(ends) == 2
    cells = {i.name: i.cell for i in P.read_design()}
    assert {cells[r["stage"]] for r in stages} == set(P.design_cells(P.read_design()))   # all seven cells
    for r in ends:
        assert abs(float(r["rel_err"])) <= P.END_BOUND, r
        assert float(r["t_spice_ps"]) == pytest.approx(sum(float(s["t_spice_ps"]) for s in stages
                                                           if s["edge"] == r["edge"]), rel=1e-6)


def test_sdf_round_trip_reproduces_liberty_arrival(one_path):
    _, _, sdf, probs = one_path
    assert probs == [], probs
    (slew, worst, ann, tot), = sdf
    assert ann == tot > 100 and worst <= V.SDF_TOL_PS


def test_sanity_flags_a_planted_outlier_and_passes_smooth_tables():
    s = np.array([5, 10, 20, 40, 80, 160, 320.0])
    c = np.array([0.1, 0.18, 0.36, 0.72, 1.44, 2.88, 5.76, 11.5, 23.0])
    t = 3 + 0.05 * s[:, None] + 9.0 * c[None, :] + 0.002 * s[:, None] * c[None, :]
    assert S.table_findings(t, s, c) == []
    bad = t.copy()
    bad[0, 2] = 2.5 * t[0, 2]          # the shape of the old XOR2 entry: 2.5x its row and column
    found = S.table_findings(bad, s, c)
    assert (0, 2, "outlier") in {(i, j, k) for i, j, k, _ in found}
    assert any(k == "falls with load" and (i, j) == (0, 3) for i, j, k, _ in found)
    neg = t - 40                       # negative delays (slow input, fast gate) are legal
    assert S.table_findings(neg, s, c, transition=False) == []


def test_old_xor_entry_is_flagged_in_the_committed_library(tmp_path):
    """The committed 0.30 V merged library is sane; planting the kind of value the old XOR2 glitch gave (2.5x the
    entry at 5 ps, 0.36 fF in B when !A fall_transition: the old glitch value, 63.75 ps, stood out so) in a copy is
    flagged on that entry and its right neighbour."""
    from zapex import REPO_ROOT
    import liberty_faults as F
    lib = REPO_ROOT / "reports" / "lib" / "zapex_tt_0p30v_25c.lib"
    assert S.check_library(lib) == []
    text = lib.read_text()
    s0, e0 = F.timing_span(text, "XOR2xp5_ASAP7_75t_L", "B", "!A")
    body = text[s0:e0]
    t = S.read_liberty(lib)
    tmpl = t.get("lu_table_template", re.search(r"fall_transition\s*\((\w+)\)", body).group(1))
    loads = tmpl.floats("index_2")
    j = loads.index(0.36)
    m = re.search(r"fall_transition\s*\(\w+\)\s*\{\s*values\s*\(\s*\\?\s*\"([^\"]*)\"", body)
    row = m.group(1).split(",")
    row[j] = f" {2.5 * float(row[j]):.6g}"
    body = body[:m.start(1)] + ",".join(row) + body[m.end(1):]
    bad = tmp_path / "xor_old_entry.lib"
    bad.write_text(text[:s0] + body + text[e0:])
    found = {(f.related_pin, f.when, f.table, f.slew_ps, f.load_ff, f.kind) for f in S.check_library(bad)}
    assert ("B", "!A", "fall_transition", 5.0, 0.36, "outlier") in found
    assert ("B", "!A", "fall_transition", 5.0, 0.72, "falls with load") in found
    assert {x[:3] for x in found} == {("B", "!A", "fall_transition")}


def test_written_library_sane_and_grid_from_header(merged_libs):
    for name, lib in merged_libs.items():
        assert S.check_library(lib) == [], name
        text = lib.read_text()
        assert "Index grids (zapex.liberty.grid.cell_grid)" in text and "minimum-size input" in text


def test_xor_glitch_entry_measured_at_the_real_edge():
    """XOR2 pin B when !A, 0.30 V, 5 ps, 0.36 fF: the output dips through 90 % when B falls (coupling) before
    it really falls; the table deck times the real edge, in line with the next slew and the next load."""
    cell = "XOR2xp5_ASAP7_75t_L"
    net = load_cell(cell)
    arc = next(a for a in state_arcs(net)["B"] if a.side == (("A", 0),))
    sg = shipped_grid(cell)
    netlist = write_netlist(net)
    w = ch.probe_window(LOW.vdd_v)
    probe = run_jobs([ch._job(net, netlist, LOW, arc, sg.slews_s[-1], sg.loads_f[-1], w, w / 400, "xor/probe")], 2)[0]
    t_probe = max(probe.measures["delay1"] + probe.measures["slew1"], probe.measures["delay2"] + probe.measures["slew2"])
    pts = [(sg.slews_s[0], sg.loads_f[0]), (sg.slews_s[1], sg.loads_f[0]), (sg.slews_s[0], sg.loads_f[1])]
    jobs = [ch._job(net, netlist, LOW, arc, s, c, *ch.point_plan(t_probe, s, c, sg.loads_f), f"xor/{s:g}/{c:g}")
            for s, c in pts]
    fall = [r.measures["slew2"] for r in run_jobs(jobs, 2)]     # positive unate: edge 2 is the output fall
    assert fall[0] == pytest.approx(fall[1], rel=0.05)          # was 63.75 ps against 25.52 ps
    assert fall[0] < fall[2]                                    # grows with load (was 63.75 > 38.46)


def test_grid_rule_keeps_shipped_points_and_extends_to_one_input():
    g = G.cell_grid("INVx1_ASAP7_75t_R", NOM)
    sg = shipped_grid("INVx1_ASAP7_75t_R")
    assert g.slews_s == sg.slews_s
    assert all(any(abs(x / v - 1) < 1e-9 for x in g.loads_f) for v in sg.loads_f)   # shipped points kept
    c_min, _ = G.min_input_cap(NOM)
    assert 0.05e-15 < c_min < 0.2e-15 and g.loads_f[0] == pytest.approx(c_min, rel=5e-3)
    assert np.all(np.diff(np.log(g.loads_f)) <= np.log(G.MAX_RATIO) + 1e-9)
    low = G.cell_grid("INVx1_ASAP7_75t_R", LOW)
    assert low.slews_s[0] == sg.slews_s[0] and low.slews_s[-1] > sg.slews_s[-1]
    assert np.all(np.diff(np.log(low.slews_s)) <= np.log(G.MAX_RATIO) + 1e-9)
    # the largest slew covers the slowest output transition of the cell there (fixed point of the rule)
    assert G.slowest_transition("INVx1_ASAP7_75t_R", LOW, low.slews_s[-1], low.loads_f[-1]) <= low.slews_s[-1] * 1.02


def _planted_failure(label: str):
    from pathlib import Path
    from zapex.sim import SimulationError

    def fail(*a, **k):
        raise SimulationError(label, "initial timepoint failed (planted)", Path("out/failed/planted/deck.sp"), "")
    return fail


def test_failed_path_replay_is_reported_and_the_other_checks_still_run(merged_libs, monkeypatch):
    """A corner whose path deck fails (tt_0p30v_m55c in make space) keeps its SDF, sanity and arc-replay figures;
    only the path gate measures nothing, with the deck and reason."""
    monkeypatch.setattr(P, "compare", _planted_failure("paths/planted"))
    monkeypatch.setattr(V.R, "check_cell", _planted_failure("arc_replay/planted"))
    res = V.verify_corner(LOW, merged_libs[LOW.name], (), 2, paths=(P.PATHS[0],), slew_picks=(1,),
                          arc_cells=("INVx1_ASAP7_75t_R",), convergence=False)
    assert res.path_rows == [] and "paths/planted" in res.path_failure and "deck.sp" in res.path_failure
    assert res.sdf and res.sdf_problems == [] and res.outside
    assert len(res.replay_failures) == 1 and "INVx1_ASAP7_75t_R" in res.replay_failures[0]
    figs = {f.gate.name: f for f in res.figures()}
    assert not figs["paths.end_to_end"].passed and "paths/planted" in figs["paths.end_to_end"].detail
    assert not figs["replay.on_grid"].passed and "INVx1_ASAP7_75t_R" in figs["replay.on_grid"].detail
    assert figs["sdf.arrival"].passed and figs["sdf.problems"].passed      # measured, not lost with the replay
    assert figs["sanity.outlier"].passed and figs["sanity.falls_with_load"].passed
    assert any("paths/planted" in m for m in res.misses()) and any("arc replay" in m for m in res.misses())
    assert "**failed**" in V.report_text([res])


def test_power_up_rung_runs_only_after_the_whole_op_ladder_fails(monkeypatch):
    """run_refining: a deck whose operating point fails every option rung is rebuilt by its power-up builder; one
    that converges on a rung, or fails otherwise, never is (no ngspice: the runner stands in)."""
    from pathlib import Path
    from zapex.cells import characterise as CH
    from zapex.sim import Job, SimulationError, refine

    def fake_run(jobs_in, n_jobs=None, strict=True):
        out = []
        for j in jobs_in:
            if "power-up" in j.label or ("rescued" in j.label and "itl1=10000 itl2=10000" in j.deck):
                out.append(j.label)                     # a result stands in for RunResult
            elif "broken" in j.label:
                out.append(SimulationError(j.label, "simulation aborted", Path("deck.sp"), "no raw data"))
            else:
                out.append(SimulationError(j.label, "non-convergence", Path("deck.sp"),
                                           "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble"))
        return out
    monkeypatch.setattr(refine, "run_jobs", fake_run)
    monkeypatch.setattr(CH, "run_jobs", fake_run)
    names = ["cold", "rescued"]
    build = lambda k, f: Job(".option reltol=1e-4\n.tran 1p 1n\n.end\n", (), names[k])   # noqa: E731
    pu = lambda k: Job("* power-up\n.tran 1p 1n uic\n.end\n", (), names[k] + " power-up")   # noqa: E731
    assert refine.run_refining(build, 2, 1, power_up=pu) == ["cold power-up", "rescued (op retry 2)"]
    with pytest.raises(SimulationError, match="initial timepoint|non-convergence"):
        refine.run_refining(build, 2, 1)                # without a power-up builder the op failure is raised
    names[:] = ["broken"]
    with pytest.raises(SimulationError, match="simulation aborted"):
        refine.run_refining(build, 1, 1, power_up=pu)   # not an op failure: no power-up, raised as it came


def test_power_up_path_deck_times_like_the_dc_start(merged_libs):
    """Where both converge (tt_0p30v_25c), the power-up start of a path deck (every source from 0 V, settled for at
    least the slowest-point window) gives the same stage times as the DC operating-point start: the rung changes the
    start only."""
    lib = merged_libs[LOW.name]
    slews, slews_si = P.input_slews(lib, (1,))
    run = P.run_sta(lib, slews, P.load_lib_units(lib), paths=(P.PATHS[0],))
    case = next(c for c, _ in P.cases_from_sta(run, slews_si) if c.edge == "rise")
    insts = P.path_instances(P.read_design(), set(case.nets))
    w = 4e-9     # the path settles in about 1 ns at 0.30 V, 25 C; the power-up lasts probe_window (109 ns) at least
    build = lambda k, f: P.path_job(LOW, case.start, case.end, case.edge, case.slew, list(case.nets[1:]), insts,  # noqa: E731
                                    w, 2e-12 / f, "/test", k == 1)
    assert "Start: power-up" in build(1, 1).deck and "pwl(0 0 " in build(1, 1).deck and "Start: DC" in build(0, 1).deck
    dc, pu = (r.measures for r in run_refining(build, 2, 2))     # the retry plan of every path deck
    for n in case.nets[1:]:
        t_dc, t_pu = dc[f"t_{n}"] - dc["t_start"], pu[f"t_{n}"] - pu["t_start"]
        assert t_pu == pytest.approx(t_dc, rel=1e-3, abs=0.2e-12), n   # measured: within 0.1 ps (2 ps step)
    assert abs(pu["vfinal"] - dc["vfinal"]) < 0.01 * LOW.vdd_v


def test_power_up_arc_replay_times_like_the_dc_start():
    """The arc replay's power-up start (supply and side inputs from 0 V) gives the DC start's delay and transition
    where both converge, for a rising edge (from the settled state) and a falling one (after a rising edge)."""
    from zapex.liberty import replay as R
    net = load_cell("NAND2xp33_ASAP7_75t_L")
    nl = write_netlist(net)
    for edge in ("rise", "fall"):
        build = lambda k, f: R._job(net, nl, LOW, "A", {"B": 1}, edge, 20e-12, 1e-15, 1e-9, 0.5e-12 / f,  # noqa: E731
                                    f"test/{edge}", k == 1)
        assert "power-up start" in build(1, 1).deck and "power-up" not in build(0, 1).deck
        dc, pu = (r.measures for r in run_refining(build, 2, 2))
        for m in (dc, pu):
            assert min(abs(m["vinit"]), abs(m["vinit"] - LOW.vdd_v)) < 0.01 * LOW.vdd_v   # settled before the edge
        assert pu["tmid"] - pu["tin"] == pytest.approx(dc["tmid"] - dc["tin"], rel=1e-3, abs=0.05e-12), edge
        assert pu["thi"] - pu["tlo"] == pytest.approx(dc["thi"] - dc["tlo"], rel=1e-3, abs=0.05e-12), edge


def test_replay_times_the_named_output_of_a_multi_output_cell():
    """HAxp5_R pin A with B = 0 drives SN only (CON = !(A B) stays high): the replay names SN and times its fall.
    Timing the cell's first output instead, as the replay did before (FAx1 and HAxp5 of the gcd list failed their
    replay so), finds no edge and fails with its deck."""
    from zapex.liberty import replay as R
    from zapex.sim import SimulationError
    net = load_cell("HAxp5_ASAP7_75t_R")
    run = ("A", {"B": 0}, "rise", 20e-12, 1.44e-15)
    r, = R.replay(net, NOM, [run + ("SN",)], 2)
    assert r.out_edge == "fall" and 0 < r.delay < 100e-12, r
    with pytest.raises(SimulationError, match="measure failed"):
        R.replay(net, NOM, [run], 2)


def test_table_lookup_off_the_grid_in_both_axes_and_in_the_last_interval():
    """replay.bilinear, as a tool reads an NLDM table, on a 3x3 table whose entries all differ and that is linear in
    neither axis; each value worked out by hand: inside the first and the last interval of both axes, the axes
    crossed (first of one, last of the other, both ways), beyond the index (linear from the end intervals)."""
    from zapex.liberty.replay import bilinear
    x, y = np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0, 40.0])
    z = np.array([[1.0, 2.0, 5.0], [3.0, 7.0, 11.0], [13.0, 17.0, 29.0]])
    assert bilinear(x, y, z, 1.5, 15.0) == 0.25 * (1 + 2 + 3 + 7)           # 3.25, first interval of both
    assert bilinear(x, y, z, 3.0, 30.0) == 0.25 * (7 + 11 + 17 + 29)        # 16.0, last interval of both
    assert bilinear(x, y, z, 3.0, 15.0) == 0.25 * (3 + 7 + 13 + 17)         # 10.0, last in x, first in y
    assert bilinear(x, y, z, 1.5, 30.0) == 0.25 * (2 + 5 + 7 + 11)          # 6.25, first in x, last in y
    # x 3.5: 3/4 of the way from 2 to 4; y 25: 1/4 of the way from 20 to 40
    assert bilinear(x, y, z, 3.5, 25.0) == 0.25 * 0.75 * 7 + 0.75 * 0.75 * 17 + 0.25 * 0.25 * 11 + 0.75 * 0.25 * 29  # 17
    assert bilinear(x, y, z, 5.0, 50.0) == 46.0                              # beyond both: from the last intervals
    assert bilinear(x, y, z, 2.0, 20.0) == 7.0 and bilinear(x, y, z, 4.0, 40.0) == 29.0   # on the grid
