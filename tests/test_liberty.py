"""Liberty: parser, function/arc derivation, real ngspice tables, writer round trip, shipped comparison."""
from __future__ import annotations

import numpy as np
import pytest

from zapex.cells.characterise import STEPS_PER_EDGE, TABLES, characterise_cell, table_jobs
from zapex.cells.function import check_function, function_string, liberty_arcs, state_arcs
from zapex.cells.netlist import load_cell
from zapex.corners import parse_corner_name
from zapex.liberty.parser import parse, read_liberty
from zapex.liberty.shipped import CellGrid, cell_grid, shipped_function
from zapex.corners import DEFAULT_CELLS
from zapex.liberty.stage import compare_rows
from zapex.liberty.writer import cell_area_um2, write_cell_lib

NOM = parse_corner_name("tt_0p70v_25c")


@pytest.fixture(scope="session")
def inv():
    return characterise_cell("INVx1_ASAP7_75t_R", NOM)


@pytest.fixture(scope="session")
def nand():
    return characterise_cell("NAND2xp33_ASAP7_75t_L", NOM)


def test_parser_groups_and_missing_semicolon():
    lib = parse('library (x) {\n a : 1;\n cell (C) {\n area : 0.5\n pin (A) { cap : 2; r (1, "2, 3"); }\n }\n}\n')
    c = lib.get("cell", "C")
    assert c.attrs["area"] == "0.5" and c.get("pin", "A").attrs["cap"] == "2"
    assert c.get("pin", "A").complex["r"] == [["1", "2, 3"]]


def test_cell_grids_from_shipped():
    assert cell_grid("NAND2xp33_ASAP7_75t_L").loads_f[0] == pytest.approx(0.36e-15)
    assert cell_grid("NAND2xp33_ASAP7_75t_L").loads_f[-1] == pytest.approx(23.04e-15)
    g = cell_grid("INVx1_ASAP7_75t_R")
    assert g.loads_f[0] == pytest.approx(0.72e-15) and g.loads_f[-1] == pytest.approx(46.08e-15)
    assert g.slews_s[0] == pytest.approx(5e-12) and g.slews_s[-1] == pytest.approx(320e-12)


@pytest.mark.parametrize("cell", DEFAULT_CELLS)
def test_function_matches_shipped(cell):
    net = load_cell(cell)
    assert check_function(net, shipped_function(cell)) == []
    assert check_function(net, function_string(net)) == []


def test_xor_arcs_opposite_sense_and_defaults():
    net = load_cell("XOR2xp5_ASAP7_75t_L")
    arcs = state_arcs(net)["A"]
    assert {a.timing_sense for a in arcs} == {"positive_unate", "negative_unate"}
    assert {a.when for a in arcs} == {"B", "!B"}
    defaults = [a for a, _ in liberty_arcs(net) if not a.when]
    assert [a.timing_sense for a in defaults] == ["non_unate", "non_unate"]
    aoi = [a for a, _ in liberty_arcs(load_cell("AOI22xp5_ASAP7_75t_R")) if a.related_pin == "A1"]
    assert len(aoi) == 4 and sum(1 for a in aoi if not a.when) == 1


def test_area_from_lef():
    area, src = cell_area_um2("XOR2xp5_ASAP7_75t_L")
    assert src.endswith(".lef") and area == pytest.approx(0.13122, rel=1e-3)


def test_inv_tables_physical(inv):
    t = inv.arcs[0].tables
    for k in TABLES:
        assert np.all(np.diff(t[k], axis=1) > 0), k          # grows with load
        assert np.all(t[k][:, -1] > 0)
    c = inv.pin_cap["A"]
    assert 0.2e-15 < c["rise"] < 1.0e-15 and 0.2e-15 < c["fall"] < 1.0e-15


def test_written_library_reads_back(inv, nand):
    net = load_cell("NAND2xp33_ASAP7_75t_L")
    lib = read_liberty(write_cell_lib(nand, net))
    assert lib.attrs["nom_voltage"] == "0.7" and "input_threshold_pct_rise" in lib.attrs
    y = lib.get("cell", "NAND2xp33_ASAP7_75t_L").get("pin", "Y")
    t = y.find("timing")[0]
    assert t.attrs["related_pin"] == "A" and t.attrs["timing_sense"] == "negative_unate"
    vals = np.array(t.find("cell_fall")[0].table())
    assert vals == pytest.approx(nand.arcs[0].tables["cell_fall"] * 1e12, rel=1e-5)


def test_inv_against_shipped(inv):
    err = np.array([float(r["rel_err"]) for r in compare_rows(inv)])
    assert len(err) == 4 * 49
    assert np.median(np.abs(err)) < 0.10    # KIT_NOTES: ramp-driven plain INVx1 ~4% median


def test_step_convergence_reduced_grid():
    """4x finer step changes no entry by more than 0.5% (3x3 corners of the grid; full grid in reports)."""
    g = cell_grid("INVx1_ASAP7_75t_R")
    sub = CellGrid(g.slews_s[::3], g.loads_f[::3])
    a = characterise_cell("INVx1_ASAP7_75t_R", NOM, grid=sub)
    b = characterise_cell("INVx1_ASAP7_75t_R", NOM, grid=sub, steps_per_edge=4 * STEPS_PER_EDGE)
    for k in TABLES:
        assert np.max(np.abs(a.arcs[0].tables[k] / b.arcs[0].tables[k] - 1)) < 0.005, k


def test_table_jobs_match_characterisation(inv):
    jobs = table_jobs("INVx1_ASAP7_75t_R", NOM, inv.arcs[0].arc)
    assert len(jobs) == len(inv.slews_s) * len(inv.loads_f) and jobs[0].key == inv.arcs[0].keys[0][0]


def test_short_window_is_a_failure():
    """A window too short for the output edge must be a failed .measure, not a number."""
    from zapex.cells import characterise as ch
    from zapex.sim import SimulationError, run_jobs
    net = load_cell("INVx1_ASAP7_75t_R")
    from zapex.cells.netlist import write_netlist
    arc = state_arcs(net)["A"][0]
    g = cell_grid("INVx1_ASAP7_75t_R")
    job = ch._job(net, write_netlist(net), NOM, arc, g.slews_s[0], g.loads_f[-1], 2e-12, 0.1e-12, "short")
    with pytest.raises(SimulationError, match="measure"):
        run_jobs([job], 1)
