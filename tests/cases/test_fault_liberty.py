"""Issue 11: four planted faults, each caught on its own arc by a value outside its tolerance.

The faults are generated at test time on copies (tmp_path) of the tt_0p70v_25c merged library (the
`merged_libs` fixture) or of the kit's CDL. The check is the arc replay (zapex.liberty.replay): each
table value, read as a tool reads it, against an independent ngspice run at sample points of the arc.
The tolerance is replay.tolerance(): 10 x the largest measured numerical noise of a table entry
(reports/golden/noise.csv). The clean library passes the same check first, on the same arcs.
"""
from __future__ import annotations

import pytest

from zapex.cells.netlist import load_cell, parse_cdl_subckt
from zapex.corners import parse_corner_name
from zapex.kit import find_kit
from zapex.liberty import replay as R

import liberty_faults as F

CORNER = parse_corner_name("tt_0p70v_25c")
NAND, INV = "NAND2xp33_ASAP7_75t_L", "INVx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def lib(merged_libs):
    return merged_libs[CORNER.name]


def _failing(checks) -> set[tuple[str, str]]:
    """(related_pin, table) of every check beyond the tolerance."""
    return {(c.related_pin, c.table) for c in R.failures(checks)}


@pytest.fixture(scope="module")
def clean_nand(lib):
    return R.check_cell(lib, NAND, CORNER, jobs=2)


def test_clean_library_passes_the_replay(clean_nand):
    assert R.failures(clean_nand) == [], "\n".join(map(str, R.failures(clean_nand)))
    assert R.tolerance() < 0.02


def test_a_rise_fall_swapped(lib, clean_nand, tmp_path):
    """(a) cell_rise <-> cell_fall on NAND2 pin A, where they differ by more than the tolerance."""
    arc = {(c.table, c.slew_s, c.load_f): c.t_spice for c in clean_nand if c.related_pin == "A"}
    diffs = [abs(arc[("cell_rise", s, c)] / arc[("cell_fall", s, c)] - 1) for (k, s, c) in arc if k == "cell_rise"]
    assert min(diffs) > R.tolerance(), "the chosen arc's rise and fall must differ by more than the tolerance"
    bad = tmp_path / "swapped.lib"
    bad.write_text(F.swap_tables(lib.read_text(), NAND, "A"))
    checks = R.check_cell(bad, NAND, CORNER, jobs=2)
    assert _failing(checks) == {("A", "cell_rise"), ("A", "cell_fall")}
    for c in R.failures(checks):
        assert abs(c.rel_err) > min(diffs) * 0.5, str(c)


def test_b_capacitive_load_unit_off_by_1000(lib, tmp_path):
    """(b) capacitive_load_unit (1, pf) instead of (1, ff): every load read 1000x too large."""
    bad = tmp_path / "pf.lib"
    bad.write_text(F.cap_unit_pf(lib.read_text()))
    checks = R.check_cell(bad, INV, CORNER, jobs=2)
    delays = [c for c in checks if c.table.startswith("cell_")]
    assert {(c.related_pin, c.table) for c in delays} == {("A", "cell_rise"), ("A", "cell_fall")}
    assert _failing(checks) == {("A", t) for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for c in delays:     # SPICE with a 1000x load is ~two orders of magnitude slower than the table says
        assert c.load_f > 1e-13 and c.rel_err < -0.9, str(c)


def test_c_timing_sense_flipped(lib, clean_nand, tmp_path):
    """(c) timing_sense of NAND2 pin B flipped to positive_unate: the tables now answer the wrong input edge."""
    bad = tmp_path / "sense.lib"
    bad.write_text(F.flip_sense(lib.read_text(), NAND, "B"))
    checks = R.check_cell(bad, NAND, CORNER, jobs=2)
    assert _failing(checks) == {("B", t) for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    # the replay ran the input edge the flipped sense names, and SPICE's output moved the other way
    assert all(c.spice_edges != ("rise" if "rise" in c.table else "fall") for c in R.failures(checks))


def test_d_transistor_length_doubled(lib, tmp_path):
    """(d) L of MM0 (the PMOS gated by A) doubled in a copy of the kit's CDL: pin A's rising output is slower
    than the (nominal) table at every sample point; pin B's arcs, which do not switch MM0, stay inside."""
    cdl = find_kit().cdl("L").read_text()
    faulty = tmp_path / "asap7sc7p5t_28_L_MM0_L2x.cdl"
    faulty.write_text(F.cdl_length_doubled(cdl, NAND, "MM0"))
    net = parse_cdl_subckt(faulty.read_text(), NAND)
    assert [t.l for t in net.transistors if t.name == "MM0"] == ["40n"]
    assert [t.l for t in load_cell(NAND).transistors if t.name == "MM0"] == ["20n"]
    checks = R.check_cell(lib, NAND, CORNER, net=net, tag="fault_MM0_L_x2", jobs=2)
    bad = R.failures(checks)
    assert {c.related_pin for c in bad} == {"A"}
    for table in ("cell_rise", "rise_transition"):
        pts = [c for c in checks if c.related_pin == "A" and c.table == table]
        assert pts and all(c in bad and c.rel_err < -0.1 for c in pts), [str(c) for c in pts]
    # A's falling output moves only at the fastest input (MM0's larger channel charge), by far less
    assert all(abs(c.rel_err) < 0.1 for c in bad if "fall" in c.table)
