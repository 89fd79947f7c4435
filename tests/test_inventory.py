"""The specification's inventory (reports/spec_inventory.md) against the suite, the gated figures, the written
libraries and the unmet list: every clause has a passing check or its row on the list, and no row stands for a
clause whose checks pass. Planted: a missing row and a stale row, each in a copy of the list."""
from __future__ import annotations

import csv
import re
from pathlib import Path

import pytest

from zapex.corners import DEFAULT_CELLS
from zapex.gates.catalogue import GATES

ROOT = Path(__file__).resolve().parents[1]
INVENTORY = ROOT / "reports" / "spec_inventory.md"
UNMET = ROOT / "reports" / "unmet.md"
SECTIONS = ("User", "(preamble)", "Inputs", "Outputs", "Invariants", "Parts", "Faults CI must catch", "Next release",
            "(test inputs)", "the CI check", "Inputs, Outputs")
WRITTEN = ("zapex_tt_0p70v_25c.lib", "zapex_tt_0p30v_25c.lib")   # nominal and the reduced-VDD corner


def inventory(path: Path = INVENTORY) -> list[dict]:
    """Rows of the inventory table: id, section, clause, checks (list of (kind, what))."""
    rows = []
    for ln in path.read_text().splitlines():
        m = re.match(r"^\| `([^`]+)` \| ([^|]+) \| ([^|]+) \| ([^|]+) \|$", ln)
        if m:
            checks = [tuple((c.strip() + " ").split(" ", 1)) for c in m.group(4).split(",")]
            rows.append(dict(id=m.group(1), section=m.group(2).strip(), clause=m.group(3).strip(),
                             checks=[(k, w.strip()) for k, w in checks]))
    return rows


def unmet_ids(path: Path = UNMET) -> list[str]:
    """Clause ids that open a row of the unmet list's "Not yet built" table (`<id>` first in its part)."""
    text = path.read_text()
    part = text.split("## Not yet built", 1)[1].split("\n## ", 1)[0] if "## Not yet built" in text else ""
    return re.findall(r"^\| `([a-z]+\.[A-Za-z0-9_.]+)`", part, re.M)


def _tests() -> set[str]:
    out = set()
    for f in list((ROOT / "tests").glob("test_*.py")) + list((ROOT / "tests" / "cases").glob("test_*.py")):
        for name in re.findall(r"^def (test_\w+)", f.read_text(), re.M):
            out.add(f"{f.relative_to(ROOT)}::{name}")
    return out


def _gate_passes(name: str) -> bool:
    """Every committed figure of the gate passes: the default run's (reports/figures.csv) and other lists'
    (reports/<list>/figures.csv: make gcd, make space)."""
    figs = []
    for p in [ROOT / "reports" / "figures.csv", *sorted((ROOT / "reports").glob("*/figures.csv"))]:
        with p.open() as fh:
            figs += [r for r in csv.DictReader(fh) if r["gate"] == name]
    return bool(figs) and all(r["passed"] == "1" for r in figs)


def _written(cell: str) -> bool:
    return all(f"cell ({cell})" in (ROOT / "reports" / "lib" / f).read_text()
               for f in WRITTEN if (ROOT / "reports" / "lib" / f).is_file()) and \
        all((ROOT / "reports" / "lib" / f).is_file() for f in WRITTEN)


def problems(rows: list[dict], listed: list[str]) -> list[str]:
    """What is wrong between the inventory and the list: a check that does not exist or fail, a clause without
    its row, a row without its clause or for a clause that passes."""
    tests, out = _tests(), []
    for r in rows:
        wants_row = False
        for kind, what in r["checks"]:
            if kind == "test" and what not in tests:
                out.append(f"{r['id']}: no test {what}")
            elif kind == "gate" and (what not in GATES or not _gate_passes(what)):
                out.append(f"{r['id']}: gate {what} unknown or without a passing figure in reports/**/figures.csv")
            elif kind == "written" and not _written(what):
                wants_row = True       # a cell left out at nominal or reduced VDD: the clause is not met
            elif kind == "unmet":
                wants_row = True
            elif kind not in ("test", "gate", "written", "unmet", "ci"):
                out.append(f"{r['id']}: unknown check '{kind}'")
        if wants_row and r["id"] not in listed:
            out.append(f"{r['id']}: not met, and no row in reports/unmet.md")
        if not wants_row and r["id"] in listed:
            out.append(f"{r['id']}: its checks pass, but its row stands in reports/unmet.md")
    ids = {r["id"] for r in rows}
    out += [f"{i}: row in reports/unmet.md for no clause of the inventory" for i in listed if i not in ids]
    return out


