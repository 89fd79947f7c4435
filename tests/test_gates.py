"""Every bound a gate: the cases just inside and just past each limit, the one list of unmet figures held
against the committed record of measured figures, NaN and missing scopes failing, and the release rule."""
from __future__ import annotations

import math
import re
import tomllib
from pathlib import Path

import pytest

import gate_cases as GC
from zapex.gates import core
from zapex.gates.catalogue import GATES
from zapex.gates.figures import median_abs, per_scope, worst_abs

ROOT = Path(__file__).resolve().parents[1]
CASES = GC.all_cases()


@pytest.mark.parametrize("case", CASES, ids=[f"{c.gate}-{c.side}-{c.kind}-{'inside' if c.inside else 'past'}"
                                             for c in CASES])
def test_case_just_inside_passes_just_past_fails(case):
    f = case.make()
    g = GATES[case.gate]
    assert f.gate is g
    assert f.passed == case.inside, (case.how, g.show(f.measured), g.bound, f.detail)
    if g.name == "index.outside":    # a share of entries: one entry either side of 5 % (>= 100 entries)
        assert abs(f.measured - g.limit) <= 0.01, g.show(f.measured)
    elif g.name == "replay.on_grid":   # a ratio to the corner's tolerance
        assert abs(f.measured - 1.0) <= 0.025, g.show(f.measured)
    elif g.unit == "count":          # a count moves by one
        assert f.measured in (g.limit, g.limit + 1)
    else:                            # 'just': within 2.5 % of the limit (VT0: 1 mV either side of 0)
        assert abs(f.measured - g.limit) <= 0.025 * abs(g.limit) + (1.01e-3 if g.unit == "mV" else 0.0), \
            (g.show(f.measured), g.bound)


def test_every_gate_has_both_cases_on_each_of_its_sides():
    """One-sided limits (a count, a fall with load) have one side; every ratio or median has both."""
    have = {(c.gate, c.side, c.inside) for c in CASES}
    two_sided = {g for g in GATES if g.split(".")[0] in ("shipped", "shipped_plain", "playback", "predict", "paths", "sdf", "replay",
                                                         "index") and g not in ("paths.problems", "sdf.problems")}
    two_sided |= {"devices.vt0_order", "sanity.outlier"}
    for g in GATES:
        sides = ("high", "low") if g in two_sided else sorted({c.side for c in CASES if c.gate == g})
        assert sides, f"{g}: no case at all"
        for s in sides:
            assert (g, s, True) in have and (g, s, False) in have, f"{g}: side {s} lacks a just-inside or just-past case"


def test_shipped_cases_cover_every_kind_of_entry():
    for prefix in ("shipped.", "shipped_plain."):
        kinds = {c.kind for c in CASES if c.gate.startswith(prefix)}
        assert kinds == {"delay", "transition", "capacitance", "power", "leakage", "constraint"}, prefix


def test_gates_report_is_current():
    assert (ROOT / "reports" / "gates.md").read_text() == GC.markdown(), \
        "reports/gates.md is stale: .venv/bin/python tests/cases/gate_cases.py > reports/gates.md"


# ------------------------------------------------------------------ NaN, empty, missing scope
def test_nan_empty_and_missing_scope_fail():
    g = GATES["paths.end_to_end"]
    assert not g.passes(float("nan")) and not g.passes(float("inf"))
    assert math.isnan(worst_abs([])) and math.isnan(median_abs([])) and math.isnan(worst_abs([0.01, "nan"]))
    rows = [dict(corner="tt_0p70v_25c", rel_err="0.01")]
    figs = per_scope(g, rows, ["tt_0p70v_25c", "tt_0p30v_25c"], lambda r: r["corner"], lambda r: r["rel_err"],
                     lambda r: "x")
    assert [f.passed for f in figs] == [True, False] and "no points" in figs[1].detail
    failed = per_scope(g, [dict(corner="c", rel_err="")], ["c"], lambda r: r["corner"], lambda r: r["rel_err"],
                       lambda r: "x")[0]
    assert not failed.passed and "1 failed" in failed.detail


