"""Process and temperature corners (issue 13): one SS cell table against the shipped SS library, one FF device
row against TT, the shipped corners read from the shipped headers, and the extrapolated marks of a cold Liberty."""
from __future__ import annotations

import numpy as np
import pytest

from zapex.cells.characterise import characterise_cell
from zapex.cells.netlist import load_cell
from zapex.corners import parse_corner_name, parse_corners
from zapex.liberty.compare import compare_rows, is_shipped_corner, shipped_cell_of
from zapex.liberty.parser import read_liberty
from zapex.liberty.shipped import cell_grid, shipped_corner
from zapex.liberty.stage import reduced_grid
from zapex.liberty.writer import write_cell_lib

SS = parse_corner_name("ss_0p63v_100c")
INV = "INVx1_ASAP7_75t_R"


def test_shipped_corners_from_headers():
    assert shipped_corner("ss") == SS
    assert shipped_corner("ff") == parse_corner_name("ff_0p77v_0c")
    assert is_shipped_corner(SS) and not is_shipped_corner(parse_corner_name("ss_0p30v_m55c"))


def test_corner_list_per_process():
    cl = parse_corners("process = tt ss\nflavours = R\ntemps_c = -55 25\nvdd_v = 0.70 0.30\n"
                       "liberty = tt_0p70v_25c ss_0p63v_100c ss_0p30v_m55c\n", "t.corners")
    ss = cl.for_process("ss")
    assert ss.process == "ss" and [c.name for c in ss.liberty] == ["ss_0p63v_100c", "ss_0p30v_m55c"]
    assert cl.temps_of("ss") == (-55.0, 25.0, 100.0) and cl.temps_of("tt") == (-55.0, 25.0)
    assert cl.vdds_of("ss") == (0.70, 0.63, 0.30)


@pytest.fixture(scope="module")
def inv_ss():
    return characterise_cell(INV, SS, 2)


def test_ss_table_against_shipped_ss(inv_ss):
    """The SS table of INVx1 from the kit's 7nm_SS.pm at 0.63 V, 100 C against the shipped SS library: the same
    bound as the TT test (plain netlist and ramp drive: ~5 % median measured), and the shipped SS tables are
    really the slow ones (SS > TT shipped delay at every entry), so the right library was read."""
    rows = compare_rows(inv_ss)
    assert len(rows) == 4 * 49 and {r["corner"] for r in rows} == {"ss_0p63v_100c"}
    err = np.array([float(r["rel_err"]) for r in rows])
    assert np.median(np.abs(err)) < 0.10
    _, tt = shipped_cell_of(INV, "tt")
    tt_rise = np.array(tt.get("pin", "Y").find("timing")[0].find("cell_rise")[0].table())
    ss_rise = np.array([float(r["shipped"]) for r in rows if r["table"] == "cell_rise"]).reshape(7, 7)
    assert np.all(ss_rise > tt_rise)


def test_ss_library_header(inv_ss):
    lib = read_liberty(write_cell_lib(inv_ss, load_cell(INV)))
    assert lib.attrs["nom_voltage"] == "0.63" and lib.attrs["nom_temperature"] == "100"
    oc = lib.get("operating_conditions", "PVT_SS_0P63V_100C")
    assert oc.attrs["temperature"] == "100" and oc.attrs["voltage"] == "0.63"
    assert lib.attrs["default_operating_conditions"] == "PVT_SS_0P63V_100C"


def test_cold_library_says_extrapolated():
    """Below -40 C the file header and every cell carry `extrapolated` (2x2 grid: the marks, not the numbers)."""
    res = characterise_cell(INV, parse_corner_name("tt_0p30v_m55c"), 2, grid=reduced_grid(INV, 2))
    text = write_cell_lib(res, load_cell(INV)).read_text()
    head, cell = text.split("cell (", 1)
    assert "extrapolated" in head and "extrapolated" in cell.split("pin (", 1)[0]
    assert "nom_temperature : -55;" in text


def test_ff_device_row_against_tt():
    """nmos_lvt at 25 C on 7nm_FF.pm against 7nm_TT.pm: the fast card has the lower VT0 and the larger IS
    (both from the same gm/ID + lmfit procedure), and the row carries its process."""
    from zapex.devices.stage import characterise
    rows = {}
    for proc in ("tt", "ff"):
        out, fails = characterise([("nmos_lvt", "L")], [25.0], proc, 2)
        assert not fails, fails
        rows[proc] = out[0]["row"]
    ff, tt = rows["ff"], rows["tt"]
    assert ff["process"] == "ff" and ff["fit_converged"]
    assert ff["vt0_gmid_v"] < tt["vt0_gmid_v"] - 0.005
    assert ff["i_s_gmid_a"] > tt["i_s_gmid_a"]