def test_every_clause_has_a_check_or_its_row():
    rows = inventory()
    assert not problems(rows, unmet_ids()), problems(rows, unmet_ids())


def test_the_inventory_covers_every_section_and_the_seven_cells():
    rows = inventory()
    assert len(rows) >= 50 and len({r["id"] for r in rows}) == len(rows)
    assert {r["section"] for r in rows} == set(SECTIONS)
    assert {r["id"] for r in rows if r["id"].startswith("cell.")} == {f"cell.{c}" for c in DEFAULT_CELLS}
    assert all(r["checks"] for r in rows)


def test_a_planted_missing_row_fails(tmp_path):
    listed = unmet_ids()
    assert listed, "the list holds rows today"
    for gone in (listed[0], listed[-1]):
        bad = problems(inventory(), [i for i in listed if i != gone])
        assert bad == [f"{gone}: not met, and no row in reports/unmet.md"], bad


def test_a_planted_stale_row_fails(tmp_path):
    rows = inventory()
    met = [r["id"] for r in rows if all(k in ("test", "gate") for k, _ in r["checks"])]
    for stale in (met[0], met[-1]):
        bad = problems(rows, unmet_ids() + [stale])
        assert bad == [f"{stale}: its checks pass, but its row stands in reports/unmet.md"], bad
    bad = problems(rows, unmet_ids() + ["ci.nokit"])
    assert bad == ["ci.nokit: row in reports/unmet.md for no clause of the inventory"]


def test_a_planted_missing_check_fails(tmp_path):
    p = tmp_path / "inv.md"
    p.write_text(INVENTORY.read_text().replace("test_threshold_invariants_recomputed", "test_nokit_invariants"))
    assert problems(inventory(p), unmet_ids()) == ["inv.ir: no test tests/test_devices.py::test_nokit_invariants"]


@pytest.mark.parametrize("written", [True, False])
def test_a_cell_left_out_needs_its_row(monkeypatch, written):
    """A cell clause passes only while the cell is in both written libraries."""
    rows = [r for r in inventory() if r["id"] == "cell.INVx1_ASAP7_75t_R"]
    monkeypatch.setattr(__import__(__name__), "_written", lambda cell: written)
    assert problems(rows, []) == ([] if written else ["cell.INVx1_ASAP7_75t_R: not met, and no row in reports/unmet.md"])
    assert problems(rows, ["cell.INVx1_ASAP7_75t_R"]) == (
        ["cell.INVx1_ASAP7_75t_R: its checks pass, but its row stands in reports/unmet.md"] if written else [])


def test_test_inputs_are_in_their_folders():
    """What ZAPEX writes for the tests stands in tests/cases/; tests/fixtures/ is for files taken from elsewhere, and
    none is (a make_fixtures.py or a ZAPEX header there would be ours); reports/golden/ keeps only the measured noise
    that the product's replay reads too."""
    fx = ROOT / "tests" / "fixtures"
    ours = [p for p in fx.rglob("*") if p.is_file() and (p.name == "make_fixtures.py" or "zapex" in p.read_text(
        errors="replace").lower()[:2000])] if fx.is_dir() else []
    assert not ours, ours
    assert sorted(p.name for p in (ROOT / "reports" / "golden").iterdir()) == ["noise.csv"]
    assert (ROOT / "tests" / "cases" / "golden" / "NAND2xp33_ASAP7_75t_L__tt_0p70v_25c.lib").is_file()


def test_every_report_naming_a_cold_corner_says_extrapolated():
    """The User clause: every committed report that names a corner below -40 C (a `_m55c` corner or -55 C) says that
    its figures there are extrapolations; a report that does not yet (written before the code said it) is named in
    the unmet list's row `user.extrapolated`, and a report named there that now says it fails as a stale row."""
    cold = re.compile(r"_m55c|-55 C|m55")
    bad = [str(p.relative_to(ROOT)) for p in sorted((ROOT / "reports").rglob("*.md"))
           if cold.search(p.read_text()) and "extrapolat" not in p.read_text().lower()]
    row = re.search(r"^\| `user\.extrapolated`.*$", UNMET.read_text(), re.M)
    named = sorted(set(re.findall(r"reports/[\w/]+\.md", row.group(0)))) if row else []
    assert bad == named, (bad, named)