def test_verify_corner_without_path_rows_fails_and_its_library_is_left_out():
    res = GC._result(GC.LOW)
    f = GC._fig(res, "paths.end_to_end")
    assert math.isnan(f.measured) and not f.passed
    from zapex.liberty.verify import paths_judgement
    lo = paths_judgement(res, "zapex_tt_0p30v_25c.lib")
    assert lo and lo.what == "library" and math.isnan(lo.measured) and lo.cause == "no path timed"
    res.path_failure = "path replay failed: planted (deck x.sp)"
    assert paths_judgement(res, "zapex_tt_0p30v_25c.lib").cause == res.path_failure


# ------------------------------------------------------------------ the unmet list
def _fig_rows(pairs: list[tuple[str, float]]) -> list[dict]:
    g = GATES["predict.arcs"]      # a gate the list may hold (an accuracy gate never stands on it)
    return [g.figure(s, v).row("predict") for s, v in pairs]


def test_reconcile_unlisted_miss_and_stale_row_fail():
    rows = _fig_rows([("a", 0.05), ("b", 0.2), ("c", 0.3)])
    unmet = [dict(figure="predict.arcs b"), dict(figure="predict.arcs a")]
    v = core.reconcile(rows, unmet)
    assert [r["figure"] for r in v.unlisted] == ["predict.arcs c"]
    assert [r["figure"] for r in v.stale] == ["predict.arcs a"]
    assert [r["figure"] for r in v.listed] == ["predict.arcs b"] and not v.ok
    assert core.reconcile(rows[1:2], unmet[:1]).ok


def test_check_raises_and_unmet_file_is_validated(tmp_path):
    p = tmp_path / "unmet.md"
    p.write_text("| figure | bound | measured | cause | issue | command |\n| --- | --- | --- | --- | --- | --- |\n"
                 "| `predict.arcs b` | <= 10.00 % | 20.00 % | planted | #17 | make predict |\n")
    rows = _fig_rows([("b", 0.2)])
    assert core.check(rows, "t", p).ok
    with pytest.raises(core.GateError, match="UNLISTED MISS predict.arcs c"):
        core.check(_fig_rows([("b", 0.2), ("c", 0.3)]), "t", p)
    with pytest.raises(core.GateError, match="MET BUT LISTED predict.arcs b"):
        core.check(_fig_rows([("b", 0.01)]), "t", p)
    p.write_text("| figure | bound |\n| --- | --- |\n")
    with pytest.raises(core.GateError, match="columns"):
        core.read_unmet(p)
    with pytest.raises(core.GateError, match="missing"):
        core.read_unmet(tmp_path / "nokit.md")


def _committed_figures() -> list[dict]:
    import csv
    rows = []
    for p in sorted((ROOT / "reports").rglob("figures.csv")):
        with p.open() as fh:
            rows += list(csv.DictReader(fh))
    return rows


def test_committed_unmet_list_matches_the_measured_figures():
    """Every miss of the last runs has its row; no row's figure is met; every row names a measured figure with
    its measured value, a cause and an issue."""
    figs = _committed_figures()
    assert figs, "reports/figures.csv missing: make run writes it"
    unmet = core.read_unmet(ROOT / "reports" / "unmet.md")
    v = core.reconcile(figs, unmet)
    assert v.ok, "\n".join(v.lines())
    by = {f["figure"]: f for f in figs}
    for r in unmet:
        assert r["figure"] in by, f"unmet row {r['figure']} names no measured figure (reports/**/figures.csv)"
        assert r["measured"] == by[r["figure"]]["measured"] and r["bound"] == by[r["figure"]]["bound"], r
        assert r["cause"] and r["issue"] and r["command"] == by[r["figure"]]["command"], r
    for f in figs:
        assert f["gate"] in GATES, f"figure of an unknown gate: {f['figure']}"


def test_no_release_while_the_unmet_list_holds_a_row():
    version = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["version"]
    release = re.fullmatch(r"\d+(\.\d+)*", version) is not None
    rows = core.read_unmet(ROOT / "reports" / "unmet.md")
    assert not (release and rows), f"version {version} is a release while reports/unmet.md holds {len(rows)} rows"


