"""Device characterisation (issue 3): invariants, gm/ID extraction, 4PM fit and domain, planted faults.

Runs a subset: all six devices at 25 C (full extraction and lmfit domain search), the RVT pair at
-55 C (leakage/resolution floor near VGS = 0), fin scaling on two devices. Golden values and their
tolerances come from tests/cases/golden/devices_vt0.csv (python -m zapex.devices.stage golden).
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from zapex.devices import acm, extract, fit
from zapex.devices.params import ParamsError, load_params, validate_params
from zapex.devices.stage import GOLDEN_DIR, characterise, collect, devices_of, fin_scaling, sim_jobs
from zapex.sim import run_jobs
from zapex.sim.runner import default_jobs

CASES = Path(__file__).parent / "cases"
JOBS = default_jobs()


@pytest.fixture(scope="session")
def golden() -> pd.DataFrame:
    return pd.read_csv(GOLDEN_DIR / "devices_vt0.csv")


@pytest.fixture(scope="session")
def at25(corners):
    """All six devices at 25 C on the domains the full corner list gives (floor sweeps at every temperature)."""
    out, fails = characterise(devices_of(("R", "L", "SL")), [25.0], "tt", JOBS, domain_temps=list(corners.temps_c))
    assert not fails, fails
    return {o["row"]["device"]: o for o in out}


def gmid_only(device: str, temp_c: float, model_card: Path | None = None) -> extract.GmIdResult:
    jl, jg, _ = sim_jobs(device, temp_c, "tt", model_card)
    rl, rg = run_jobs([jl, jg], JOBS)
    runs = collect(device, temp_c, "tt", jl, jg, rl, rg)
    g0 = extract.extract_gmid(runs.vgs, runs.id, temp_c)
    s = extract.extract_sigma(runs.lut, g0.vgs_t)
    return extract.extract_gmid(runs.vgs, runs.id, temp_c, s.sigma)


def test_threshold_invariants_recomputed():
    """Eq. 35 at i_f = 3, VDS = phi_t/2 gives the thesis' 2.12, 0.531, 0.88 (to their printed digits)."""
    inv = acm.threshold_invariants(3.0, 0.5)
    assert round(inv.i_r, 2) == 2.12
    assert round(inv.gm_id_ratio, 3) == 0.531
    assert round(inv.id_over_is, 2) == 0.88
    # consistency: VDS from the levels reproduces phi_t/2
    assert abs(acm.vds_of_levels(3.0, inv.i_r) - 0.5) < 1e-9


def test_gmid_against_golden(at25, golden):
    """VT0 from the gm/ID method and from lmfit at 25 C within the golden tolerance (3 x measured spread)."""
    for dev, o in at25.items():
        g = golden[(golden.device == dev) & np.isclose(golden.temp_c, 25.0)].iloc[0]
        r = o["row"]
        assert abs(r["vt0_gmid_v"] - g.vt0_gmid_v) <= g.vt0_gmid_tol_v, (dev, r["vt0_gmid_v"], g.vt0_gmid_v)
        assert abs(r["vt0_v"] - g.vt0_v) <= g.vt0_tol_v, (dev, r["vt0_v"], g.vt0_v)


def test_vt0_monotone_by_flavour(at25, golden):
    """Fitted VT0: SL < L < R per polarity, at 25 C (fresh) and at every golden temperature."""
    for pol in ("nmos", "pmos"):
        v = [at25[f"{pol}_{vt}"]["row"]["vt0_v"] for vt in ("slvt", "lvt", "rvt")]
        assert v[0] < v[1] < v[2], (pol, v)
        for t, g in golden.groupby("temp_c"):
            gv = [g[g.device == f"{pol}_{vt}"].vt0_v.iloc[0] for vt in ("slvt", "lvt", "rvt")]
            assert gv[0] < gv[1] < gv[2], (pol, t, gv)


