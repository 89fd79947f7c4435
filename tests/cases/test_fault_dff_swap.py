"""Planted fault: DFFHQNx1_ASAP7_75t_R with its clock and data inputs swapped in a copy of the netlist.

The copy (generated here, written under out/netlists/, never committed) drives the clock inverter from
the port named D and the data stage from the port named CLK. Characterised by the same procedure, the
pin capacitances per port name move far outside their tolerance (the clock inverter has 2+2 fins, the
data stage 3+3), while the clock-to-output delay, the same circuit relabelled, stays inside it.
Tolerance: 5 %, against a step-convergence change of clock-to-output below 0.1 % (reports/sequential.md).
"""
from __future__ import annotations

from dataclasses import replace

import pytest

from zapex.cells.netlist import CellNetlist, load_cell
from zapex.cells.sequential import make_context, pin_capacitance, run_clk2q
from zapex.corners import parse_corner_name
from zapex.liberty.shipped_seq import delay_grid

CELL, CORNER = "DFFHQNx1_ASAP7_75t_R", parse_corner_name("tt_0p70v_25c")
TOL = 0.05


def swap_clock_data(net: CellNetlist) -> CellNetlist:
    """The netlist with every connection to CLK moved to D and back (ports keep their order and names)."""
    sw = {"CLK": "D", "D": "CLK"}
    ts = tuple(replace(t, gate=sw.get(t.gate, t.gate), drain=sw.get(t.drain, t.drain), source=sw.get(t.source, t.source))
               for t in net.transistors)
    return replace(net, transistors=ts)


def _measure(net: CellNetlist, tag: str) -> tuple[dict, dict, str]:
    g = delay_grid(CELL)
    ctx = make_context(CELL, CORNER, g.loads_f, g.slews_s, net=net, tag=tag, jobs=2)
    (v, r), = run_clk2q(ctx, [(g.slews_s[3], g.loads_f[0], ctx.t_edge(g.loads_f[0]), f"fault/{tag or 'nominal'}")], 2)
    return v, pin_capacitance(ctx, [r], 0), ctx.func.clock


@pytest.fixture(scope="module")
def nominal():
    return _measure(load_cell(CELL), "")


def test_swapped_clock_and_data_caught_by_pin_capacitance(nominal):
    v0, c0, clk0 = nominal
    v1, c1, clk1 = _measure(swap_clock_data(load_cell(CELL)), "fault_clk_d_swap")
    assert clk0 == "CLK" and clk1 == "D"           # the derived function follows the wiring
    for pin in ("CLK", "D"):
        for e in ("rise", "fall"):
            assert abs(c1[pin][e] / c0[pin][e] - 1) > TOL, (pin, e, c1[pin][e], c0[pin][e])
    for k in ("cell_rise", "cell_fall"):            # the same circuit: its delay does not move
        assert abs(v1[k] / v0[k] - 1) < TOL, k


def test_swapped_copy_with_kit_pin_roles_is_a_failed_bracket():
    """Driven as the kit names its pins (clock on CLK), the swapped copy captures at neither end of a setup
    bracket: a failed run that names its deck, not a number."""
    from zapex.cells.seqfunc import flop_function
    from zapex.cells.sequential import ConstraintError, ConstraintPoint, bisect_points
    from zapex.liberty.shipped_seq import constraint_grid
    g, cg = delay_grid(CELL), constraint_grid(CELL)
    ctx = make_context(CELL, CORNER, g.loads_f, g.slews_s, net=swap_clock_data(load_cell(CELL)), tag="fault_clk_d_swap", jobs=2)
    ctx.func = flop_function(load_cell(CELL))            # the kit's roles: CLK is the clock
    p = ConstraintPoint("setup", 1, cg.d_slews_s[3], cg.clk_slews_s[3], (3, 3))
    with pytest.raises(ConstraintError, match="does not capture") as err:
        bisect_points(ctx, [p], 2, "fault", progress=False)
    assert err.value.deck_path.is_file()
