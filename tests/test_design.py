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
    start = text.index("cell (INVx1_ASAP7_75t_R)")
    end = text.index("\n  cell (", start + 10)

    def doubled(m: re.Match) -> str:
        vals = re.sub(r"-?\d+\.?\d*(?:e[-+]?\d+)?", lambda v: f"{2 * float(v.group(0)):g}", m.group(2))
        return m.group(1) + vals
    body = re.sub(r"((?:cell_rise|cell_fall) \(\w+\) \{[^}]*?values \()([^;]*)", doubled, text[start:end], flags=re.S)
    faulty = tmp_path / "INVBUF_inv_doubled.lib"
    faulty.write_text(text[:start] + body + text[end:])
    ends2, _ = D.time_design([faulty if p == src else p for p in libs])
    f = D.figure(TT, "setup", D.compare(ends2["setup"], ends["setup"]))
    assert not f.passed and f.measured > D.GATES["design.arrival"].limit, f.detail
    assert np.all(np.isfinite([r["error"] for r in D.compare(ends2["setup"], ends["setup"])]))


def test_the_design_holds_the_flows_27_kinds_its_flops_under_escaped_names():
    """The flow names its registers with escaped identifiers (`\\dpath.a_reg.out[0]$_DFFE_PP_`): the cell list of the
    netlist still holds their kind, 27 in all, all R."""
    cells = D.netlist_cells(D.NETLIST)
    assert len(cells) == 27 and "DFFHQx4_ASAP7_75t_R" in cells and all(c.endswith("_R") for c in cells)