def test_fit_converged_and_domain(at25):
    """Every fit converges with n >= 1 on its flavour's stated domain; the error figures match the bound flag."""
    for dev, o in at25.items():
        r, rep = o["row"], o["report"]
        assert r["fit_converged"] and rep["nfev"] > 0
        assert r["n"] >= 1.0, (dev, r["n"])
        assert all(np.isfinite(rep[k]) for k in ("stderr_vt0_v", "stderr_i_s_a", "stderr_sigma"))
        assert r["heldout_max_err_pct"] <= r["domain_max_err_pct"] + 1e-9
        assert r["domain_meets_bound"] == (r["domain_max_err_pct"] <= fit.ERR_BOUND_PCT)
        assert r["vgs_max_v"] == pytest.approx(0.30) and r["vds_max_v"] == pytest.approx(0.30)
        # beyond the domain up to 0.70 V the 4PM degrades: reported, larger than inside
        assert rep["err_070_max_pct"] > r["domain_max_err_pct"]
        if not r["domain_meets_bound"]:
            assert "4PM" in rep["cause_bound"] and "VGS =" in rep["cause_bound"]
    # one domain per flavour: both polarities share vgs_min
    for vt in ("rvt", "lvt", "slvt"):
        assert at25[f"nmos_{vt}"]["row"]["vgs_min_v"] == at25[f"pmos_{vt}"]["row"]["vgs_min_v"]
    # measured (make devices, reports/devices.md): RVT's floor is set by nmos_rvt at -55 C (GIDL), SLVT starts at 0
    assert at25["nmos_rvt"]["row"]["vgs_min_v"] > at25["nmos_slvt"]["row"]["vgs_min_v"] == 0.0
    # measured: nmos_lvt and nmos_rvt meet the 5 % bound on their domains at 25 C; nmos_slvt does not (moderate inversion)
    assert at25["nmos_lvt"]["row"]["domain_meets_bound"] and at25["nmos_rvt"]["row"]["domain_meets_bound"]
    assert not at25["nmos_slvt"]["row"]["domain_meets_bound"]


def test_plateau_not_a_spike_at_m55_rvt():
    """At -55 C on RVT the plateau is a flat window (not the floor spike): n close to 1, flatness <= 2 %."""
    for dev in ("nmos_rvt", "pmos_rvt"):
        g = gmid_only(dev, -55.0)
        naive_n = 1.0 / (float(acm.phi_t(-55.0)) * np.nanmax(g.gm_id))
        assert naive_n < 0.9, naive_n          # the spike is there: a naive max gives n < 1
        assert 1.0 <= g.n <= 1.05, g.n
        assert g.plateau.flatness_pct <= 100 * extract.PLATEAU_TOL
        assert g.plateau.vgs_hi - g.plateau.vgs_lo >= 0.05


def _swap_card(src: Path, dst: Path, device: str, source: str) -> None:
    """Copy a model card with the body of `.model device` replaced by that of `.model source`."""
    text = src.read_text()
    blocks = re.split(r"(?m)^(?=\.model\s)", text)
    body = {re.match(r"\.model\s+(\S+)", b).group(1): b for b in blocks if b.startswith(".model")}
    new = [re.sub(rf"^\.model\s+{source}\b", f".model {device}", body[source]) if b.startswith(f".model {device} ")
           else b for b in blocks]
    assert new != blocks
    dst.write_text("".join(new))


def test_planted_swapped_card_is_caught(tmp_path, kit, golden):
    spec = dict(ln.split("=", 1) for ln in (CASES / "devices_swap_card.txt").read_text().splitlines()
                if ln.strip() and not ln.startswith("#"))
    dev, srcdev, t = spec["device "].strip() if "device " in spec else None, None, None
    spec = {k.strip(): v.strip() for k, v in spec.items()}
    dev, srcdev, t = spec["device"], spec["source"], float(spec["temp_c"])
    card = tmp_path / "7nm_TT_swapped.pm"
    _swap_card(kit.model_card("tt"), card, dev, srcdev)
    g = gmid_only(dev, t, card)
    gold = golden[(golden.device == dev) & np.isclose(golden.temp_c, t)].iloc[0]
    assert abs(g.vt0 - gold.vt0_gmid_v) > gold.vt0_gmid_tol_v, (g.vt0, gold.vt0_gmid_v)


def test_planted_is_in_nA_rejected():
    df = load_params(CASES / "devices_params_is_nA.csv")
    with pytest.raises(ParamsError, match="IS in the wrong unit"):
        validate_params(df, jobs=JOBS)
    good = df.copy()
    good["i_s_a"] = good["i_s_a"] * 1e-9   # the same row in A passes the same check
    chk = validate_params(good, jobs=JOBS)
    assert (chk.check_max_err_pct <= chk.limit_pct).all()


def test_fin_scaling():
    """ID(nfin=3) vs 3 x ID(nfin=1): measured; SLVT scales within 0.1 %, RVT within 3 % (leakage-dominated corners)."""
    fs = fin_scaling([("nmos_slvt", "SL"), ("nmos_rvt", "R")], "tt", 25.0, JOBS).set_index("device")
    assert abs(fs.loc["nmos_slvt", "median_dev_pct"]) < 0.01
    assert fs.loc["nmos_slvt", "max_abs_dev_pct"] < 0.1
    assert fs.loc["nmos_rvt", "max_abs_dev_pct"] < 3.0
