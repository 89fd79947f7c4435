"""The flow's gcd timed by OpenSTA (zapex.verify.design): endpoint parsing, the comparison and its median, the kit
against itself, and a planted fault in a copy of one kit library that the median catches."""
from __future__ import annotations

import gzip
import math
import re

import numpy as np

from zapex.corners import parse_corner_name
from zapex.verify import design as D

TT = parse_corner_name("tt_0p70v_25c")
END_TEXT = """max_delay/setup group core_clock

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
resp_msg[15] (output)                 248.00  603.75 -355.75 (VIOLATED)
dpath.a_reg.out[15]$_DFFE_PP_/D (DFFHQx4_ASAP7_75t_R)  304.94  632.64 -327.70 (VIOLATED)
"""


def _end(name: str, arrival: float, check: str = "setup") -> D.Endpoint:
    return D.Endpoint(name, check, 0.0, arrival, 0.0)


def test_endpoints_parsed_with_their_required_arrival_and_slack():
    e = D.parse_endpoints(END_TEXT, "setup")
    assert [x.name for x in e] == ["resp_msg[15]", "dpath.a_reg.out[15]$_DFFE_PP_/D"]
    assert (e[1].required, e[1].arrival, e[1].slack) == (304.94, 632.64, -327.70)


def test_error_is_ours_over_the_kits_in_both_orders_and_a_missing_endpoint_is_nan():
    ours, kit = [_end("a", 110.0), _end("b", 90.0)], [_end("a", 100.0), _end("b", 100.0), _end("c", 50.0)]
    r = {x["endpoint"]: x["error"] for x in D.compare(ours, kit)}
    assert math.isclose(r["a"], 0.10) and math.isclose(r["b"], -0.10) and math.isnan(r["c"])
    back = {x["endpoint"]: x["error"] for x in D.compare(kit[:2], ours)}      # the kit's as ours: the other sign
    assert math.isclose(back["a"], 100 / 110 - 1) and math.isclose(back["b"], 100 / 90 - 1)
    assert math.isnan(D.figure(TT, "setup", D.compare(ours, kit)).measured)    # a missing endpoint fails the gate


def test_median_not_worst_and_its_verdict_on_unequal_errors():
    kit = [_end(n, 100.0) for n in "abcde"]
    ours = [_end(n, 100.0 * (1 + e)) for n, e in zip("abcde", (0.01, -0.02, 0.05, 0.5, -0.08))]
    f = D.figure(TT, "setup", D.compare(ours, kit))
    assert math.isclose(f.measured, 0.05) and f.passed              # the median of |1, 2, 5, 50, 8| %, not 50 %
    assert "+50.0 % at d" in f.detail                                # the worst named
    ours[2] = _end("c", 100.0 * 1.2)
    ours[0] = _end("a", 100.0 * 0.85)
    assert not D.figure(TT, "setup", D.compare(ours, kit)).passed   # median now 15 %


def test_kit_against_itself_and_a_planted_fault_in_a_copy(tmp_path):
    """Every endpoint of the kit timed against the kit: 0 %. A copy of the kit's INVBUF library with every INVx1_R
    delay entry doubled (a patch on the copy): the setup median moves past the 10 % bound."""
    libs = D.shipped_libs(TT)
    ends, worst = D.time_design(libs)
    assert len(ends["setup"]) > 50 and len(ends["hold"]) > 50 and "data arrival time" in worst
    same = D.compare(ends["setup"], ends["setup"])
    assert D.figure(TT, "setup", same).measured == 0.0
    src = next(p for p in libs if "INVBUF" in p.name)
    text = gzip.open(src, "rt").read() if src.suffix == ".gz" else src.read_text()
    faulty = tmp_path / "INVBUF_inv_doubled.lib"
    faulty.write_text(_scaled(text, "INVx1_ASAP7_75t_R", {"cell_rise": 2.0, "cell_fall": 2.0}))
    ends2, _ = D.time_design([faulty if p == src else p for p in libs])
    f = D.figure(TT, "setup", D.compare(ends2["setup"], ends["setup"]))
    assert not f.passed and f.measured > D.GATES["design.arrival"].limit, f.detail
    assert np.all(np.isfinite([r["error"] for r in D.compare(ends2["setup"], ends["setup"])]))


