"""The kit's extracted netlists: reading them, the corner list's switch, one cell against the kit's tables, and
planted faults in a copy of one cell's extracted netlist (one coupling capacitance, one parasitic resistor)."""
from __future__ import annotations

import numpy as np
import pytest

from extracted_faults import element_value, faulty, scale_element
from zapex.cells.characterise import TABLES, characterise_cell
from zapex.cells.netlist import MIN_R_OHM, CellError, current_netlists, load_cell, parse_extracted, use_netlists
from zapex.corners import CornerError, parse_corner_name, parse_corners
from zapex.gates.catalogue import shipped_gate
from zapex.liberty.compare import compare_rows, shipped_cell_of
from zapex.liberty.shipped import CellGrid, cell_grid

NOM = parse_corner_name("tt_0p70v_25c")
NAND = "NAND2xp33_ASAP7_75t_L"
STEP_BUDGET = 0.005     # the step study's budget per entry (gates step.delay): what a deck's own noise may move
MOVED = 0.05            # a fault on a net moves an arc through it by more than this


def test_extracted_netlist_in_ngspice_form(kit):
    net = load_cell("INVx1_ASAP7_75t_R", netlists="extracted")
    text = net.laid_out
    assert net.source == "extracted" and net.spice() == text
    top = [ln for ln in text.splitlines() if ln.startswith(".subckt INVx1_ASAP7_75t_R ")]
    assert top == [".subckt INVx1_ASAP7_75t_R " + " ".join(net.ports)]        # the CDL's port order, not the file's
    assert net.ports != ("VSS", "VDD", "A", "Y")
    devs = [ln for ln in text.splitlines() if ln[:1] in "NM"]
    assert len(devs) == len(net.transistors) == 2
    assert all(ln.startswith("N") and " l=" in ln and " nfin=" in ln and " w=" not in ln.lower() for ln in devs)
    assert "$" not in text and text.count(".subckt PM_INVx1_ASAP7_75t_R%") == 2
    assert load_cell("INVx1_ASAP7_75t_R", netlists="plain").source == "plain"


def test_tiny_resistors_raised(kit):
    """BUFx4_R holds 1e-5 ohm resistors in the kit's file; every resistor read is at least MIN_R_OHM."""
    raw = kit.extracted("R").read_text()
    assert any(ln.split()[3] == "1e-05" for ln in raw.splitlines()
               if ln.startswith("r") and len(ln.split()) > 3 and "BUFx4" in raw)
    text = load_cell("BUFx4_ASAP7_75t_R", netlists="extracted").laid_out
    rs = [float(ln.split()[3]) for ln in text.splitlines() if ln[:1] == "r"]
    assert rs and min(rs) == pytest.approx(MIN_R_OHM) and sorted(rs)[-1] > 1.0


def test_extracted_errors_name_the_cell(kit):
    raw = kit.extracted("R").read_text()
    with pytest.raises(CellError, match="NOR9x1_ASAP7_75t_R not found in the R extracted netlist"):
        parse_extracted(raw, "NOR9x1_ASAP7_75t_R", ("A", "VDD", "VSS", "Y"))
    with pytest.raises(CellError, match="ports .* differ from the CDL's"):
        parse_extracted(raw, "INVx1_ASAP7_75t_R", ("A", "VDD", "VSS", "ZN"))


def test_corner_list_switch():
    base = "process = tt\nflavours = R\ntemps_c = 25\nvdd_v = 0.7\nliberty = tt_0p70v_25c\n"
    assert parse_corners(base).netlists == "extracted"                     # the default: the cells as laid out
    assert parse_corners(base + "netlists = plain\n").netlists == "plain"
    with pytest.raises(CornerError, match="netlists takes one of plain, extracted"):
        parse_corners(base + "netlists = laid_out\n")
    before = use_netlists("extracted")
    try:
        assert load_cell("INVx1_ASAP7_75t_R").source == "extracted" and current_netlists() == "extracted"
    finally:
        use_netlists(before)
    with pytest.raises(CellError, match="unknown netlists"):
        use_netlists("nokit")


