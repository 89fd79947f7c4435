"""Issue 5 step 5: OpenSTA and Yosys read ZAPEX's merged Liberty; the abc crash construct is absent.

The merged libraries are the full ones in out/lib (`make lib`) or, if those are missing, built once
per session by `zapex.liberty.stage.build` on a 3x3 sub-grid under out/tools_test. Planted faults are generated in tmp_path from those libraries or from the kit's shipped
SIMPLE library, never stored in the repository.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from zapex.kit import find_kit, read_text
from zapex.corners import parse_corner_name
from zapex.liberty import tools, tools_seq

CORNERS = ("tt_0p70v_25c", "tt_0p30v_25c")   # the merged_libs fixture (conftest.py) builds these


@pytest.fixture(scope="session")
def checks(merged_libs, tmp_path_factory) -> dict[str, tools.LibraryCheck]:
    wd = tmp_path_factory.mktemp("sta")
    return {c: tools.check_library(p, wd / c) for c, p in merged_libs.items()}


def _arrivals(chk: tools.LibraryCheck) -> dict[str, float]:
    """Output -> data arrival (ps) = 1000 ps virtual-clock period minus max slack."""
    return {m.group(1): 1000.0 - float(m.group(2))
            for m in re.finditer(r"^PATH (\S+) slack=(\S+)$", chk.runs[0].log, re.M)}


@pytest.mark.parametrize("corner", CORNERS)
def test_merged_library_passes_opensta_and_yosys(checks, corner):
    chk = checks[corner]
    assert chk.problems == [], "\n".join(chk.problems)
    assert chk.hazards == []
    pins = re.findall(r"^PIN \S+ (\S+) slack_max_rise=(\S+) slack_max_fall=(\S+)", chk.runs[0].log, re.M)
    assert {c for c, _, _ in pins} == set(tools.netlist_cells(tools.NETLIST))
    assert all(float(r) < 1000 and float(f) < 1000 for _, r, f in pins)   # finite, on a timed path
    assert sum(chk.mapped.values()) >= 3 and set(chk.mapped) <= set(tools.netlist_cells(tools.NETLIST))
    assert len(chk.runs) == 3 and chk.runs[2].problems == []   # mapped netlist timed as well


def test_low_vdd_paths_are_slower(checks):
    """The same netlist times slower at 0.30 V than at 0.70 V (on every output, by > 3x)."""
    hi, lo = _arrivals(checks["tt_0p70v_25c"]), _arrivals(checks["tt_0p30v_25c"])
    assert set(hi) == set(lo) == {"y0", "y1", "y2"}
    for out in hi:
        assert 0 < hi[out] and lo[out] > 3 * hi[out], (out, hi[out], lo[out])


def test_merged_libraries_free_of_abc_hazard(merged_libs):
    for corner, lib in merged_libs.items():
        funcs = {f.cell: f for f in tools.cell_functions(lib.read_text())}
        assert set(funcs) == set(tools.netlist_cells(tools.NETLIST)), corner
        assert tools.abc_hazards(lib.read_text()) == [], corner


def _shipped_simple() -> str:
    kit = find_kit()
    return read_text(kit.liberty_dir / "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz")


def _groups(text: str, kind: str) -> list[tuple[str, int, int]]:
    """(name, start, end) of each `kind (name) { ... }` group, by brace matching (no strings hold braces)."""
    out = []
    for m in re.finditer(rf"^\s*{kind}\s*\(\s*([^)]*?)\s*\)\s*\{{", text, re.M):
        depth, i = 0, m.end() - 1
        while True:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
            if depth == 0:
                break
        out.append((m.group(1), m.start(), i))
    return out


def test_shipped_simple_library_crashes_abc_and_inverter_plus_buffer_cures_it(tmp_path):
    """The bisection's finding, re-run: SIMPLE lacks INV and BUF -> abc segfaults; adding both fixes it."""
    simple = _shipped_simple()
    assert len(tools.abc_hazards(simple)) == 2
    (tmp_path / "simple.lib").write_text(simple)
    run, _ = tools.run_yosys(tmp_path / "simple.lib", tmp_path)
    assert "ABC failed with status B" in run.log
    invbuf = read_text(find_kit().liberty_dir / "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz")
    extra = "".join(invbuf[s:e] + "\n" for n, s, e in _groups(invbuf, "cell") if n in ("INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"))
    templates = "".join(invbuf[s:e] + "\n" for n, s, e in _groups(invbuf, "lu_table_template")
                        if f"lu_table_template ({n})" not in simple)
    cured = simple[:simple.rindex("}")] + templates + extra + "}\n"
    assert tools.abc_hazards(cured) == []
    (tmp_path / "cured.lib").write_text(cured)
    run, mapped = tools.run_yosys(tmp_path / "cured.lib", tmp_path)
    assert run.problems == [] and mapped.is_file(), "\n".join(run.problems)