def test_no_skip_or_xfail_markers_in_the_suite():
    bad = [f"{p.name}:{i}" for p in (ROOT / "tests").rglob("*.py") for i, ln in enumerate(p.read_text().splitlines(), 1)
           if re.search(r"pytest\.(skip|xfail|importorskip)|mark\.(skip|skipif|xfail)", ln) and p.name != "test_gates.py"]
    assert not bad, bad


def test_make_gates_exits_0_on_listed_misses_and_3_on_an_unlisted_one(tmp_path, monkeypatch, capsys):
    """`zapex gates` (the end of `make run`) on figures a stage recorded: listed miss -> 0 and the list printed;
    an unlisted miss or a met row -> 3, naming the figure and the fix."""
    from zapex import cli
    from zapex.gates import stage as gstage
    corners = tmp_path / "mini.corners"
    corners.write_text((ROOT / "corners" / "default.corners").read_text())
    monkeypatch.setenv("ZAPEX_OUT", str(tmp_path / "out"))
    monkeypatch.setenv("ZAPEX_UNMET", str(tmp_path / "unmet.md"))
    monkeypatch.setattr(gstage, "REPORTS_DIR", tmp_path / "reports")
    from zapex.corners import load_corners
    cl = load_corners(corners)
    assert core.run_label(cl) == "@mini"        # an ad-hoc list: its figures are labelled, never the project's
    from zapex.gates import judge as gjudge
    for mod in (core, gstage, gjudge):          # from here on, stand in for the project's own list
        monkeypatch.setattr(mod, "run_label", lambda c: "")
    g = GATES["predict.arcs"]
    core.record("predict", cl, [g.figure("tt_0p70v_25c", 0.02), g.figure("tt_0p30v_25c", 0.102, "planted")])
    head = "| figure | bound | measured | cause | issue | command |\n| --- | --- | --- | --- | --- | --- |\n"
    (tmp_path / "unmet.md").write_text(head)
    assert cli.main(["gates", "--corners", str(corners)]) == 3
    assert "UNLISTED MISS predict.arcs tt_0p30v_25c" in capsys.readouterr().err
    (tmp_path / "unmet.md").write_text(head + "| `predict.arcs tt_0p30v_25c` | <= 10.00 % | old | planted | #17 | "
                                              "make predict |\n")
    assert cli.main(["gates", "--corners", str(corners)]) == 0
    out = capsys.readouterr().out
    assert "predict.arcs tt_0p30v_25c" in out and "10.20 %" in (tmp_path / "unmet.md").read_text()
    assert (tmp_path / "reports" / "figures.csv").is_file()
    # an accuracy miss in what is written fails whatever the list says; the items left out are listed by name
    from zapex.gates.judge import LeftOut, record_left_out
    acc = GATES["paths.end_to_end"]
    core.record("verify", cl, [acc.figure("tt_0p70v_25c", 0.02)])
    record_left_out("verify", cl, [LeftOut("INVx1_ASAP7_75t_R", "tt_0p30v_25c", "cell", "replay.off_grid", 0.051,
                                           "planted", "make verify")])
    monkeypatch.setattr(gstage, "committed_left_out", lambda: gstage.read_rows(tmp_path / "reports" / "left_out.csv"))
    assert cli.main(["gates", "--corners", str(corners)]) == 0
    text = (tmp_path / "unmet.md").read_text()
    assert "## Left out of what ZAPEX writes" in text and "| INVx1_ASAP7_75t_R | tt_0p30v_25c | cell | replay.off_grid " \
        "| 5.10 % | <= 5.00 % | planted | make verify |" in text
    assert core.read_unmet(tmp_path / "unmet.md")[0]["figure"] == "predict.arcs tt_0p30v_25c"
    core.record("verify", cl, [acc.figure("tt_0p70v_25c", 0.02), acc.figure("tt_0p30v_25c", 0.102, "planted")])
    assert cli.main(["gates", "--corners", str(corners)]) == 3
    assert "UNLISTED MISS paths.end_to_end tt_0p30v_25c" in capsys.readouterr().err
    record_left_out("verify", cl, [])                       # no longer left out: its row leaves the list
    core.record("verify", cl, [acc.figure("tt_0p70v_25c", 0.02)])
    assert cli.main(["gates", "--corners", str(corners)]) == 0
    assert "INVx1_ASAP7_75t_R" not in (tmp_path / "unmet.md").read_text()
    core.record("predict", cl, [g.figure("tt_0p70v_25c", 0.02), g.figure("tt_0p30v_25c", 0.098)])
    assert cli.main(["gates", "--corners", str(corners)]) == 3
    assert "MET BUT LISTED predict.arcs tt_0p30v_25c" in capsys.readouterr().err


