"""Cells by what their transistors do: output pins, kinds (skipped with a reason), multi-output arcs."""
from __future__ import annotations

import pytest

from zapex.cells.function import check_function, liberty_arcs, state_arcs
from zapex.cells.kind import COMBINATIONAL, DECAP, FLIP_FLOP, PHYSICAL, SEQUENTIAL, TIE, classify
from zapex.cells.netlist import CellNetlist, Transistor, load_cell
from zapex.liberty.shipped import shipped_cell, shipped_functions


@pytest.mark.parametrize("cell, outputs", [("INVx1_ASAP7_75t_R", ("Y",)), ("FAx1_ASAP7_75t_R", ("CON", "SN")),
                                           ("HAxp5_ASAP7_75t_SL", ("CON", "SN")), ("TIEHIx1_ASAP7_75t_R", ("H",))])
def test_outputs_from_the_transistors(cell, outputs):
    net = load_cell(cell)
    assert net.outputs == outputs
    assert not set(net.inputs) & set(outputs)


@pytest.mark.parametrize("cell, kind", [("TIEHIx1_ASAP7_75t_R", TIE), ("TIELOx1_ASAP7_75t_L", TIE),
                                        ("DECAPx1_ASAP7_75t_R", DECAP), ("TAPCELL_ASAP7_75t_R", PHYSICAL),
                                        ("DFFHQNx1_ASAP7_75t_R", FLIP_FLOP), ("DFFLQNx1_ASAP7_75t_L", FLIP_FLOP), ("DHLx1_ASAP7_75t_SL", SEQUENTIAL),
                                        ("ICGx1_ASAP7_75t_R", SEQUENTIAL), ("CKINVDCx10_ASAP7_75t_R", COMBINATIONAL),
                                        ("FAx1_ASAP7_75t_R", COMBINATIONAL), ("AOI333xp33_ASAP7_75t_L", COMBINATIONAL)])
def test_kinds(cell, kind):
    k = classify(load_cell(cell))
    assert k.kind == kind
    assert bool(k.reason) == (kind != COMBINATIONAL)


def test_planted_latch_is_sequential():
    """Two cross-coupled inverters behind an input inverter: a loop the inputs reach."""
    t = lambda n, d, g, s, m: Transistor(n, d, g, s, "VDD" if m.startswith("p") else "VSS", m, "20n", 1)
    ts = (t("M0", "a", "A", "VSS", "nmos_rvt"), t("M1", "a", "A", "VDD", "pmos_rvt"),
          t("M2", "Y", "a", "VSS", "nmos_rvt"), t("M3", "Y", "a", "VDD", "pmos_rvt"),
          t("M4", "a", "Y", "VSS", "nmos_rvt"), t("M5", "a", "Y", "VDD", "pmos_rvt"))
    net = CellNetlist("LATCHx1_ASAP7_75t_R", "R", ("A", "VDD", "VSS", "Y"), ts)
    assert classify(net).kind == SEQUENTIAL
    # without the feedback pair it is a buffer
    assert classify(CellNetlist(net.name, "R", net.ports, ts[:4])).kind == COMBINATIONAL


@pytest.mark.parametrize("cell", ["FAx1_ASAP7_75t_R", "HAxp5_ASAP7_75t_L"])
def test_multi_output_functions_and_arcs(cell):
    net = load_cell(cell)
    fns = shipped_functions(cell)
    assert set(fns) == set(net.outputs)
    for out, fn in fns.items():
        assert check_function(net, fn, out) == []
    arcs = [a for lst in state_arcs(net).values() for a in lst]
    assert {a.pin for a in arcs} == set(net.outputs)
    assert len({a.tag for a in arcs}) == len(arcs), "state arc tags must be unique across outputs"
    # every shipped timing group from an input pin has a written arc with the same output, pin and `when`
    ours = {(a.pin, a.related_pin, a.when.replace(" ", "")) for a, _ in liberty_arcs(net)}
    _, sc = shipped_cell(cell)
    for pin in sc.find("pin"):
        for t in pin.find("timing"):
            if t.attrs["related_pin"] in net.inputs and "+" not in t.attrs.get("when", ""):
                key = (pin.name, t.attrs["related_pin"], t.attrs.get("when", "").replace(" ", ""))
                assert key in ours, key


def test_playback_and_replay_take_only_combinational_cells():
    """A corner list with flops: the stages built on combinational arcs (playback, prediction, arc replay) take the
    combinational cells only, in list order (the default run stopped in playback on DFFHQNx1: QN floats)."""
    from zapex.cells.kind import combinational_cells
    from zapex.cells.playback import items
    from zapex.corners import load_corners
    corners = load_corners()
    assert any(c.startswith("DFF") for c in corners.cells)
    comb = combinational_cells(corners.cells)
    assert comb and not any(c.startswith("DFF") for c in comb)
    its = items(corners, 1, sweep=False)
    assert {c for _, c, _, _ in its} == set(comb) and len(its) == len(comb) * len(corners.liberty)
