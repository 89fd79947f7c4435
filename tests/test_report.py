"""Space report on a small corner list: every flavour/temperature present, sub -40 C marked, keys."""
from __future__ import annotations

import re

import pytest

from zapex.corners import parse_corners
from zapex.predict import stage as pstage
from zapex.predict.params import quick_params
from zapex.reports import stage as rstage


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    corners = parse_corners("process = tt\nflavours = R\ntemps_c = -55 25\nvdd_v = 0.30 0.20\n"
                            "liberty = tt_0p30v_25c\n", "small.corners")
    pk = {}

    def pf(fl, t):
        pk[(fl, t)] = quick_params(("nmos_rvt", "pmos_rvt"), t, 0.30, jobs=2)
        return pk[(fl, t)]

    sweep = pstage.sweep(corners, 2, params_fn=pf)
    swing = rstage.swing_table(corners, 2)
    params = [dict(device=d, temp_c=t, vt0_v=p["vt0"], n=p["n"], i_s_a=p["i_s"], vgs_max_v=0.30,
                   cache_key=ps.keys[d]) for (fl, t), ps in pk.items() for d, p in ps.params.items()]
    d = tmp_path_factory.mktemp("rep")
    path = rstage.write_report(corners, swing, sweep, params, d / "space_report.md", d / "space", "space")
    return corners, path.read_text(), d


def test_every_flavour_and_temperature(report):
    corners, text, _ = report
    for fl in corners.flavours:
        for t in corners.temps_c:
            assert re.search(rf"\| {fl} \| {t:g} C", text), (fl, t)


def test_sub_minus_40_marked(report):
    _, text, _ = report
    for ln in text.splitlines():
        if re.search(r"\| -55 C", ln):
            assert "(extrapolated)" in ln, ln


def test_every_number_has_a_cache_key(report):
    _, text, d = report
    for ln in text.splitlines():
        if ln.startswith("|") and not ln.startswith("|---") and re.search(r"\| [-+]?\d+\.\d", ln):
            keys = re.findall(r"`([0-9a-f]{12})`", ln)
            assert keys, f"row without a source key: {ln}"
    assert "ngspice" in text and "make report" in text and "7nm_TT.pm" in text
    assert list((d / "space").glob("*.png"))


def test_cold_transfer_curve_from_the_ramp_where_dc_fails():
    """AOI22xp5_R at -55 C, 0.70 V: every DC strategy fails in ngspice (timestep too small at the
    high-gain point); the quasi-static ramp gives the curve, and on INVx1_R, where the DC sweep works,
    the two methods agree within the stated tolerance."""
    from zapex.reports.swing import RAMP_TOL_FRAC, VARIANTS, swing_metrics, tran_transfer_table, transfer_job
    from zapex.sim import run_jobs
    from zapex.sim.runner import SimulationError
    aoi = "AOI22xp5_ASAP7_75t_R"
    dc = run_jobs([transfer_job(aoi, 0.70, -55, "tt", v) for v in range(len(VARIANTS))], 2, strict=False)
    assert all(isinstance(r, SimulationError) for r in dc), "a DC strategy converged: the planted case is gone"
    items = [("R", "AOI22xp5", -55.0, 0.70), ("R", "INVx1", -55.0, 0.70)]
    tran = tran_transfer_table(items, "tt", 2)
    assert "failed" not in tran[0] and tran[0]["switches"], tran[0]
    assert 0.4 * 0.70 < tran[0]["v_switch"] < 0.6 * 0.70
    inv_dc = swing_metrics(run_jobs([transfer_job("INVx1_ASAP7_75t_R", 0.70, -55, "tt", 0)], 1)[0],
                           "INVx1_ASAP7_75t_R", 0.70)
    assert abs(inv_dc["v_switch"] - tran[1]["v_switch"]) < 2 * RAMP_TOL_FRAC * 0.70
