"""`make coverage` on a handful of cells: statuses, reasons, comparison with shipped, CONTRACT columns."""
from __future__ import annotations

import csv

import numpy as np

from zapex.corners import parse_corner_name
from zapex.liberty import coverage
from zapex.liberty.coverage import CSV_COLS, cover_cell, norm_when, when_states

NOM = parse_corner_name("tt_0p70v_25c")


def test_shipped_or_when_split_into_states():
    w = "(A2 * A3 * !C1 * C2) + (A2 * A3 * !C1 * !C2)"
    assert when_states(w) == [norm_when("(A2 * A3 * !C1 * C2)"), norm_when("(!C2 * A2 * A3 * !C1)")]
    assert when_states("") == [frozenset()]


def test_cells_covered_skipped_and_reported(tmp_path, monkeypatch):
    monkeypatch.setenv("ZAPEX_OUT", str(tmp_path / "out"))
    monkeypatch.setattr(coverage, "REPORTS_DIR", tmp_path / "reports")
    outs = [cover_cell(c, NOM, "diag", 80, 2) for c in ("INVx1_ASAP7_75t_R", "HAxp5_ASAP7_75t_R",
                                                        "TIELOx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R")]
    inv, ha, tie, latch = outs
    assert inv.status == "ok" and inv.n_arcs == 1 and len(inv.timing_err) == 4 * 3
    # measured 5.2 % median, ZAPEX faster (ramp input, no parasitics): see reports/coverage.md
    assert np.median(np.abs(inv.timing_err)) < 0.10 and np.median(inv.timing_err) < 0
    assert not [m for m in inv.missing if m["kind"] == "timing"]
    # HAxp5: both outputs compared; the shipped CON -> SN arcs (an output as related pin) are listed as missing
    assert ha.status == "ok" and ha.n_arcs == 8   # CON: 2 default arcs; SN: per pin 2 `when` + default
    assert {(m["pin"], m["related_pin"]) for m in ha.missing if m["kind"] == "timing"} == {("SN", "CON")}
    assert {r["table"] for r in ha.power_rows} == {"rise_power", "fall_power", "leakage_power", "cell_leakage_power"}
    assert (tie.status, latch.status) == ("skipped", "skipped") and "tie" in tie.reason and "feedback" in latch.reason
    coverage.write_reports(outs, NOM, "diag", 80, 1.0, 2)
    with open(tmp_path / "out" / "reports" / "coverage.csv") as fh:
        rows = list(csv.DictReader(fh))
    assert tuple(rows[0]) == CSV_COLS and [r["status"] for r in rows] == ["ok", "ok", "skipped", "skipped"]
    md = (tmp_path / "reports" / "coverage.md").read_text()
    assert "SN<-CON" in md and "DLLx1" in md