def test_planted_faults_are_caught(merged_libs, tmp_path):
    """A library without its buffer, without a related_pin, or naming a missing template, and an
    unconstrained output: each one fails the check with the right reason."""
    text = merged_libs["tt_0p70v_25c"].read_text()
    # 1. no buffer cell: the hazard is flagged and abc really crashes
    (n, s, e), = [g for g in _groups(text, "cell") if g[0] == "BUFx4_ASAP7_75t_R"]
    nobuf = tmp_path / "nobuf.lib"
    nobuf.write_text(text[:s] + text[e:])
    assert any("no buffer" in h for h in tools.abc_hazards(nobuf.read_text()))
    run, _ = tools.run_yosys(nobuf, tmp_path)
    assert any("status B" in p for p in run.problems), run.problems
    # 2. a timing group without related_pin: OpenSTA warns, the check fails
    m = re.search(r"^\s*related_pin\s*:\s*\"?A\"?\s*;\s*$", text, re.M)
    assert m
    norel = tmp_path / "norel.lib"
    norel.write_text(text[:m.start()] + text[m.end():])
    r = tools.run_sta(norel, tools.NETLIST, tools.NETLIST_TOP, tools.netlist_cells(tools.NETLIST))
    assert any("Warning" in p for p in r.problems), r.problems
    # 3. a table that names a template the library lacks: OpenSTA warns
    m = re.search(r"cell_rise\s*\(\s*(\w+)\s*\)", text)
    assert m
    notmpl = tmp_path / "notmpl.lib"
    notmpl.write_text(text[:m.start(1)] + "no_such_template" + text[m.end(1):])
    r = tools.run_sta(notmpl, tools.NETLIST, tools.NETLIST_TOP, tools.netlist_cells(tools.NETLIST))
    assert any("no_such_template" in p for p in r.problems), r.problems
    # 4. no output delay: unconstrained endpoints are caught
    tcl = tmp_path / "unconstrained.tcl"
    tcl.write_text(re.sub(r"^set_output_delay.*$", "", tools.STA_TCL.read_text(), flags=re.M))
    r = tools.run_sta(merged_libs["tt_0p70v_25c"], tools.NETLIST, tools.NETLIST_TOP, tools.netlist_cells(tools.NETLIST), tcl=tcl)
    assert any("unconstrained" in p for p in r.problems), r.problems


# ---------------------------------------------------------------- registers (issue 14)
@pytest.fixture(scope="session")
def seq_checks(merged_libs, tmp_path_factory) -> dict[str, tools_seq.SeqCheck]:
    wd = tmp_path_factory.mktemp("sta_seq")
    return {c: tools_seq.check_sequential(p, wd / c, parse_corner_name(c).vdd_v) for c, p in merged_libs.items()}


@pytest.mark.parametrize("corner", CORNERS)
def test_register_to_register_setup_and_hold_slack(seq_checks, corner):
    """OpenSTA times flop -> seven cells -> flop with one clock, no warning; setup and hold slack per register;
    Yosys maps the register design with dfflibmap and abc, and OpenSTA times that too."""
    chk = seq_checks[corner]
    assert chk.problems == [], "\n".join(chk.problems)
    flops = {f.cell for f in tools_seq.lib_flops(chk.lib.read_text())}
    assert len(chk.slacks) == len(flops) >= 1
    for setup, hold in list(chk.slacks.values()) + list(chk.mapped_slacks.values()):
        assert 0 < setup < chk.period_ps and hold > 0, (setup, hold)
    path = tools._section(chk.runs[0].log, "setup")
    assert all(c in path for c in tools.netlist_cells(tools.NETLIST)), path   # the path crosses all seven cells
    assert sum(n for c, n in chk.mapped.items() if c in flops) == 3 and len(chk.mapped_slacks) == 3