def test_vt0_linear_law():
    from zapex.devices.trends import linear_law
    t = np.array([-40.0, 0, 25, 85, 125])
    a, b, rmax, rrms = linear_law(t, 300 - 0.5 * t + np.array([0, 1, -1, 0.5, 0]))
    assert b == pytest.approx(-0.5, abs=0.02) and 0.5 < rmax < 1.5 and rrms < rmax


def test_false_operating_point_recovered_by_retry():
    """INVx1_L on 7nm_FF.pm at 0.70 V, -40 C: the probe deck's operating point converges to a false root (output
    at -0.05 V, 1e11 A in the input source) and the run fails at its initial timepoint; the retry ladder of
    characterise (here the .nodeset of the output at its logic level) gives a physical edge, never a default."""
    from zapex.cells import characterise as ch
    from zapex.cells.function import state_arcs
    from zapex.cells.netlist import write_netlist
    from zapex.sim import SimulationError, run_jobs
    cell = "INVx1_ASAP7_75t_L"
    net = load_cell(cell)
    corner = parse_corner_name("ff_0p70v_m40c")
    g = cell_grid(cell)
    w = ch.probe_window(corner.vdd_v)
    job = ch._job(net, write_netlist(net), corner, state_arcs(net)["A"][0], g.slews_s[-1], g.loads_f[-1], w, w / 400,
                  "test false op")
    first = run_jobs([job], 1, strict=False)
    assert isinstance(first[0], SimulationError) and "initial timepoint" in first[0].log_tail, \
        "the default operating point converged: the planted case is gone"
    r = ch.retry_failed([job], first, 1)[0]
    assert not isinstance(r, SimulationError), r
    assert 50e-12 < r.measures["delay1"] < 1e-9 and 50e-12 < r.measures["delay2"] < 1e-9


def test_grid_probe_operating_point_recovered():
    """AOI22xp5_R at tt_0p30v_m55c: a grid probe's initial operating point fails with the defaults (an internal
    node between two off NMOS is held by leakage alone). The index-grid rule runs its probes through the retry
    ladder and gets a physical output transition, never a default."""
    from zapex.cells import characterise as ch
    from zapex.cells.characterise import op_failed
    from zapex.cells.function import state_arcs
    from zapex.cells.netlist import write_netlist
    from zapex.liberty.grid import slowest_transition
    from zapex.sim import run_jobs
    cell, corner = "AOI22xp5_ASAP7_75t_R", parse_corner_name("tt_0p30v_m55c")
    net, g = load_cell(cell), cell_grid(cell)
    w = ch.probe_window(corner.vdd_v)
    arc = [a for lst in state_arcs(net).values() for a in lst if a.tag == "A2_A11B10B20"][0]
    job = ch._job(net, write_netlist(net), corner, arc, g.slews_s[-1], g.loads_f[-1], w, w / 400, "test grid op")
    assert op_failed(run_jobs([job], 1, strict=False)[0]), "the default operating point converged: case gone"
    t = slowest_transition(cell, corner, g.slews_s[-1], g.loads_f[-1], 2)
    assert g.slews_s[-1] < t < 1e-6, t


def test_floating_stack_node_recovered_by_the_last_rung():
    """AOI22xp5_R at ss_0p30v_m55c, B1 switching with A1=A2=0 and B2=1: the stack nodes are held by femtoamperes of
    leakage and the operating point fails every option set and the .nodeset; the ladder's last rung (RSHUNT_OPTION,
    1e13 ohm from every node) gives a physical edge, and only after the others failed."""
    from zapex.cells import characterise as ch
    from zapex.cells.function import state_arcs
    from zapex.cells.netlist import write_netlist
    from zapex.sim import SimulationError, run_jobs
    cell = "AOI22xp5_ASAP7_75t_R"
    net = load_cell(cell)
    corner = parse_corner_name("ss_0p30v_m55c")
    arc = next(a for a in state_arcs(net)["B1"] if a.tag == "B1_A10A20B21")
    # the table point of make space (s0c2): its window and maximum step as the step rule gave them
    # and the first retry's options (run_points retries a failed point with RETRY_OP_OPTIONS before the ladder)
    job = ch._job(net, write_netlist(net), corner, arc, 5e-12, 3.6e-16, 1.18702e-08, 6.179e-12,
                  "test floating stack node", ch.RETRY_OP_OPTIONS)
    first = run_jobs([job], 1, strict=False)
    assert isinstance(first[0], SimulationError) and ch.op_failed(first[0]), "the planted case is gone"
    r = ch.retry_failed([job], first, 1)[0]
    assert not isinstance(r, SimulationError), r
    assert ch.RSHUNT_OPTION in (r.dir / "deck.sp").read_text()
    assert 0 < r.measures["delay1"] < 1e-8 and 0 < r.measures["delay2"] < 1e-8
