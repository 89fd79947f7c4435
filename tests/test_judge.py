"""Judge each item, write only what passes (zapex.gates.judge, zapex.liberty.release, against_shipped.judge_cells).

Cases from the committed fixture library (a ZAPEX run's tt_0p70v_25c merge, tests/cases/gates/) and, for the
check over what is written, from copies of the kit's own cells made in tmp_path (never committed): one item of
several pushed just past the bound on each side is left out while the others stay; just inside, it stays; a
planted miss in a written library fails its gate; the unmet list refuses a row for an accuracy gate.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

import gate_cases as GC
from zapex.gates import core
from zapex.gates.catalogue import ACCURACY, GATES, shipped_gate
from zapex.gates.judge import LeftOut, judge, needs
from zapex.liberty import against_shipped as A
from zapex.liberty import release as RL
from zapex.liberty import verify as V

FIX_LIB = GC.FIX / "lib_tt_0p70v_25c.lib"
BOUND = GATES["shipped.capacitance"].limit


# ------------------------------------------------------------------ the judge of one item
@pytest.mark.parametrize("upper", [True, False])
def test_judge_passes_inside_and_names_the_item_past(upper):
    g = GATES["devices.vt0_order"] if not upper else GATES["shipped.capacitance"]
    lim = g.limit if upper else 1e-3
    inside, past = (lim * 0.98, lim * 1.02) if upper else (g.limit + 1e-4, g.limit - 1e-4)
    assert judge(g, "X", "s", "cell", inside) is None
    lo = judge(g, "X", "s", "cell", past, "planted")
    assert lo and lo.item == "X" and lo.gate == g.name and lo.measured == past and "planted" == lo.cause
    assert judge(g, "X", "s", "cell", float("nan")) is not None        # nothing measured: left out
    assert "left out: X at s (cell)" in lo.line()


def test_needs_names_what_is_missing():
    assert needs("paths", "c", "path replay", [], "make verify") is None
    lo = needs("paths", "c", "path replay", ["B", "A"], "make verify")
    assert lo.gate == "" and math.isnan(lo.measured) and lo.cause == "needs A, B: not in what is written"


# ------------------------------------------------------------------ the kit's tables: one cell of several
def _entries_with(kind: str, target: float | None, side: str, which: int = 0,
                  spread: float = BOUND / 4) -> tuple[list, tuple]:
    """Every item of a kind centred on the kit (its spread at most `spread`), item number `which` (sorted) at
    median |error| `target`."""
    items = {k: GC.tightened(v, spread) for k, v in GC.shipped_items(kind).items()}
    keys = sorted(items)
    pick = keys[which]
    rows = [e for k in keys if k != pick for e in GC.centred(items[k])]
    rows += GC._item_at(items[pick], target, side) if target is not None else GC.centred(items[pick])
    return rows, pick


@pytest.mark.parametrize("netlists", ["extracted", "plain"])
@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("kind", ["capacitance", "delay", "transition", "leakage", "power", "constraint"])
def test_one_item_just_past_is_left_out_while_the_others_stay(kind, side, netlists):
    g = shipped_gate(kind, netlists)
    for which in (0, -1):     # the moved item first and last of the list: no order decides the verdict
        rows, pick = _entries_with(kind, g.limit * 1.02, side, which, g.limit / 4)
        left = A.judge_cells(rows, GC.CORNER, netlists=netlists)
        assert [(x.item, x.what) for x in left] == [pick], (kind, side, [x.line() for x in left])
        assert left[0].gate == g.name and abs(left[0].measured - g.limit * 1.02) < 1e-3
        expect = {"leakage": RL.WHAT_LEAKAGE, "power": RL.WHAT_POWER}.get(kind, RL.WHAT_CELL)
        assert left[0].what == expect if kind != "constraint" else left[0].what.startswith("timing arc ")
        rows, _ = _entries_with(kind, g.limit * 0.98, side, which, g.limit / 4)
        assert A.judge_cells(rows, GC.CORNER, netlists=netlists) == []


def test_the_netlists_choose_the_bound():
    """The same item at 15 %: within plain netlists' 25 %, past extracted netlists' 10 %."""
    rows, pick = _entries_with("delay", 0.15, "high")
    assert A.judge_cells(rows, GC.CORNER, netlists="plain") == []
    assert [(x.item, x.gate) for x in A.judge_cells(rows, GC.CORNER, netlists="extracted")] == [(pick[0], "shipped.delay")]


def test_written_figure_is_the_largest_item_median_in_either_order():
    items = GC.shipped_items("capacitance")
    spread = {k: GC.median_abs(e.err for e in GC.centred(v)) for k, v in items.items()}
    keys = sorted(items, key=lambda k: spread[k])[:2]       # the two items whose own spread is smallest
    assert spread[keys[1]] < 0.10, spread
    small = GC._item_at(items[keys[0]], 0.12, "high")
    big = GC._item_at(items[keys[1]], 0.20, "low")
    for rows in (small + big, big + small):
        f = next(x for x in A.written_figures(rows, GC.CORNER) if x.gate.name == "shipped.capacitance")
        assert abs(f.measured - 0.20) < 1e-3 and keys[1][0] in f.detail


def test_a_cell_with_no_matched_entry_is_left_out():
    rows, _ = _entries_with("capacitance", None, "high")
    left = A.judge_cells(rows, GC.CORNER, cells=("NOR5xp2_ASAP7_75t_R",))
    assert [(x.item, x.what, x.gate) for x in left] == [("NOR5xp2_ASAP7_75t_R", RL.WHAT_CELL, "")]


# ------------------------------------------------------------------ release: what leaves the text
def test_release_removes_exactly_the_items_named():
    from zapex.liberty.parser import parse
    text = FIX_LIB.read_text()
    cells = RL.cells_of(text)
    assert len(cells) >= 3
    flop = next(c for c in cells if c.startswith("DFF"))
    comb = [c for c in cells if not c.startswith("DFF")]
    drops = [(comb[0], RL.WHAT_CELL), (comb[1], RL.WHAT_LEAKAGE), (comb[-1], RL.WHAT_POWER),
             (flop, RL.what_arc("D", "CLK", "setup_rising"))]
    out = RL.release_text(text, drops, ["planted note"])
    lib = parse(out)
    assert RL.cells_of(out) == cells[1:] and "planted note" in out.split("cell (")[0]
    c1 = lib.get("cell", comb[1])
    assert not c1.find("leakage_power") and "cell_leakage_power" not in c1.attrs
    assert any(p.find("timing") for p in c1.find("pin"))                          # timing kept
    assert not any(p.find("internal_power") for p in lib.get("cell", comb[-1]).find("pin"))
    d = lib.get("cell", flop).get("pin", "D")
    assert [t.attrs["timing_type"] for t in d.find("timing")] == ["hold_rising"]
    orig = parse(text)
    assert orig.get("cell", comb[1]).find("leakage_power") and \
        any(p.find("internal_power") for p in orig.get("cell", comb[-1]).find("pin"))
    assert RL.release_text(text, [("NOR5xp2_ASAP7_75t_R", RL.WHAT_CELL)]) == text     # an absent cell: nothing
    with pytest.raises(ValueError, match="unknown left-out item"):
        RL.release_text(text, [(comb[1], "planted what")])
    with pytest.raises(ValueError, match="nothing to leave out"):
        RL.release_text(text, [(flop, RL.what_arc("D", "CLK", "nokit_rising"))])


def test_released_text_is_written_sane_and_read_by_the_parser(tmp_path):
    from zapex.liberty.parser import read_liberty
    from zapex.liberty.sanity import check_library
    p = tmp_path / "zapex_tt_0p70v_25c.lib"
    text = FIX_LIB.read_text()
    p.write_text(RL.release_text(text, [(c, RL.WHAT_CELL) for c in RL.cells_of(text)[1:]]))
    assert [c.name for c in read_liberty(p).find("cell")] == RL.cells_of(text)[:1]
    assert check_library(p) == []


# ------------------------------------------------------------------ the gate over what is written
def _kit_copy(tmp_path: Path, cells: tuple[str, ...], cap_factor: dict[str, float]) -> Path:
    """A library of the kit's own cells (copied to tmp_path, never committed), one cell's input pin
    capacitances multiplied by a factor: written as if ZAPEX had written it."""
    from zapex.liberty.compare import _text
    from zapex.liberty.shipped import _cut
    first = _cut(_text("INVBUF", "R", "tt"), cells[0])
    head = first[:first.index(f"cell ({cells[0]})")]
    body = ""
    for c in cells:
        t = _cut(_text("INVBUF", "R", "tt"), c)
        g = t[t.index(f"cell ({c})"):t.rindex("}")]
        f = cap_factor.get(c)
        if f:
            g = re.sub(r"((?:rise_|fall_)?capacitance : )([0-9.eE+-]+)",
                       lambda m: f"{m.group(1)}{float(m.group(2)) * f:.6g}", g)
        body += g
    p = tmp_path / "zapex_tt_0p70v_25c.lib"
    p.write_text(head + body + "}\n")
    return p


@pytest.mark.parametrize("netlists,factor,passes", [
    ("plain", 1.255, False), ("plain", 1.245, True), ("plain", 0.745, False), ("plain", 0.755, True),
    ("extracted", 1.102, False), ("extracted", 1.098, True), ("extracted", 0.898, False), ("extracted", 0.902, True)])
def test_a_planted_miss_in_a_written_library_fails_its_gate(tmp_path, netlists, factor, passes):
    cells = ("INVx1_ASAP7_75t_R", "BUFx4_ASAP7_75t_R", "INVx2_ASAP7_75t_R")
    name = shipped_gate("capacitance", netlists).name
    for planted in (cells[0], cells[-1]):
        p = _kit_copy(tmp_path, cells, {planted: factor})
        entries = A.compare_library(p, "tt")
        assert {e.cell for e in entries} == set(cells)
        figs = {f.gate.name: f for f in A.written_figures(entries, "tt_0p70v_25c", netlists)}
        cap = figs[name]
        assert cap.passed == passes and abs(cap.measured - abs(factor - 1)) < 1e-3, cap.detail
        assert planted in cap.detail
        assert all(f.passed for n, f in figs.items() if n != name)   # the kit against itself


def test_unmet_list_refuses_a_row_for_an_accuracy_gate(tmp_path):
    head = "| figure | bound | measured | cause | issue | command |\n| --- | --- | --- | --- | --- | --- |\n"
    p = tmp_path / "unmet.md"
    p.write_text(head + "| `predict.arcs tt_0p70v_25c` | <= 10.00 % | 20 % | planted | #31 | make predict |\n")
    assert [r["figure"] for r in core.read_unmet(p)] == ["predict.arcs tt_0p70v_25c"]
    for g in ACCURACY:
        p.write_text(head + f"| `{g} tt_0p70v_25c` | x | y | planted | #31 | {GATES[g].command} |\n")
        with pytest.raises(core.GateError, match="accuracy gates never stand on the list"):
            core.read_unmet(p)


def test_committed_unmet_list_holds_no_accuracy_gate():
    rows = core.read_unmet(GC.ROOT / "reports" / "unmet.md")
    assert not [r for r in rows if r["figure"].split()[0] in ACCURACY]


# ------------------------------------------------------------------ verify: cells by replay, the corner by paths
def _check(cell: str, err: float, on: bool = True):
    from zapex.liberty.replay import Check
    return (cell, Check(f"{cell} A->Y", "A", "", "positive_unate", "cell_rise", 2e-11, 1e-15, 1e-11 * (1 + err),
                        1e-11, "rise"))


@pytest.mark.parametrize("grid", ["on", "off"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_replay_leaves_out_the_one_cell_past_and_keeps_the_others(grid, sign):
    from zapex.liberty import replay as R
    tol = R.tolerance(GC.CORNER) if grid == "on" else GATES["replay.off_grid"].limit
    cells = ["INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_L", "XOR2xp5_ASAP7_75t_L"]
    for k in (0, 2):
        for frac, out in ((0.98, []), (1.02, [cells[k]])):
            res = GC._result()
            checks = [_check(c, sign * tol * (frac if i == k else 0.3)) for i, c in enumerate(cells)]
            res.on_grid = checks if grid == "on" else [_check(c, 0.0) for c in cells]
            res.off_grid = checks if grid == "off" else []
            left = V.replay_judgements(res, cells)
            assert [x.item for x in left] == out, (grid, sign, k, frac, [x.line() for x in left])
            if out:
                assert left[0].gate == f"replay.{grid}_grid"
            res.written = tuple(c for c in cells if c not in out)
            fig = next(f for f in res.figures() if f.gate.name == f"replay.{grid}_grid")
            assert fig.passed                           # over what is written, the gate holds
            res.written = tuple(cells)                  # a planted miss in what is written fails it
            fig = next(f for f in res.figures() if f.gate.name == f"replay.{grid}_grid")
            assert fig.passed == (not out)


def test_a_failed_replay_leaves_its_cell_out():
    res = GC._result()
    res.on_grid = [_check("INVx1_ASAP7_75t_R", 0.0)]
    res.replay_failures = ["arc replay of XOR2xp5_ASAP7_75t_L failed: planted: timestep too small (deck x.sp)"]
    left = V.replay_judgements(res, ["INVx1_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_L"])
    assert [(x.item, math.isnan(x.measured)) for x in left] == [("XOR2xp5_ASAP7_75t_L", True)]
    assert "timestep too small" in left[0].cause


@pytest.mark.parametrize("side", ["high", "low"])
def test_a_path_just_past_ten_percent_leaves_its_corner_out(side):
    ends = [r for r in GC._read("paths.csv") if r["stage"] == "end"]
    assert len(ends) >= 2
    g = GATES["paths.end_to_end"]
    for k in (0, len(ends) - 1):
        for frac, passes in ((0.98, True), (1.02, False)):
            rows = [dict(r, rel_err=f"{(0.3 * g.limit if i != k else frac * g.limit) * (1 if side == 'high' else -1)}")
                    for i, r in enumerate(ends)]
            res = GC._result(path_rows=rows)
            lo = V.paths_judgement(res, "zapex_tt_0p70v_25c.lib")
            assert (lo is None) == passes and (passes or lo.what == RL.WHAT_LIBRARY)


def test_leftout_rows_round_trip_and_library_items():
    lo = LeftOut("zapex_tt_0p70v_25c.lib", "tt_0p70v_25c", RL.WHAT_LIBRARY, "paths.end_to_end", 0.102, "planted")
    r = lo.row("verify")
    assert r["measured"] == "10.20 %" and r["bound"] == "<= 10.00 %" and r["command"] == "make verify"
    assert V.lib_drops([dict(item="INVx1_ASAP7_75t_R", scope="tt_0p70v_25c @mini", what="cell")], "tt_0p70v_25c") \
        == [("INVx1_ASAP7_75t_R", "cell")]