def test_inv_extracted_against_kit():
    """INVx1_R from its extracted netlist on a 3x3 grid: delay, transition and pin capacitance within the 10 % of the
    specification's CI check (extracted netlists); the plain netlist misses the pin capacitance, so a switch that
    fell back to the CDL fails here."""
    cell = "INVx1_ASAP7_75t_R"
    g = cell_grid(cell)
    sub = CellGrid(g.slews_s[::3], g.loads_f[::3])
    res = {k: characterise_cell(cell, NOM, net=load_cell(cell, netlists=k), grid=sub) for k in ("extracted", "plain")}
    _, sc = shipped_cell_of(cell, "tt")
    kit_cap = float(sc.get("pin", "A").attrs["capacitance"]) * 1e-15
    for kind, tabs in (("delay", ("cell_rise", "cell_fall")), ("transition", ("rise_transition", "fall_transition"))):
        err = [abs(float(r["rel_err"])) for r in compare_rows(res["extracted"]) if r["table"] in tabs]
        assert len(err) == 2 * 9 and shipped_gate(kind, "extracted").passes(float(np.median(err))), (kind, err)
    cap = {k: r.pin_cap["A"]["rise"] / kit_cap - 1 for k, r in res.items()}
    assert shipped_gate("capacitance", "extracted").passes(abs(cap["extracted"])), cap
    assert not shipped_gate("capacitance", "plain").passes(abs(cap["plain"])), cap


@pytest.fixture(scope="module")
def nand_faults():
    """NAND2xp33_L from its extracted netlist and from two patched copies, on 2x2 points."""
    g = cell_grid(NAND)
    sub = CellGrid(g.slews_s[2::3], g.loads_f[::6])
    base = load_cell(NAND, netlists="extracted")
    nets = {"base": base,
            "cc": faulty(base, NAND, "cc_2", 10),                  # Y to the A net, x10
            "r": faulty(base, f"PM_{NAND}%A", "r11", 1000)}        # on the A net, between the pin and both gates
    return {k: characterise_cell(NAND, NOM, 2, net=n, tag=f"fault_{k}", grid=sub) for k, n in nets.items()}


def _moves(res: dict, fault: str) -> dict[str, float]:
    """Largest |fault/base - 1| per arc (timing tables) and per pin capacitance."""
    out = {}
    for a0, a1 in zip(res["base"].arcs, res[fault].arcs):
        out[a0.arc.related_pin] = max(float(np.max(np.abs(a1.tables[t] / a0.tables[t] - 1))) for t in TABLES)
    for p, c in res["base"].pin_cap.items():
        out[f"cap {p}"] = abs(res[fault].pin_cap[p]["rise"] / c["rise"] - 1)
    return out


def test_fault_resistor_moves_only_its_net(nand_faults):
    """r11 x1000 on the A net: A->Y moves beyond MOVED, B->Y and both pin capacitances stay within the step budget."""
    m = _moves(nand_faults, "r")
    assert m["A"] > MOVED, m
    assert m["B"] < STEP_BUDGET and m["cap A"] < STEP_BUDGET and m["cap B"] < STEP_BUDGET, m


def test_fault_coupling_moves_only_its_net(nand_faults):
    """cc_2 (the A net to Y) x10: A's pin capacitance and A->Y move beyond MOVED, B's pin capacitance stays."""
    m = _moves(nand_faults, "cc")
    assert m["cap A"] > MOVED and m["A"] > MOVED, m
    assert m["cap B"] < STEP_BUDGET, m


