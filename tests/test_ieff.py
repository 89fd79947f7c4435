"""Effective currents and stack coefficients (issue 4): real ngspice runs on a small corner subset."""
from __future__ import annotations

import math

import numpy as np
import pytest

from zapex.corners import CornerList
from zapex.devices import ieff
from zapex.kit import find_kit
from zapex.sim import Job, render_deck, run_job
from zapex.sim.runner import default_jobs

SUBSET = CornerList(("tt",), ("R", "L", "SL"), (25.0,), (0.70, 0.30), ())


@pytest.fixture(scope="session")
def outputs(tmp_path_factory):
    """The full issue-4 pipeline on 3 flavours x 25 C x {0.70, 0.30} V (30 transients, 36 .op)."""
    dest = tmp_path_factory.mktemp("ieff")
    return ieff.run(SUBSET, default_jobs(), dest=dest)


def _direct_dc(device: str, temp_c: float, vdd: float) -> dict[str, float]:
    """|ID| at the three bias points from an independent nested .dc sweep (decks/dc_sweep.sp)."""
    kit = find_kit()
    card = kit.model_card("tt")
    s = -1 if device.startswith("pmos") else 1
    deck = render_deck("dc_sweep.sp", device=device, nfin=1, l="20n", temp_c=f"{temp_c:g}", process="tt",
                       model_card=card, vgs_stop=f"{s * vdd:.9g}", vgs_step=f"{s * vdd / 2:.9g}",
                       vds_stop=f"{s * vdd:.9g}", vds_step=f"{s * 0.05 * vdd:.9g}")
    raw = run_job(Job(deck, (card,), f"test ieff dc {device} {vdd}", osdi=kit.osdi)).raw.plots[0]
    vg, vd, i = np.abs(raw["v(g)"]), np.abs(raw["v(d)"]), np.abs(raw["i(vd)"])
    out = {}
    for name, (vgs, vds) in ieff.bias_points(vdd).items():
        k = np.flatnonzero((np.abs(vg - vgs) < 1e-6) & (np.abs(vd - vds) < 1e-6))
        assert len(k) == 1, f"bias point {name} ({vgs}, {vds}) not on the .dc grid"
        out[name] = float(i[k[0]])
    return out


@pytest.mark.parametrize("device", ["nmos_rvt", "pmos_slvt"])
def test_ieff_matches_direct_dc(outputs, device):
    rows = [r for r in ieff.read_csv(outputs["ieff"]) if r["device"] == device]
    assert {r["vdd_v"] for r in rows} == {0.7, 0.3}
    for r in rows:
        ref = _direct_dc(device, r["temp_c"], r["vdd_v"])
        for name in ("i_h", "i_l", "i_3"):
            got = r[f"{name}_a"]
            assert abs(got / ref[name] - 1) < 0.005, (device, r["vdd_v"], name, got, ref[name])
        # physics sanity: I_H > I_3 (linear region) and I_H > I_L (half gate drive)
        assert r["i_h_a"] > r["i_3_a"] and r["i_h_a"] > r["i_l_a"]


def test_c_out_includes_load(outputs):
    """C_out from the rail charge must exceed the 1 fF load and stay near it (unloaded cells are small)."""
    for r in ieff.read_csv(outputs["tran"]):
        assert ieff.C_LOAD_F < r["c_out_f"] < 2 * ieff.C_LOAD_F, r
        assert r["t_pd_s"] > 0


def test_coeffs_reproduce_transients(outputs):
    """Coefficients read back from stack_coeffs.csv reproduce the measured currents within the reported residual."""
    irows = ieff.read_csv(outputs["ieff"])
    look = {(r["device"], r["temp_c"], r["vdd_v"]): r for r in irows}
    trows = [r for r in ieff.read_csv(outputs["tran"]) if r["stack"] != ""]
    for r in trows:
        r["stack"], r["nfin"] = int(r["stack"]), int(r["nfin"])
    fits = ieff.read_csv(outputs["coeffs"])
    assert {(int(f["stack"]), f["polarity"]) for f in fits} == {(s, p) for s in (1, 2, 3) for p in ("nmos", "pmos")}
    for f in fits:
        sel = [r for r in trows if r["stack"] == int(f["stack"]) and r["polarity"] == f["polarity"]
               and (f["fit_scope"] == "global" or math.isclose(r["vdd_v"], f["vdd_v"]))]
        assert len(sel) == int(f["n_points"])
        a = ieff.model_matrix(sel, look)
        y = np.array([r["i_meas_a"] for r in sel])
        err = 100 * np.abs(a @ np.array([f["c_h"], f["c_l"], f["c_3"]]) / y - 1)
        assert err.max() <= f["fit_max_err_pct"] * 1.001 + 1e-3, f
        assert np.sqrt(np.mean(err ** 2)) <= f["fit_rms_err_pct"] * 1.001 + 1e-3, f
        assert min(f["c_h"], f["c_l"], f["c_3"]) >= 0
        assert f["fit_rms_err_pct"] < 15, f   # a three-current model that misses by more is broken


def test_heldout_flavour_reported(outputs):
    ho = ieff.read_csv(outputs["heldout"])
    assert {r["heldout_flavour"] for r in ho} == {"R", "L", "SL"}
    assert len(ho) == 6 * 3 * 2
    for r in ho:
        assert math.isfinite(r["max_err_pct"]) and r["max_err_pct"] < 30, r
