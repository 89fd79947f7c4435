"""Power from real ngspice runs: leakage per state, internal energy per edge, Liberty groups read by OpenSTA."""
from __future__ import annotations

import re

import numpy as np
import pytest

from zapex.cells.characterise import characterise_cell
from zapex.cells.netlist import load_cell
from zapex.cells.power import cell_leakage_w, edge_energy, leakage, state_power
from zapex.corners import parse_corner_name
from zapex.liberty.parser import parse
from zapex.liberty.samples import check_with_opensta
from zapex.liberty.stage import reduced_grid
from zapex.liberty.shipped import CellGrid, cell_grid, shipped_cell
from zapex.liberty.writer import write_cell_lib

NOM = parse_corner_name("tt_0p70v_25c")
INV = "INVx1_ASAP7_75t_R"
HA = "HAxp5_ASAP7_75t_R"


@pytest.fixture(scope="module")
def inv():
    net = load_cell(INV)
    sg = cell_grid(INV)   # the shipped index corners, so the tables compare point for point
    res = characterise_cell(INV, NOM, 2, grid=CellGrid((sg.slews_s[0], sg.slews_s[-1]), (sg.loads_f[0], sg.loads_f[-1])))
    res.leakage = leakage(net, NOM, 2)
    return res, net


def test_leakage_op_agrees_with_transient_rest_current(inv):
    """Two independent measurements of one current: the .op per state and the table deck at rest."""
    res, _ = inv
    by_a = {dict(s.values)["A"]: s.power_w for s in res.leakage}
    m = res.arcs[0].measures      # INVx1: edge 1 = A rising; at rest A=0 before it, A=1 after it
    p_a0 = -m["ivdd0"] * NOM.vdd_v
    p_a1 = -m["ivdd1"] * NOM.vdd_v
    assert np.allclose(p_a0, by_a[0], rtol=0.01) and np.allclose(p_a1, by_a[1], rtol=0.01)
    assert cell_leakage_w(res.leakage) == pytest.approx((by_a[0] + by_a[1]) / 2)


def test_internal_energy_books_the_load_as_switching(inv):
    """Rise energy minus C V^2 stays near the shipped internal energy; keeping the load's share fails."""
    res, _ = inv
    at = res.arcs[0]
    p = state_power(at, NOM.vdd_v, res.slews_s, res.loads_f)
    _, sc = shipped_cell(INV)
    ip = [g for g in sc.get("pin", "Y").find("internal_power") if g.attrs["related_pg_pin"] == "VDD"][0]
    ref = np.array(ip.find("rise_power")[0].table())[[0, -1]][:, [0, -1]] * 1e-15
    # measured: 0.115 fJ vs 0.122 fJ at (5 ps, 0.72 fF); the table's corners within 40 % of the shipped peak
    assert np.all(np.abs(p["rise_power"] - ref) < 0.4 * np.abs(ref).max())
    # planted fault: the load's C V^2 left in the internal energy is caught (it is 3 to 190 x the internal energy)
    kept = edge_energy(at.measures, 2, True, NOM.vdd_v, np.asarray(res.slews_s)[:, None], 0.0)
    assert np.all(np.abs(kept - ref) > 0.4 * np.abs(ref).max())
    # the falling output draws little from VDD: short-circuit and coupling only, below the rise energy
    assert np.all(np.abs(p["fall_power"]) < p["rise_power"])


def test_written_power_groups_read_by_opensta(inv, tmp_path, monkeypatch):
    res, net = inv
    monkeypatch.setenv("ZAPEX_OUT", str(tmp_path))
    lib = write_cell_lib(res, net)
    cell = parse(lib.read_text()).get("cell", INV)
    assert float(cell.attrs["cell_leakage_power"]) > 0 and len(cell.find("leakage_power")) == 2
    assert {g.attrs["when"] for g in cell.find("leakage_power")} == {"(A * !Y)", "(!A * Y)"}
    ip = cell.get("pin", "Y").find("internal_power")
    assert len(ip) == 1 and np.array(ip[0].find("rise_power")[0].table()).shape == (2, 2)
    log = check_with_opensta(lib, (INV,))
    assert "Total" in log


def test_multi_output_cell_written_whole(tmp_path, monkeypatch):
    """HAxp5: both outputs, every arc with timing and power, read back by OpenSTA without a warning."""
    net = load_cell(HA)
    res = characterise_cell(HA, NOM, 2, grid=reduced_grid(HA, 2))
    res.leakage = leakage(net, NOM, 2)
    monkeypatch.setenv("ZAPEX_OUT", str(tmp_path))
    lib = write_cell_lib(res, net)
    cell = parse(lib.read_text()).get("cell", HA)
    outs = [p for p in cell.find("pin") if p.attrs.get("direction") == "output"]
    assert [p.name for p in outs] == ["CON", "SN"]
    for p in outs:
        t = p.find("timing")
        assert {g.attrs["related_pin"] for g in t} == {"A", "B"}
        assert len(p.find("internal_power")) == len(t)
        d = np.array(t[0].find("cell_rise")[0].table())
        assert np.all(d > 0) and np.all(d < 500)   # ps at 0.70 V (measured 7 to 248 ps on the 2x2 corners)
    assert len(cell.find("leakage_power")) == 4
    check_with_opensta(lib, (HA,))