def test_ad_hoc_runs_are_labelled_and_the_default_list_is_not():
    from zapex.corners import load_corners, with_cells
    cl = load_corners()
    assert core.run_label(cl) == ""
    assert core.run_label(with_cells(cl, "INVx1_ASAP7_75t_R")) == "@default+cells"
    assert core.run_label(load_corners(ROOT / "corners" / "space.corners")) == ""


def test_device_gates_fail_a_missing_row_and_a_fit_that_did_not_converge():
    params, acmx = GC._read("params_tt.csv"), GC._read("params_acmx_tt.csv")
    for r in params:      # make every real row pass, so that only the planted fault can fail the gate
        r["heldout_max_err_pct"] = min(float(r["heldout_max_err_pct"]), 4.0)
    ok = {f.gate.name: f for f in GC._device_figures(params, acmx)}
    assert ok["devices.heldout_4pm"].passed and ok["devices.heldout_acmx"].passed
    missing = {f.gate.name: f for f in GC._device_figures(params[1:], acmx)}
    assert not missing["devices.heldout_4pm"].passed and "1 failed" in missing["devices.heldout_4pm"].detail
    stuck = [dict(r, fit_converged="False") if i == 3 else r for i, r in enumerate(acmx)]
    assert not {f.gate.name: f for f in GC._device_figures(params, stuck)}["devices.heldout_acmx"].passed
    only_r = [r for r in params if r["flavour"] == "R"]
    names = [f.gate.name for f in GC._device_figures(only_r, [r for r in acmx if r["device"].endswith("rvt")], ("R",))]
    assert "devices.vt0_order" not in names     # the order needs all three flavours


def test_committed_unmet_list_names_every_item_left_out():
    """The list's section 'Left out of what ZAPEX writes' is exactly the committed record of what the stages left
    out (reports/**/left_out.csv), each item with its measured error or, for one that needs another or was not
    judged, its cause; no such item is an accuracy figure row."""
    from zapex.gates import stage as gstage
    rows = gstage.committed_left_out(ROOT / "reports")
    text = (ROOT / "reports" / "unmet.md").read_text()
    assert gstage.left_out_section(rows) in text, "reports/unmet.md's left-out section is stale: make gates writes it"
    for r in rows:
        assert r["cause"], r
        assert (r["gate"] in GATES and r["measured"] and r["bound"]) or (not r["gate"] and r["cause"]), r


def test_merging_drops_a_figure_its_stage_no_longer_records_and_keeps_other_stages(tmp_path):
    """The committed record after a run: a stage measured now replaces all its rows (a figure it stopped recording
    goes), rows of stages not run now (make coverage, make steps) stay."""
    from zapex.gates import stage as gstage
    from zapex.gates.core import FIGURE_COLS, read_rows, write_rows

    def row(fig, stage, measured="1"):
        return {c: "" for c in FIGURE_COLS} | {"figure": fig, "gate": fig.split()[0], "stage": stage,
                                                "measured": measured, "passed": "1"}
    p = tmp_path / "figures.csv"
    write_rows(p, FIGURE_COLS, [row("shipped.delay tt_0p70v_25c", "lib"), row("step.delay tt_0p70v_25c", "lib", "1"),
                                row("step.delay tt_0p70v_25c every default cell", "steps"),
                                row("coverage.failed tt_0p70v_25c", "coverage")])
    gstage.merge_figures([row("step.delay tt_0p70v_25c", "lib", "2")], p)
    got = {r["figure"]: r for r in read_rows(p)}
    assert "shipped.delay tt_0p70v_25c" not in got
    assert got["step.delay tt_0p70v_25c"]["measured"] == "2"
    assert {"step.delay tt_0p70v_25c every default cell", "coverage.failed tt_0p70v_25c"} <= set(got)