def test_the_design_holds_the_flows_27_kinds_its_flops_under_escaped_names():
    """The flow names its registers with escaped identifiers (`\\dpath.a_reg.out[0]$_DFFE_PP_`): the cell list of the
    netlist still holds their kind, 27 in all, all R."""
    from zapex.liberty.tools import netlist_cells
    cells = netlist_cells(D.NETLIST)
    assert len(cells) == 27 and "DFFHQx4_ASAP7_75t_R" in cells and all(c.endswith("_R") for c in cells)


def _scaled(text: str, cell: str, factors: dict[str, float]) -> str:
    """A library's text with `cell`'s tables of each named kind scaled (a patch applied to a copy)."""
    start = text.index(f"cell ({cell})")
    nxt = re.search(r"\n\s*cell \(", text[start + 10:])
    end = start + 10 + nxt.start() if nxt else len(text)

    def scale(k: float):
        def f(m: re.Match) -> str:
            return m.group(1) + re.sub(r"-?\d+\.?\d*(?:e[-+]?\d+)?", lambda v: f"{k * float(v.group(0)):.9g}", m.group(2))
        return f
    body = text[start:end]
    for table, k in factors.items():
        body = re.sub(rf"({table} \(\w+\) \{{[^}}]*?values \()([^;]*)", scale(k), body, flags=re.S)
    return text[:start] + body + text[end:]


def test_library_against_library_least_median_greatest_in_both_orders(tmp_path):
    """zapex.verify.libdiff on a ZAPEX library and a copy with INVx1's cell_rise x 1.1 and cell_fall x 1.3: INVx1's
    delay ratios run from 1.1 (least) to 1.3 (greatest), its transitions and every other cell stay at 1; the other
    order gives the reciprocals, least and greatest trading places."""
    from pathlib import Path
    from zapex.verify import libdiff as L
    a = Path(__file__).parent / "cases" / "gates" / "lib_tt_0p70v_25c.lib"
    b = tmp_path / "b.lib"
    b.write_text(_scaled(a.read_text(), "INVx1_ASAP7_75t_R", {"cell_rise": 1.1, "cell_fall": 1.3}))
    rs = {(r["cell"], r["kind"]): r for r in L.rows(a, b)}
    inv = rs[("INVx1_ASAP7_75t_R", "delay")]
    assert math.isclose(inv["least"], 1.1, rel_tol=1e-6) and math.isclose(inv["greatest"], 1.3, rel_tol=1e-6)
    assert 1.1 <= inv["median"] <= 1.3 and inv["points"] > 0
    assert math.isclose(rs[("INVx1_ASAP7_75t_R", "transition")]["median"], 1.0, rel_tol=1e-6)
    other = [r for (c, _), r in rs.items() if c != "INVx1_ASAP7_75t_R" and r["points"]]
    assert other and all(math.isclose(r["least"], 1.0, rel_tol=1e-6) and math.isclose(r["greatest"], 1.0, rel_tol=1e-6)
                         for r in other)
    back = {(r["cell"], r["kind"]): r for r in L.rows(b, a)}[("INVx1_ASAP7_75t_R", "delay")]
    assert math.isclose(back["least"], 1 / 1.3, rel_tol=1e-6) and math.isclose(back["greatest"], 1 / 1.1, rel_tol=1e-6)


def test_one_check_past_the_bound_fails_alone_and_the_worst_is_named_first_or_last():
    """Setup within the bound and hold past it: each check is its own figure, the hold one fails alone; the worst
    endpoint is named whether it comes first or last among the endpoints."""
    kit = [_end(n, 100.0) for n in "abc"]
    setup = D.figure(TT, "setup", D.compare([_end(n, 100.0 * (1 + e)) for n, e in zip("abc", (0.02, -0.03, 0.01))], kit))
    hold = D.figure(TT, "hold", D.compare([_end(n, 100.0 * (1 + e), "hold") for n, e in zip("abc", (0.12, -0.11, 0.2))],
                                          [_end(n, 100.0, "hold") for n in "abc"]))
    assert setup.passed and not hold.passed and setup.scope != hold.scope
    for errs, worst in (((0.3, 0.01, 0.02), "a"), ((0.01, 0.02, -0.3), "c")):
        f = D.figure(TT, "setup", D.compare([_end(n, 100.0 * (1 + e)) for n, e in zip("abc", errs)], kit))
        assert f"at {worst} " in f.detail, f.detail
