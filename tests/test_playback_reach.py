"""The ACMX card's stated reach: each (cell, Liberty corner) judged by `playback.arcs` on its own worst point,
the pairs within written beside the cards, the figure measured on what is written.

Real rows of out/reports/playback.csv (tests/cases/reach/playback.csv, cut by make_fixtures.py there): the
Liberty arcs of three cells at one corner. A case moves one real point just inside or just past 5 % (2 % of
the limit either side, as tests/cases/gate_cases.py does), in a copy.
"""
from __future__ import annotations

import csv
import math
import shutil
from pathlib import Path

import pytest

from zapex.cells import playback as P
from zapex.corners import parse_corner_name
from zapex.gates.catalogue import GATES

FIX = Path(__file__).parent / "cases" / "reach"
LIMIT = GATES["playback.arcs"].limit
JUST = 0.02


def _rows() -> list[dict]:
    return P.read_csv(FIX / "playback.csv")


def _fixture_meta() -> tuple[str, list[str], list[str]]:
    """(corner, cells within the bound, cells beyond it) of the fixture, read from its rows."""
    rows = _rows()
    corner = rows[0]["corner"]
    cells = sorted({r["cell"] for r in rows})
    worst = {c: max(abs(r["rel_err"]) for r in rows if r["cell"] == c) for c in cells}
    return corner, [c for c in cells if worst[c] <= LIMIT], [c for c in cells if worst[c] > LIMIT]


CORNER, INSIDE, OUTSIDE = _fixture_meta()


def _judge(rows: list[dict]):
    cells = sorted({r["cell"] for r in rows})
    return P.judge_reach(rows, [parse_corner_name(CORNER)], cells, device=False)


def _push(rows: list[dict], cell: str, factor: float) -> list[dict]:
    """A copy of the rows with the cell's worst point moved to t_ACMX = factor x t_BSIM (its sign kept)."""
    rows = [dict(r) for r in rows]
    sel = [r for r in rows if r["cell"] == cell]
    w = max(sel, key=lambda r: abs(r["rel_err"]))
    sign = 1.0 if w["rel_err"] >= 0 else -1.0
    w["t_model_ps"] = w["t_bsim_ps"] * (1 + sign * factor)
    w["rel_err"] = w["t_model_ps"] / w["t_bsim_ps"] - 1
    return rows


def test_fixture_holds_cells_on_both_sides():
    """The real rows hold at least two cells within the bound and one beyond it (else the cases test nothing)."""
    assert len(INSIDE) >= 2 and len(OUTSIDE) >= 1, (INSIDE, OUTSIDE)


def test_real_rows_state_the_reach_and_name_what_is_outside():
    reach, left = _judge(_rows())
    assert sorted(r["cell"] for r in reach) == INSIDE
    assert sorted(x.item for x in left) == OUTSIDE
    for x in left:
        assert x.gate == "playback.arcs" and x.scope == CORNER and x.what == P.REACH_WHAT
        assert x.measured > LIMIT
        # the cause carries numbers: points beyond, the worst point's table, slew and load
        assert "points beyond 5 %" in x.cause and "slew" in x.cause and "load" in x.cause, x.cause


@pytest.mark.parametrize("inside", [True, False])
def test_one_cell_just_past_leaves_the_reach_others_stay(inside):
    cell = INSIDE[0]
    factor = LIMIT * (1 - JUST if inside else 1 + JUST)
    reach, left = _judge(_push(_rows(), cell, factor))
    stated = sorted(r["cell"] for r in reach)
    if inside:
        assert stated == INSIDE
    else:
        assert stated == INSIDE[1:]
        lo = next(x for x in left if x.item == cell)
        assert lo.measured == pytest.approx(factor, rel=1e-9)
    assert sorted(x.item for x in left) == sorted(OUTSIDE + ([] if inside else [cell]))


def test_a_failed_point_leaves_the_cell_out():
    rows = [dict(r) for r in _rows()]
    r = next(r for r in rows if r["cell"] == INSIDE[0])
    r["rel_err"] = float("nan")
    r["failed_reason"] = "ACMX run failed: .measure failed: delay1 (deck)"
    reach, left = _judge(rows)
    assert INSIDE[0] not in {x["cell"] for x in reach}
    lo = next(x for x in left if x.item == INSIDE[0])
    assert math.isnan(lo.measured) and "ACMX run failed" in lo.cause


def test_check_reads_the_written_reach_and_a_planted_miss_fails(tmp_path):
    reach, _ = _judge(_rows())
    path = P.write_reach(reach, tmp_path / "reach.csv")
    pb = tmp_path / "playback.csv"
    shutil.copy(FIX / "playback.csv", pb)
    figs = P.check_reach([CORNER, "ss_0p63v_100c"], path, pb)
    # a corner with no cell in reach records no figure
    assert [f.scope for f in figs] == [CORNER]
    assert figs[0].passed and figs[0].measured <= LIMIT
    # a planted miss: a copy of the written reach naming a cell whose points miss
    planted = tmp_path / "reach_planted.csv"
    with path.open() as fh:
        text = fh.read()
    row = dict(reach[0], cell=OUTSIDE[0], flavour=OUTSIDE[0].rsplit("_", 1)[1], worst_err="0.01")
    with planted.open("w", newline="") as fh:
        fh.write(text)
        csv.DictWriter(fh, P.REACH_COLS).writerow(row)
    bad = P.check_reach([CORNER], planted, pb)
    assert len(bad) == 1 and not bad[0].passed and bad[0].measured > LIMIT
    # a stated cell with no playback rows measures nothing, and fails
    ghost = tmp_path / "reach_ghost.csv"
    with ghost.open("w", newline="") as fh:
        fh.write(text)
        csv.DictWriter(fh, P.REACH_COLS).writerow(dict(reach[0], cell="INVx2_ASAP7_75t_R", flavour="R"))
    g = P.check_reach([CORNER], ghost, pb)
    assert not g[0].passed and math.isnan(g[0].measured)


def test_a_card_without_the_cells_device_leaves_it_out(tmp_path, monkeypatch):
    """A card that lacks a device row the cell uses (left out by make devices, LeftOutError): no run, the cell is
    left out of the reach as needing that row, with the measured error that left the row out."""
    from zapex.devices import card
    from zapex.devices.params import LeftOutError

    cell = INSIDE[0]
    vt = {"R": "rvt", "L": "lvt", "SL": "slvt"}[cell.rsplit("_", 1)[1]]
    asked = []

    def model_set(process, temp_c, devices=None):
        asked.append(tuple(devices or ()))
        raise LeftOutError(process, temp_c, "acmx", {f"pmos_{vt}": "ACMX held-out, worst 5.27 % (<= 5.00 %)"})

    monkeypatch.setattr(card, "model_set", model_set)
    corner = parse_corner_name(CORNER)
    bs, ac, why = P._run((cell, corner, None, 1))
    assert asked == [(f"nmos_{vt}", f"pmos_{vt}")]
    assert bs is None and ac is None and why.startswith(P.NEEDS) and f"pmos_{vt}" in why and "5.27 %" in why
    rows = P.read_csv(P.write_csv(P.compare(cell, corner, "liberty", bs, ac, why), tmp_path / "pb.csv"))
    reach, left = P.judge_reach(rows, [corner], [cell], device=False)
    assert reach == [] and len(left) == 1
    assert left[0].gate == "" and f"pmos_{vt}" in left[0].cause and left[0].item == cell
