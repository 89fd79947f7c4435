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
