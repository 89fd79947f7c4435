"""The prediction defect of issue 31: BUFx4_R at ff_0p77v_0c predicted 25 ns for a 9.5 ps arc.

Root cause: the C-V decks of a multi-stage cell left the other stage outputs floating (BUFx4's Y while AN is
probed), and at ff 0.77 V 0 C ngspice reported convergence at operating points off the circuit's branch (Y at
0.09 V with AN at 0.04 V, 1e7 A through VDD). The AC current there read as C(AN) = 13 pF and 66 pF at two of 21
biases, the first stage's 10-90 % integral became 25 ns, and so did the second stage's delay. The fix holds
every other stage output at the value the stage model assumes (`model.held_stage_outputs`) and checks every
bias's operating point against a physical current bound (`cv.check_operating_points`).

Fixtures (tests/cases/predict/, cut from a real run by make_fixtures.py there): the direct-run Liberty of
BUFx4_R at ff_0p77v_0c (`bufx4_ff.csv`) and the ACMX parameters of nmos_rvt/pmos_rvt at ff, 0 C.
"""
from __future__ import annotations

import csv
import re
from pathlib import Path

import numpy as np
import pytest

from zapex.cells.netlist import load_cell
from zapex.devices.acmx import CURRENT_PARAMS
from zapex.predict import cv, model, topology
from zapex.sim import run_jobs

FIX = Path(__file__).parent / "cases" / "predict"
CELL, PROCESS, VDD, TEMP = "BUFx4_ASAP7_75t_R", "ff", 0.77, 0.0
BOUND = 0.10            # the specification's bound for the prediction
SLOW_SLEW_PS = 80.0     # from here the stated slow-ramp cause applies (reports/predict.md); below it, 10 % holds


def _sources(deck: str) -> set[str]:
    """Nodes held by a DC source in a C-V deck (`Vn_<node> <node> 0 dc ...`)."""
    return set(re.findall(r"^Vn_\S+ (\S+) 0 dc", deck, flags=re.M))


@pytest.mark.parametrize("cell,pin", [("BUFx4_ASAP7_75t_R", "A"), ("XOR2xp5_ASAP7_75t_L", "A"),
                                      ("XOR2xp5_ASAP7_75t_L", "B")])
def test_no_stage_output_floats_in_the_cv_decks(cell, pin):
    """Every C-V deck of every arc holds each stage output of the cell (the probed one by its AC source)."""
    net = load_cell(cell)
    outs = {s.out for s in topology.stages(net)}
    assert len(outs) >= 2
    for side in topology.sensitising_states(net, pin):
        for rising in (True, False):
            spec = model.ArcSpec(cell, pin, tuple(sorted(side.items())), rising)
            for job in model.arc_jobs(net, spec, VDD, TEMP, PROCESS):
                missing = outs - _sources(job.deck)
                assert not missing, f"{job.label}: {sorted(missing)} left floating"


def test_a_runaway_operating_point_is_a_failed_run():
    """The deck as it was (Y floating while AN is probed): ngspice reports convergence at operating points that
    carry megaamperes; the check names them, so no capacitance is read from them."""
    net = load_cell(CELL)
    vb = np.linspace(0, VDD, model.N_CV)
    res = run_jobs([cv.node_cv_job(net, "AN", {"A": 0.0}, VDD, TEMP, vb, PROCESS)], 1)[0]
    with pytest.raises(RuntimeError, match="off the circuit's branch"):
        cv.check_operating_points(res, cv.current_bound(net))
    # the same cell with every other stage output held passes the check
    spec = model.ArcSpec(CELL, "A", (), False)
    for r in run_jobs(model.arc_jobs(net, spec, VDD, TEMP, PROCESS), 2):
        cv.check_operating_points(r, cv.current_bound(net))


def _params() -> dict[str, dict[str, float]]:
    with (FIX / "params_acmx_ff0.csv").open() as fh:
        return {r["device"]: {k: float(r[k]) for k in CURRENT_PARAMS} for r in csv.DictReader(fh)}