def test_cold_leakage_unsolvable_op_settled_by_transient():
    """AOI22xp5_R at tt_0p30v_m55c: state 0000's .op fails under every option set and comes from the power-up
    transient (decks/tran_leakage.sp); A1 A2 !B1 B2's .op "converged" 1000x too high while ngspice's transient
    operating point could stand in for a DC one, and is a DC solution in line with the others since the leakage
    decks leave it out (Job.dc_only). The 16 states spread like the -40 C ones (< 30x)."""
    from zapex.sim.cache import out_dir
    cell = load_cell("AOI22xp5_ASAP7_75t_R")
    cold, m40 = (leakage(cell, parse_corner_name(c), 2) for c in ("tt_0p30v_m55c", "tt_0p30v_m40c"))
    p = np.array([s.power_w for s in cold])
    assert len(p) == 16 and np.all(p > 0) and p.max() / np.median(p) < 30, p
    assert p.max() < max(s.power_w for s in m40), "colder must leak less than -40 C"
    deck = out_dir() / "cache" / cold[0].key[:2] / cold[0].key / "deck.sp"
    assert "power-up transient" in deck.read_text(), deck
    run = out_dir() / "cache" / cold[0b1101].key[:2] / cold[0b1101].key
    assert "optran 1 1 1 0 0 0" in (run / ".spiceinit").read_text() and ".op" in (run / "deck.sp").read_text()


def test_leakage_op_never_from_the_transient_operating_point():
    """OR4x1_R from its extracted netlist at tt_0p70v_25c: state A=B=C=1, D=0 fails Newton, gmin and source stepping
    at abstol 1e-16; ngspice's transient operating point then ran over an hour (and, cut at 10 ns, "finished" at
    2.8e-7 A). The leakage decks leave it out (Job.dc_only), so the ladder's next option set solves the state: its
    DC current, 6.116e-11 A at abstol 1e-13 and 1e-12 alike (a deck run by hand), within 1 %."""
    from zapex.sim.cache import out_dir
    cell = load_cell("OR4x1_ASAP7_75t_R", netlists="extracted")
    states = leakage(cell, parse_corner_name("tt_0p70v_25c"), 2)
    p = np.array([s.power_w for s in states])
    assert len(p) == 16 and np.all(np.isfinite(p)) and np.all(p > 0), p
    k = 0b1110                                   # vectors in input order A B C D
    assert abs(p[k] / (0.7 * 6.11635e-11) - 1) < 0.01, p[k]
    assert "optran 1 1 1 0 0 0" in (out_dir() / "cache" / states[k].key[:2] / states[k].key / ".spiceinit").read_text()


def test_a_cell_whose_leakage_fails_is_written_without_it_and_named(monkeypatch):
    """A leakage run that fails (planted: the stage's leakage call raises as ngspice would on a state with no
    solution) leaves that cell's leakage_power groups out, by name with the deck and reason, and loses nothing else:
    its timing is written (AOI22xp5_R 1111 at tt_0p30v_m55c on its extracted netlist, make space)."""
    from zapex.corners import parse_corners
    from zapex.liberty import stage as ST
    from zapex.liberty.writer import cell_lib_path
    from zapex.sim import SimulationError

    def planted(net, corner, jobs=None, tag=""):
        raise SimulationError(f"{net.name}/{corner.name}/leakage/1111/tran", "power-up leakage transient: not settled",
                              None, "")
    monkeypatch.setattr(ST, "leakage", planted)
    cl = parse_corners("process = tt\nflavours = R\ntemps_c = 25\nvdd_v = 0.7\nliberty = tt_0p70v_25c\n"
                       "cells = INVx1_ASAP7_75t_R\nnetlists = plain\n")
    failed: list = []
    res = ST.build(cl, 2, grid_points=2, failed=failed)["tt_0p70v_25c"]
    assert [(x.item, x.scope, x.what) for x in failed] == [("INVx1_ASAP7_75t_R", "tt_0p70v_25c", "leakage_power groups")]
    assert "not settled" in failed[0].cause and "1111/tran" in failed[0].cause
    text = cell_lib_path("INVx1_ASAP7_75t_R", res[0].corner).read_text()
    assert "cell_rise" in text and "leakage_power ()" not in text
    assert not re.search(r"^\s+cell_leakage_power\s*:", text, re.M)
