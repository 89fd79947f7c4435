"""Issue 14: flip-flops. Function from the netlist, clock-to-output and pin capacitance against the shipped
SEQ library, a setup and a hold bisection converged on one grid point (the Liberty text of a flop: tests/test_tools.py).

Real ngspice runs on DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c only (one flop, one corner, a few decks).
The bounds against the shipped tables are the measured gaps of reports/sequential.md (the kit's CDL has
no parasitics: ZAPEX is faster and its pin capacitances about half), not tolerances chosen to pass.
"""
from __future__ import annotations

import dataclasses
import numpy as np
import pytest

from zapex.cells.kind import cell_kind
from zapex.cells.netlist import load_cell
from zapex.cells.seqfunc import flop_function
from zapex.cells.sequential import (PUSHOUT, ConstraintGrid, ConstraintPoint, bisect_points, make_context,
                                    run_clk2q)
from zapex.corners import parse_corner_name
from zapex.liberty.shipped_seq import (check_flop_function, constraint_grid, delay_grid,
                                       shipped_flop_tables)

CELL = "DFFHQNx1_ASAP7_75t_R"
NOM = parse_corner_name("tt_0p70v_25c")
PS, FF = 1e-12, 1e-15


@pytest.mark.parametrize("cell, clock_on, inverted", [
    ("DFFHQNx1_ASAP7_75t_R", "CLK", True), ("DFFHQNx1_ASAP7_75t_SL", "CLK", True),
    ("DFFLQNx1_ASAP7_75t_L", "!CLK", True), ("DFFHQx4_ASAP7_75t_R", "CLK", False)])
def test_flop_function_from_netlist_matches_shipped(cell, clock_on, inverted):
    f = flop_function(load_cell(cell))
    assert (f.clock, f.data, f.clocked_on, f.inverted) == ("CLK", "D", clock_on, inverted)
    assert check_flop_function(cell, f) == []
    wrong = dataclasses.replace(f, rising=not f.rising)
    assert check_flop_function(cell, wrong) != []


def test_cell_kinds():
    assert cell_kind("NAND2xp33_ASAP7_75t_L") == "combinational"
    assert cell_kind("DFFLQNx1_ASAP7_75t_R") == "flip_flop"
    assert cell_kind("DHLx1_ASAP7_75t_R") == "sequential"      # a latch: no procedure yet
    assert cell_kind("TIEHIx1_ASAP7_75t_R") == "tie"


@pytest.fixture(scope="module")
def ctx():
    g = delay_grid(CELL)
    return make_context(CELL, NOM, g.loads_f, g.slews_s, jobs=2)


def test_clock_to_output_and_pin_caps_against_shipped(ctx):
    """One clock-to-output deck (clock slew 40 ps, load 5.76 fF): both output edges, pin charges."""
    g = delay_grid(CELL)
    (v, r), = run_clk2q(ctx, [(g.slews_s[3], g.loads_f[3], ctx.t_edge(g.loads_f[3]), "test/clk2q")], 2)
    sh = shipped_flop_tables(CELL)
    for k in ("cell_rise", "cell_fall"):
        ratio = v[k] / sh["clk2q"][k][3, 3]
        assert 0.5 < ratio < 1.0, (k, ratio)          # faster than shipped: no extracted parasitics
    for pin, key in (("CLK", "qclk_r"), ("D", "qd_r")):
        c = -r.measures[key] / NOM.vdd_v
        ratio = c / sh["cap"][pin]["rise"]
        assert 0.35 < ratio < 0.75, (pin, ratio)      # about half the shipped pin capacitance


def test_setup_and_hold_bisection_converge(ctx):
    """Setup and hold (data rising) at data slew = clock slew = 40 ps: both bracket ends checked first,
    converged to the tolerance, the passing end meets the criterion, the failing end does not."""
    cg = constraint_grid(CELL)
    pts = [ConstraintPoint("setup", 1, cg.d_slews_s[3], cg.clk_slews_s[3], (3, 3)),
           ConstraintPoint("hold", 0, cg.d_slews_s[3], cg.clk_slews_s[3], (3, 3))]
    sh = shipped_flop_tables(CELL)
    for b in bisect_points(ctx, pts, 2, "test/bisect", progress=False):
        t = b.trials
        assert t[0].passed and t[0].captured and not t[1].passed           # bracket: relaxed passes, tight fails
        assert b.hi - b.lo <= b.tolerance() + 1e-18
        last_pass = [x for x in t if x.skew == b.hi][-1]
        last_fail = [x for x in t if x.skew == b.lo][-1]
        assert last_pass.passed and last_pass.delay <= (1 + PUSHOUT) * b.ref_delay
        assert not last_fail.passed and last_fail.why in ("capture", "pushout")
        ship = sh[(f"{b.point.test}_rising", b.point.d_edge)][3, 3]
        assert abs(b.value - ship) < 10 * PS, (b.point.test, b.value / PS, ship / PS)
    assert len(t) >= 10                                                     # a real bisection, not a guess


def test_flop_operating_point_failure_recovered_by_retry():
    """DFFHQNx1_R on 7nm_FF.pm at 0.77 V, 0 C: the smallest-point probe's initial operating point (two latches)
    fails gmin and source stepping with the default options; run_nudged reruns it with characterise's
    OP_RETRY_OPTIONS and gets a physical clock-to-output, never a default."""
    from zapex.cells import sequential as sq
    from zapex.cells.characterise import op_failed
    from zapex.sim import run_jobs
    cell, corner = "DFFHQNx1_ASAP7_75t_R", parse_corner_name("ff_0p77v_0c")
    g = delay_grid(cell)
    net = load_cell(cell)
    ctx = sq.FlopContext(cell, corner, net, flop_function(net), sq.write_netlist(net), loads_f=tuple(g.loads_f))
    plan = sq.clk2q_job(ctx, g.slews_s[0], g.loads_f[0], sq.probe_window(corner.vdd_v), "test flop op")
    assert op_failed(run_jobs([plan.job], 1, strict=False)[0]), "the default operating point converged: case gone"
    (r, p), = sq.run_nudged(lambda i, nudge: (sq.clk2q_job(ctx, g.slews_s[0], g.loads_f[0],
                                                            sq.probe_window(corner.vdd_v), "test flop op",
                                                            nudge=nudge).job, plan), 1, 1)
    v = sq.clk2q_values(p, r)
    assert 5e-12 < v["cell_rise"] < 100e-12 and 5e-12 < v["cell_fall"] < 100e-12, v