def test_low_vdd_register_paths_slower(seq_checks):
    """Launch-to-capture data arrival (period - setup slack - setup time is not separable; use period - slack)
    grows by more than 3x from 0.70 V to 0.30 V."""
    arr = {c: {k: seq_checks[c].period_ps - s for k, (s, _) in seq_checks[c].slacks.items()} for c in CORNERS}
    for k in arr["tt_0p70v_25c"]:
        assert arr["tt_0p30v_25c"][k] > 3 * arr["tt_0p70v_25c"][k] > 0


def test_flop_in_merged_library(merged_libs):
    """The flop as written: ff group from the netlist, clock pin, setup/hold on the constraint template,
    edge arcs on the delay template, the criterion in a comment."""
    from zapex.liberty.parser import parse
    text = merged_libs["tt_0p70v_25c"].read_text()
    lib = parse(text)
    for f in tools_seq.lib_flops(text):
        c = lib.get("cell", f.cell)
        ff = c.get("ff", "IQ, IQN").attrs
        assert ff["next_state"] == "D" and ff["clocked_on"] in ("CLK", "!CLK")
        edge = "rising" if ff["clocked_on"] == "CLK" else "falling"
        assert c.get("pin", "CLK").attrs["clock"] == "true" and c.get("pin", "QN").attrs["function"] == "IQN"
        kinds = {t.attrs["timing_type"] for p in c.find("pin") for t in p.find("timing")}
        assert kinds == {f"{edge}_edge", f"setup_{edge}", f"hold_{edge}", "min_pulse_width"}
        for t in c.get("pin", "D").find("timing"):
            tmpl = lib.get("lu_table_template", t.find("rise_constraint")[0].name)
            assert tmpl.attrs["variable_1"] == "constrained_pin_transition"
    assert "pushout" in text and "bisection" in text


def test_register_check_catches_missing_setup_hold(merged_libs, tmp_path):
    """Planted: the flops' data-pin timing groups removed -> no register-to-register check, the check fails."""
    text = merged_libs["tt_0p70v_25c"].read_text()
    cut = text
    for f in tools_seq.lib_flops(text):
        (n, s, e), = [g for g in _groups(cut, "cell") if g[0] == f.cell]
        body = cut[s:e]
        (pn, ps_, pe), = [g for g in _groups(body, "pin") if g[0] == f.data]
        pin = body[ps_:pe]
        for tn, ts, te in reversed(_groups(pin, "timing")):
            pin = pin[:ts] + pin[te:]
        cut = cut[:s] + body[:ps_] + pin + body[pe:] + cut[e:]
    lib = tmp_path / "nosetup.lib"
    lib.write_text(cut)
    chk = tools_seq.check_sequential(lib, tmp_path / "w", 0.7)
    assert any("no flop of the library has both a setup and a hold arc" in p for p in chk.problems), chk.problems
    assert chk.partial == sorted(f.cell for f in tools_seq.lib_flops(text)) and not chk.ok


def test_register_check_leaves_out_a_flop_without_its_hold_arc(merged_libs, tmp_path):
    """Planted: one flop's hold arcs removed (as the accuracy rule leaves out an arc): the register check runs on the
    other flops, passes, and names the one left out."""
    text = merged_libs["tt_0p70v_25c"].read_text()
    f = tools_seq.lib_flops(text)[0]
    (n, s, e), = [g for g in _groups(text, "cell") if g[0] == f.cell]
    twin = text[s:e].replace(f"cell ({f.cell})", f"cell ({f.cell}_twin)", 1)   # a second, whole flop
    text = text[:e] + "\n" + twin + text[e:]
    (n, s, e), = [g for g in _groups(text, "cell") if g[0] == f.cell]
    body = text[s:e]
    (pn, ps_, pe), = [g for g in _groups(body, "pin") if g[0] == f.data]
    pin = body[ps_:pe]
    for tn, ts, te in reversed(_groups(pin, "timing")):
        if "hold" in pin[ts:te]:
            pin = pin[:ts] + pin[te:]
    lib = tmp_path / "nohold.lib"
    lib.write_text(text[:s] + body[:ps_] + pin + body[pe:] + text[e:])
    chk = tools_seq.check_sequential(lib, tmp_path / "w", 0.7)
    assert chk.partial == [f.cell] and f.cell not in chk.reg_cells.values()
    assert f"{f.cell}_twin" in chk.reg_cells.values() and chk.ok, chk.problems
