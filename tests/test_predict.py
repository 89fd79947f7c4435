"""Prediction: integral vs closed form, C-V charge vs transient charge, INVx1_R vs a direct transient."""
from __future__ import annotations

import numpy as np
import pytest

from zapex.cells.netlist import load_cell
from zapex.predict import cv, delay, direct, model, topology
from zapex.sim import run_job, run_jobs

# Bounds of the INVx1_R check at 25 C: the measured, reported ones. `make predict` with the device stage's
# extended-model parameters (out/devices/params_acmx.csv, 25 C) gives for INVx1_ASAP7_75t_R at the sweep point
# 20 ps / 1 fF (out/reports/predict_sweep.csv): +1.10 % (fall) / +2.29 % (rise) at 0.30 V and +3.39 % (fall) /
# +3.33 % (rise) at 0.70 V (the 4PM gave 17-32 % too fast at 0.70 V). The test re-derives the same parameters
# with the device stage's own pipeline (conftest `acmx_r25`, identical to params_acmx.csv) and checks that point.
BOUND = {0.30: 0.025, 0.70: 0.036}


def test_integral_matches_closed_form():
    """Constant C and I: t = (C + C_load) dV / I exactly (both directions)."""
    v = np.linspace(0.7, 0.35, 37)
    t = delay.integral_delay(v, np.full_like(v, 2e-16), np.full_like(v, 3e-6), 1e-15)
    assert t == pytest.approx((2e-16 + 1e-15) * 0.35 / 3e-6, rel=1e-12)
    v2 = np.linspace(0.0, 0.35, 11)
    assert delay.integral_delay(v2, np.full_like(v2, 1e-15), np.full_like(v2, 1e-6), 0.0) == \
        pytest.approx(0.35e-9, rel=1e-12)
    # a network that does not drive the node gives no delay, not a number
    assert np.isnan(delay.integral_delay(v, np.full_like(v, 1e-15), np.linspace(1e-6, -1e-7, 37), 0.0))


def test_slew_term_limits():
    """A step (t_r = 0) leaves the step delay; an exponential g gives t_step + t_r (1/2 - <g>)."""
    assert delay.slew_time(5e-12, 0.0, lambda x: np.ones_like(x), 0.7, True) == 5e-12
    vdd, npt = 0.3, 0.026
    g = lambda x: np.exp((x - vdd) / npt)
    tr, ts = 100e-12, 200e-12
    mean_g = npt / vdd * (1 - np.exp(-vdd / npt))
    assert delay.slew_time(ts, tr, g, vdd, True, n=4000) == pytest.approx(ts + tr * (0.5 - mean_g), rel=1e-4)


def test_topology_stages_and_arcs():
    buf = load_cell("BUFx4_ASAP7_75t_R")
    assert [s.out for s in topology.stages(buf)] == ["AN", "Y"]
    nand = load_cell("NAND2xp33_ASAP7_75t_R")
    ev = topology.arc_events(nand, "A", {"B": 1}, True)
    assert len(ev) == 1 and not ev[0].rising_out
    assert model.stack_depth(ev[0].stage, "A", ev[0].after, False) == 2
    xor = load_cell("XOR2xp5_ASAP7_75t_R")
    assert len(topology.sensitising_states(xor, "A")) == 2


def test_cv_charge_matches_transient_charge():
    """Charge of INVx1's output node from C-V (0..VDD) against a ramped transient, within 2 %."""
    net = load_cell("INVx1_ASAP7_75t_R")
    vb = np.linspace(0, 0.7, 21)
    r_cv, r_q = run_jobs([cv.node_cv_job(net, "Y", {"A": 0.7}, 0.7, 25, vb),
                          cv.charge_job(net, "Y", {"A": 0.7}, 0.7, 25)], 2)
    q_cv = cv.node_cv(r_cv, "Y", vb).charge(0, 0.7)
    q_tr = cv.transient_charge(r_q, "Y")
    assert q_cv > 1e-17
    assert abs(q_cv / q_tr - 1) < 0.02, (q_cv, q_tr)


@pytest.fixture(scope="session")
def inv_params(acmx_r25):
    """ACMX parameters of nmos_rvt/pmos_rvt at 25 C from the device stage's pipeline (= params_acmx.csv)."""
    from zapex.devices.acmx import CURRENT_PARAMS
    return {d: {k: float(f["row"][k]) for k in CURRENT_PARAMS} for d, f in acmx_r25.items()}


@pytest.mark.parametrize("rising,vdd", [(True, 0.30), (False, 0.30), (True, 0.70), (False, 0.70)])
def test_inv_prediction_vs_direct_transient(inv_params, rising, vdd):
    cell, t, slew, cl = "INVx1_ASAP7_75t_R", 25.0, 20e-12, 1e-15
    net = load_cell(cell)
    spec = model.ArcSpec(cell, "A", (), rising)
    res = run_jobs(model.arc_jobs(net, spec, vdd, t), 2)
    am = model.build_arc(net, spec, vdd, t, inv_params, res)
    tp = am.delay(slew, cl)
    r = run_job(direct.tran_job(cell, "A", {}, rising, am.out_rising, vdd, t, slew, cl, tp))
    td = r.measures["delay1"]
    assert td > 0
    assert abs(tp / td - 1) <= BOUND[vdd], (tp, td)


def test_window_reads_from_the_top_down():
    """The predictable window starts at the top VDD and ends before the first VDD where the prediction or the
    playback leaves 10 %, even if lower VDDs pass again; a failed playback run fails its VDD."""
    from zapex.predict.stage import window_from_top

    def sw(v, e):
        return dict(flavour="R", temp_c=25.0, vdd_v=v, rel_err=e, cell="INVx1_ASAP7_75t_R", edge="fall",
                    failed_reason="", direct_key="k")

    def pb(v, e, why=""):
        return dict(part="sweep", flavour="R", temp_c=25.0, vdd_v=v, rel_err=e, table="cell_fall", slew_ps=20.0,
                    load_ff=1.0, failed_reason=why, cell="INVx1_ASAP7_75t_R")

    rows = [sw(0.7, 0.02), sw(0.5, 0.03), sw(0.3, 0.15), sw(0.2, 0.01)]
    w = window_from_top(rows, "R", 25.0)
    assert (w.hi, w.lo, w.fail_vdd, w.what) == (0.7, 0.5, 0.3, "prediction")
    w = window_from_top(rows, "R", 25.0, [pb(0.7, 0.01), pb(0.5, 0.2), pb(0.3, 0.0), pb(0.2, 0.0)])
    assert (w.lo, w.fail_vdd, w.what) == (0.7, 0.5, "playback")
    w = window_from_top(rows[:2], "R", 25.0, [pb(0.7, float("nan"), "BSIM-CMG run failed")])
    assert np.isnan(w.lo) and w.fail_vdd == 0.7 and w.what == "playback"
