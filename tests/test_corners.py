"""Corner list: the default parses; bad entries are rejected with the line and the reason."""
from __future__ import annotations

import pytest

from zapex.corners import CornerError, corner_name, is_extrapolated, load_corners, parse_corner_name, parse_corners

GOOD = """process = tt
flavours = R L SL
temps_c = -55 25 125
vdd_v = 0.70 0.30
liberty = tt_0p70v_25c tt_0p30v_m55c
"""


def test_default_corner_list():
    c = load_corners()
    assert c.flavours == ("R", "L", "SL")
    assert min(c.temps_c) == -55 and max(c.temps_c) == 125
    assert max(c.vdd_v) == 0.70 and min(c.vdd_v) == 0.15
    assert {k.name for k in c.liberty} >= {"tt_0p70v_25c", "tt_0p30v_25c"}
    assert c.extrapolated_temps() == [-55]


def test_names_round_trip():
    assert corner_name("tt", 0.3, -55) == "tt_0p30v_m55c"
    assert corner_name("tt", 0.7, 25) == "tt_0p70v_25c"
    c = parse_corner_name("tt_0p30v_m55c")
    assert (c.vdd_v, c.temp_c, c.extrapolated) == (0.30, -55, True)
    assert not is_extrapolated(-40) and is_extrapolated(-40.5)


@pytest.mark.parametrize("bad, line, reason", [
    (GOOD.replace("R L SL", "R L XL"), 2, "unknown flavour 'XL'"),
    (GOOD.replace("0.70 0.30", "0.70 0"), 4, "VDD 0.0 V is impossible"),
    (GOOD.replace("0.70 0.30", "0.70 -0.3"), 4, "impossible"),
    (GOOD.replace("temps_c", "temp_c"), 3, "unknown key 'temp_c'"),
    (GOOD.replace("-55 25 125", "-55 2x5 125"), 3, "needs numbers"),
    (GOOD.replace("tt_0p30v_m55c", "tt_0.30v_m55c"), 5, "not <process>"),
    (GOOD.replace("process = tt", "process = xx"), 1, "process must be one or more of"),
    (GOOD.replace("process = tt", "process = tt tt"), 1, "duplicate"),
    (GOOD.replace("tt_0p30v_m55c", "ss_0p30v_m55c"), 5, "which the 'process' line does not list"),
    (GOOD + "cells = NAND2xp3_ASAP7_75t_L\n", 6, "nearest: NAND2xp33_ASAP7_75t_L"),
    (GOOD + "cells = NAND9*\n", 6, "matches no cell"),
    (GOOD + "sweep_cells = INVx1_ASAP7_75t_R\n", 6, "sweep_cells takes cell kinds"),
    (GOOD + "vdd_v = 0.5\n", 6, "repeated"),
    (GOOD.replace("flavours = R L SL", "flavours R L SL"), 2, "expected 'key = values'"),
    (GOOD.replace("-55 25 125", "-55 25 25"), 3, "duplicate"),
])
def test_bad_entries_rejected(bad, line, reason):
    with pytest.raises(CornerError) as exc:
        parse_corners(bad, "test.corners")
    msg = str(exc.value)
    assert f"test.corners:{line}:" in msg and reason in msg


def test_missing_key_and_file(tmp_path):
    with pytest.raises(CornerError, match="missing key.*liberty"):
        parse_corners("\n".join(GOOD.splitlines()[:4]))
    with pytest.raises(CornerError, match="not found"):
        load_corners(tmp_path / "nope.corners")


def test_missing_kit_is_a_clear_error(monkeypatch, tmp_path):
    from zapex.kit import KitError, find_kit
    find_kit.cache_clear()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    try:
        with pytest.raises(KitError, match=r"ASAP7 kit directory not found at .*asap7 \(set \$PDK_ROOT"):
            find_kit()
    finally:
        monkeypatch.undo()
        find_kit.cache_clear()


def test_cells_key_names_patterns_families():
    c = parse_corners(GOOD.replace("process = tt", "process = tt ss ff").replace("tt_0p30v_m55c", "ss_0p30v_m55c")
                      + "cells = INVx1_ASAP7_75t_R NAND2*_ASAP7_75t_L INVBUF\n")
    assert c.processes == ("tt", "ss", "ff") and [k.process for k in c.liberty] == ["tt", "ss"]
    assert c.cells[0] == "INVx1_ASAP7_75t_R" and "NAND2xp33_ASAP7_75t_L" in c.cells
    assert "BUFx4_ASAP7_75t_SL" in c.cells and c.cells.count("INVx1_ASAP7_75t_R") == 1
    assert all(n.startswith("NAND2") for n in c.cells if n.endswith("_L") and "NAND" in n)


def test_default_cells_are_the_seven():
    from zapex.cells.kind import cell_kind
    from zapex.corners import DEFAULT_CELLS
    assert parse_corners(GOOD).cells == DEFAULT_CELLS and len(DEFAULT_CELLS) == 7
    # the default list: the seven combinational cells, then the flops (issue 14)
    cells = load_corners().cells
    assert cells[:7] == DEFAULT_CELLS
    assert {cell_kind(c) for c in cells[7:]} == {"flip_flop"} and "DFFLQNx1_ASAP7_75t_R" in cells