def _lib() -> list[dict]:
    with (FIX / "bufx4_ff.csv").open() as fh:
        return list(csv.DictReader(fh))


def test_bufx4_ff_prediction_against_the_liberty():
    """Every table point of BUFx4_R at ff_0p77v_0c: a positive prediction, within 10 % of the direct-run Liberty
    below 80 ps input slew (the defect gave 24969 ps for 9.51 ps at 5 ps / 0.13 fF, 262355 %)."""
    net = load_cell(CELL)
    params = _params()
    arcs = {}
    for rising in (True, False):
        spec = model.ArcSpec(CELL, "A", (), rising)
        res = run_jobs(model.arc_jobs(net, spec, VDD, TEMP, PROCESS), 2)
        am = model.build_arc(net, spec, VDD, TEMP, params, res)
        arcs["cell_rise" if am.out_rising else "cell_fall"] = am
    rows = _lib()
    assert {r["table"] for r in rows} == {"cell_rise", "cell_fall"} and len(rows) > 100
    fast = []
    for r in rows:
        tp = arcs[r["table"]].delay(float(r["slew_ps"]) * 1e-12, float(r["load_ff"]) * 1e-15)
        tl = float(r["t_lib_ps"]) * 1e-12
        assert np.isfinite(tp) and tp > 0, (r, tp)
        assert tp < 2 * tl, (r["table"], r["slew_ps"], r["load_ff"], tp, tl)
        if float(r["slew_ps"]) < SLOW_SLEW_PS:
            fast.append((abs(tp / tl - 1), r["table"], r["slew_ps"], r["load_ff"]))
    assert fast and max(fast)[0] <= BOUND, max(fast)
    named = next(r for r in rows if r["table"] == "cell_fall" and float(r["slew_ps"]) == 5.0
                 and float(r["load_ff"]) == 0.13)
    tp = arcs["cell_fall"].delay(5e-12, 0.13e-15)
    assert abs(tp / (float(named["t_lib_ps"]) * 1e-12) - 1) <= BOUND, tp


def test_a_left_out_device_leaves_its_prediction_out_by_name(corners):
    """A flavour and temperature whose ACMX row was left out by make devices is not predicted: its sweep rows carry
    'needs <device> ... (measured error)' and one left-out item names it; no number is made up for it."""
    import math
    from zapex.devices.params import LeftOutError
    from zapex.predict import stage as PS

    def params_fn(fl, t):
        raise LeftOutError("ss", t, "acmx", {"pmos_slvt": "ACMX held-out, worst 5.27 % (<= 5.00 %)"},
                           where="params_acmx.csv")

    rows = PS.sweep(corners.for_process("tt"), 1, temps=(25.0,), vdds=(0.7, 0.3), flavours=("SL",), params_fn=params_fn)
    assert rows and all(r["failed_reason"].startswith(PS.NEEDS) and math.isnan(r["rel_err"]) for r in rows)
    assert {r["vdd_v"] for r in rows} == {0.7, 0.3}
    items = PS.left_out_items(rows, lambda r: "ss")
    assert [(i.item, i.scope) for i in items] == [("prediction sweep SL", "ss 25 C")]
    assert "pmos_slvt at ss 25 C (ACMX held-out, worst 5.27 %" in items[0].cause and items[0].gate == ""
    from zapex.gates.figures import predict_figures
    lib = [dict(corner="ss_0p63v_100c", cell="NOR3xp33_ASAP7_75t_SL", pin="Y", related_pin="A", table="cell_fall",
                slew_ps="5", load_ff="1", rel_err="nan", failed_reason=rows[0]["failed_reason"], flavour="SL"),
           dict(corner="ss_0p63v_100c", cell="INVx1_ASAP7_75t_R", pin="Y", related_pin="A", table="cell_fall",
                slew_ps="5", load_ff="1", rel_err="0.02", failed_reason="", flavour="R")]
    f = predict_figures(lib, ["ss_0p63v_100c"])[0]
    assert abs(f.measured - 0.02) < 1e-12        # the left-out point is listed by name, not a NaN in the figure
