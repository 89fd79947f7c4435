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
    """The committed 0.30 V merged library is sane; planting the old XOR2 value (63.75 ps at 5 ps,
    0.36 fF in B when !A fall_transition) in a copy is flagged on that entry and its right neighbour."""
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
    row[j] = " 63.75"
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