def test_fault_patch_is_one_element():
    text = load_cell(NAND, netlists="extracted").laid_out
    v = element_value(text, f"PM_{NAND}%A", "r11")
    t2 = scale_element(text, f"PM_{NAND}%A", "r11", 1000)
    assert element_value(t2, f"PM_{NAND}%A", "r11") == pytest.approx(1000 * v)
    assert sum(a != b for a, b in zip(text.splitlines(), t2.splitlines())) == 1
    with pytest.raises(ValueError):
        scale_element(text, NAND, "r11", 2)       # r11 is in the A net's subcircuit, not the top one


def test_rc_set_is_the_one_named(kit, corners):
    """Each corner's pairing: the extracted netlists of every flavour are of one RC corner, typical_27 (the header
    of each cell's block), which the Liberty header names with the netlists; the list's default is extracted."""
    from zapex.cells.netlist import NETLIST_WORDS
    assert corners.netlists == "extracted"
    for fl in corners.flavours:
        names = {ln.split(":", 1)[1].strip() for ln in kit.extracted(fl).read_text().splitlines()
                 if ln.startswith("* Corner Name:")}
        assert names == {"typical_27"}, (fl, names)
    assert "typical_27" in NETLIST_WORDS["extracted"] and "CDL" in NETLIST_WORDS["plain"]


def test_liberty_header_names_the_netlists():
    from zapex.liberty.shipped import cell_grid as grid_of
    from zapex.liberty.writer import header_text
    g = grid_of("INVx1_ASAP7_75t_R")
    heads = {}
    for kind in ("plain", "extracted"):
        before = use_netlists(kind)
        try:
            heads[kind] = header_text("x", NOM, "INVx1_ASAP7_75t_R", [(g.slews_s, g.loads_f)])
        finally:
            use_netlists(before)
    assert "extracted netlists (Calibre xACT 3D, RC corner typical_27" in heads["extracted"]
    assert "plain CDL netlists" in heads["plain"] and "typical_27" not in heads["plain"]


def test_wiring_capacitance_collapsed_onto_the_cdl_nets():
    """The extracted netlist's capacitors on the CDL's nets: INVx1_R's input carries 0.13 fF to ground and 0.08 fF to
    Y (the kit's extraction, summed by hand from its file), its output 0.113 fF to ground; NAND2xp33_L's numbered
    stack net is the CDL's net16; a plain netlist has none. A copy with the A-Y coupling x10 moves that pair alone."""
    from dataclasses import replace
    from zapex.cells.netlist import parasitic_caps
    from zapex.predict.cv import flat_circuit
    inv = load_cell("INVx1_ASAP7_75t_R", netlists="extracted")
    caps, left = parasitic_caps(inv)
    assert left == 0.0 and set(caps) == {("A", "VSS"), ("Y", "VSS"), ("A", "Y")}
    assert abs(caps[("A", "VSS")] - 0.1299e-15) < 1e-19 and abs(caps[("A", "Y")] - 0.0797e-15) < 1e-19
    assert abs(caps[("Y", "VSS")] - 0.1128e-15) < 1e-19
    flat = flat_circuit(inv, 0.7, {"A": 0.0}, ac_node="Y")
    assert sum(ln.startswith("Cpar") for ln in flat.splitlines()) == 3 and " A Y 7.96763e-17" in flat
    nand, _ = parasitic_caps(load_cell("NAND2xp33_ASAP7_75t_L", netlists="extracted"))
    assert ("net16", "VSS") in nand and ("A", "net16") in nand
    assert parasitic_caps(load_cell("INVx1_ASAP7_75t_R", netlists="plain")) == ({}, 0.0)
    text = inv.laid_out
    for ln in [x for x in text.splitlines() if x.startswith("cc_")]:
        w = ln.split()
        text = text.replace(ln, f"{w[0]} {w[1]} {w[2]} {10 * float(w[3][:-1]):.9g}f")
    big, _ = parasitic_caps(replace(inv, laid_out=text))
    assert abs(big[("A", "Y")] / caps[("A", "Y")] - 10) < 1e-6
    assert big[("A", "VSS")] == caps[("A", "VSS")] and big[("Y", "VSS")] == caps[("Y", "VSS")]
