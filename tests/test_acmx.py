"""The extended ACM model: equations, the fit on one device and temperature, the Verilog-A module against
the Python equations in ngspice (0.1 %), a planted wrong card, and one playback arc on the drop-in card.

CI sample (issue 10): one device pair at one temperature (nmos_rvt/pmos_rvt, 25 C; the pair is needed for
the INVx1 playback arc), one playback arc (INVx1_R A->Y at 0.70 V, 25 C, 2x2 sub-grid).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from zapex.cells.characterise import ModelSet, characterise_cell
from zapex.cells.netlist import load_cell
from zapex.cells.playback import compare
from zapex.corners import Corner
from zapex.devices import acm, acmx, card, fitx
from zapex.liberty.stage import reduced_grid

JOBS = 2
CASES = Path(__file__).parent / "cases"


def test_acmx_is_the_4pm_with_neutral_terms():
    g, d = np.meshgrid(np.linspace(0, 0.7, 29), np.linspace(0.005, 0.7, 29))
    p = dict(vt0=0.31, i_s=2.7e-7, n=1.03, sigma=0.021)
    ref = acm.id_4pm(g, d, p["vt0"], p["i_s"], p["n"], p["sigma"], -40.0)
    assert np.max(np.abs(acmx.id_acmx(g, d, p, -40.0) / ref - 1)) < 1e-12
    assert max(abs(acmx.id_scalar(a, b, p, -40.0) / r - 1) for a, b, r in zip(g.ravel(), d.ravel(), ref.ravel())) < 1e-12


def test_scalar_and_vector_forms_agree():
    rng = np.random.default_rng(3)
    p = dict(vt0=0.25, i_s=3e-7, n=1.02, sigma=0.02, zeta=0.03, theta=0.1, clm=0.5, nd=0.03, sigma2=-0.01,
             uc=0.4, qc=0.3)
    for _ in range(300):
        g, d, t = rng.uniform(-0.2, 0.8), rng.uniform(0, 0.8), rng.uniform(-55, 125)
        assert acmx.id_scalar(g, d, p, t) == pytest.approx(float(acmx.id_acmx(g, d, p, t)), rel=1e-11)


def test_charge_partition_limits():
    """Ward-Dutton: at q_S = q_D the total is q and each side holds half; the drain share falls in saturation."""
    qi, qd = acmx.norm_charges(np.array([0.01, 1.0, 7.0]), np.array([0.01, 1.0, 7.0]))
    assert np.allclose(qi, [0.01, 1.0, 7.0], rtol=1e-12) and np.allclose(qd, qi / 2, rtol=1e-12)
    # strong-inversion saturation (q_D -> 0, q_S >> 1): the classical 2/3 total and 2/5 drain share of it
    qi, qd = acmx.norm_charges(1e6, 0.0)
    assert qi == pytest.approx(2e6 / 3, rel=1e-5) and qd / qi == pytest.approx(0.4, rel=1e-5)


@pytest.fixture(scope="module")
def fitted(acmx_r25):
    return acmx_r25


def test_extended_fit_meets_bound_on_held_out_points(fitted):
    """Worst held-out error over 0..0.70 V (ID >= 1 nA per fin) within 5 %, and far better than the 4PM there."""
    for dev, f in fitted.items():
        row = f["row"]
        assert row["fit_converged"], dev
        assert row["heldout_max_err_pct"] <= fitx.ERR_BOUND_PCT, (dev, row["heldout_max_err_pct"])
        assert row["n"] >= 1.0
        lad = {x["level"]: x["heldout_max_err_pct"] for x in f["ladder"]}
        assert lad["zeta"] > 3 * lad[fitx.LADDER[-1][0]], lad     # the ladder's terms were needed


def _params(fitted) -> dict[str, dict[str, float]]:
    return {d: {k: float(f["row"][k]) for k in acmx.ALL_PARAMS} for d, f in fitted.items()}


def test_verilog_a_matches_python(fitted, tmp_path):
    """ngspice DC on the compiled module against the Python equations at random bias points: within 0.1 %."""
    pp = _params(fitted)
    c = card.write_card("tt", 25.0, pp, path=tmp_path / "acm_tt_25c.pm")
    text = c.read_text()
    assert "osdi " in text and ".model nmos_rvt acmx type=1" in text and ".model pmos_rvt acmx type=-1" in text
    chk = card.check_card(c, 25.0, pp, n=40, seed=7, jobs=JOBS)
    assert chk["max_err_pct"] <= 0.1, chk


def test_planted_wrong_card_is_caught(fitted, tmp_path):
    """A card whose parameter differs from the Python parameters (tests/cases/acmx_wrong_card.txt) fails the
    same 0.1 % comparison by far."""
    spec = {k.strip(): v.strip() for k, v in (ln.split("=", 1) for ln in (CASES / "acmx_wrong_card.txt").read_text()
                                              .splitlines() if "=" in ln and not ln.startswith("#"))}
    pp = _params(fitted)
    wrong = {d: dict(p, **{spec["param"]: float(spec["factor"]) * p[spec["param"]]}) for d, p in pp.items()}
    c = card.write_card("tt", 25.0, wrong, path=tmp_path / "acm_wrong.pm")
    chk = card.check_card(c, 25.0, pp, n=40, seed=7, jobs=JOBS)
    assert chk["max_err_pct"] > 1.0, chk


def test_playback_one_arc_on_the_drop_in_card(fitted, tmp_path):
    """The kit's INVx1_R netlist runs unchanged on the card; A->Y at 0.70 V, 25 C against BSIM-CMG."""
    pp = _params(fitted)
    c = card.write_card("tt", 25.0, pp, path=tmp_path / "acm_tt_25c.pm")
    corner = Corner("tt", 0.70, 25.0)
    cell = "INVx1_ASAP7_75t_R"
    grid = reduced_grid(cell, 2)
    bs = characterise_cell(cell, corner, JOBS, grid=grid)
    ac = characterise_cell(cell, corner, JOBS, grid=grid, models=ModelSet(c, card.compile_model()))
    rows = compare(cell, corner, "liberty", bs, ac, "")
    assert len(rows) == 4 * 4 and {r["table"] for r in rows} == {"cell_rise", "cell_fall", "rise_transition",
                                                                   "fall_transition"}
    err = np.array([abs(float(r["rel_err"])) for r in rows])
    assert err.max() <= PLAYBACK_BOUND, sorted(zip(err, [(r["table"], r["slew_ps"], r["load_ff"]) for r in rows]))[-3:]
    assert load_cell(cell).spice().count(" nmos_rvt l=") == 1


# measured by `make playback`: INVx1_ASAP7_75t_R at tt_0p70v_25c, worst 1.34 % over the full 7x7 grid and all four
# tables (reports/playback.md); the 2x2 corners of that grid lie inside it
PLAYBACK_BOUND = 0.015
