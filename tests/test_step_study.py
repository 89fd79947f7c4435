"""The time-step budget (zapex.cells.step_study) on the committed case tests/cases/step_case/ (INVx1 at 0.70 V, the
product's step and 320 steps per edge, made by tests/cases/make_step_case.py): the measured case passes; one entry moved just
past a quantity's bound fails it while the others stay; the worst is the largest in either order of the cells; a
NaN entry is the worst; two results of different grids are refused."""
from __future__ import annotations

import copy

import numpy as np
import pytest

import gate_cases as GC
from zapex.cells import step_study as S
from zapex.gates.catalogue import GATES

Q = S.QUANTITIES


def _figs(case, scope="tt_0p70v_25c"):
    w = S.worst(S.entry_errors(case["product"], case["fine"]))
    return {f.gate.name.split(".")[1]: f for f in S.figures(scope, w, "320 steps per edge")}


def test_the_measured_case_passes_every_quantity():
    f = _figs(GC.load_step_case())
    assert set(f) == set(Q) and all(x.passed for x in f.values()), {q: x.detail for q, x in f.items()}
    assert all(0 < x.measured < x.gate.limit for x in f.values())


@pytest.mark.parametrize("quantity", Q)
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("factor,passes", [(1.02, False), (0.98, True)])
def test_one_entry_just_past_fails_its_quantity_only(quantity, sign, factor, passes):
    case = GC.load_step_case()
    GC.set_step_error(case, quantity, sign * factor * GATES[f"step.{quantity}"].limit)
    f = _figs(case)
    assert f[quantity].passed is passes
    assert f[quantity].measured == pytest.approx(factor * GATES[f"step.{quantity}"].limit, rel=1e-6)
    assert all(f[q].passed for q in Q if q != quantity)
    assert "slew" in f[quantity].detail and "A_default" in f[quantity].detail


def _cell(err: float, name: str):
    case = GC.load_step_case()
    for part in case.values():
        part.cell = name
    GC.set_step_error(case, "delay", err)
    return S.worst(S.entry_errors(case["product"], case["fine"]))


@pytest.mark.parametrize("order", ["bad_first", "bad_last"])
def test_one_cell_of_several_fails_in_either_order(order):
    lim = GATES["step.delay"].limit
    parts = [_cell(0.5 * lim, "good_a"), _cell(1.02 * lim, "bad"), _cell(0.9 * lim, "good_b")]
    parts = parts if order == "bad_first" else parts[::-1]
    m = S.merge(parts)
    assert m["delay"].value == pytest.approx(1.02 * lim, rel=1e-6) and m["delay"].where.startswith("bad ")
    assert m["delay"].n == sum(p["delay"].n for p in parts) and len(m["delay"].errors) == m["delay"].n
    f = {x.gate.name: x for x in S.figures("tt_0p70v_25c every default cell", m, "fine")}
    assert not f["step.delay"].passed and f["step.transition"].passed


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_is_the_largest_not_the_smallest(order):
    lim = GATES["step.delay"].limit
    parts = [_cell(0.9 * lim, "big"), _cell(-0.2 * lim, "small")]
    parts = parts if order == 0 else parts[::-1]
    m = S.merge(parts)
    assert m["delay"].value == pytest.approx(0.9 * lim, rel=1e-6) and m["delay"].where.startswith("big ")


def test_a_nan_entry_is_the_worst_and_fails():
    case = GC.load_step_case()
    case["product"].arcs[0].tables["cell_rise"][1, 1] = np.nan
    f = _figs(case)
    assert not f["delay"].passed and "cell_rise" in f["delay"].detail


def test_results_of_different_grids_are_refused():
    case = GC.load_step_case()
    other = copy.deepcopy(case["fine"])
    other.loads_f = other.loads_f[:-1] + (1.0,)
    with pytest.raises(ValueError, match="differ in arcs or grid"):
        S.entry_errors(case["product"], other)


def _near_zero_case(fine_ps: float, change_fs: float):
    case = GC.load_step_case()
    a, b = case["product"].arcs[0], case["fine"].arcs[0]
    b.tables["cell_fall"][6, 0] = fine_ps * 1e-12              # a delay under a slow ramp crossing mid-rail
    a.tables["cell_fall"][6, 0] = fine_ps * 1e-12 + change_fs * 1e-15
    return _figs(case)["delay"]


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_near_zero_delay_is_judged_on_one_picosecond(sign):
    """0.07 ps moved by 0.4 fs (0.6 % of itself, 0.04 % of 1 ps) passes; moved by 5.1 fs (0.51 % of 1 ps) fails;
    a 2 ps delay moved by 10.2 fs (0.51 % of itself) fails: the floor only acts below 1 ps."""
    assert _near_zero_case(0.07, sign * 0.4).passed
    f = _near_zero_case(0.07, sign * 5.1)
    assert not f.passed and f.measured == pytest.approx(5.1e-3, rel=1e-3)
    assert _near_zero_case(0.07, sign * 4.9).passed
    assert not _near_zero_case(2.0, sign * 10.2).passed and _near_zero_case(2.0, sign * 9.8).passed
