"""Shared fixtures: the kit, the default corner list, and an ngspice wrapper that counts runs."""
from __future__ import annotations

import dataclasses
import os
import stat
import sys
from pathlib import Path

import pytest

from zapex.corners import load_corners
from zapex.kit import find_kit
from zapex.sim.runner import default_jobs

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))   # the planted-fault generators there (liberty_faults, ...) for every test module


@pytest.fixture(scope="session")
def kit():
    return find_kit()


@pytest.fixture(scope="session")
def corners():
    return load_corners()


@pytest.fixture
def counting_ngspice(tmp_path, monkeypatch):
    """Point ZAPEX at a wrapper that logs every ngspice start; returns the log path."""
    from zapex.sim import runner

    real = runner.ngspice_bin()
    log = tmp_path / "ngspice_starts.log"
    wrapper = tmp_path / "ngspice"
    wrapper.write_text(f'#!/bin/sh\necho "$@" >> {log}\nexec {real} "$@"\n')
    wrapper.chmod(wrapper.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("ZAPEX_NGSPICE", str(wrapper))
    log.touch()
    return log


def starts(log: Path) -> int:
    """ngspice simulation starts recorded by the counting wrapper (version probes excluded)."""
    return sum(1 for ln in log.read_text().splitlines() if ln.strip() != "-v")


@pytest.fixture(scope="session")
def acmx_r25(corners):
    """ACMX of nmos_rvt and pmos_rvt at 25 C by the device stage's own steps (4PM start on the flavour's domain,
    term ladder, C-V fit): {device: fit_one result}. Shared by the model, playback and prediction tests."""
    from zapex.devices import extended
    from zapex.devices.stage import characterise
    out, fails = characterise([("nmos_rvt", "R"), ("pmos_rvt", "R")], [25.0], "tt", 2, keep_runs=True,
                              domain_temps=list(corners.temps_c))
    assert not fails, fails
    from concurrent.futures import ProcessPoolExecutor
    ds = []
    for o in out:
        r = o["row"]
        res = extended.run_jobs(extended.cv_jobs(r["device"], 25.0), 2)
        ds.append(extended.DeviceFit(o["runs"].lut, dict(vt0=r["vt0_v"], i_s=r["i_s_a"], n=r["n"], sigma=r["sigma"]),
                                     extended.cv_data(res), o["runs"].floor, r["flavour"], ()))
    with ProcessPoolExecutor(max_workers=2) as ex:
        return {d.lut.device: f for d, f in zip(ds, ex.map(extended.fit_one, ds))}


CORNERS = ("tt_0p70v_25c", "tt_0p30v_25c")
GRID_POINTS = 3   # sub-grid per index axis when the tests must build the libraries themselves
FLOP_GRID_POINTS = 1   # the flop's tables on one entry each (8 bisections per corner) in that case
CI_FLOP = "DFFHQNx1_ASAP7_75t_R"   # the one flop the tests build (make lib builds the corner list's flops)


@pytest.fixture(scope="session")
def merged_libs() -> dict[str, Path]:
    """The candidate merges zapex_<corner>.lib for CORNERS (every cell as measured, before the judges: the tools
    and the replay must read and time them whatever the judges later leave out), written afresh by
    `zapex.liberty.stage.build` on a fixed sample (a 3x3 sub-grid of each cell's index grid, one flop on a one-entry
    grid; the plain netlists, the quick sample: the extracted ones are characterised in tests/test_extracted.py)
    under out/tools_test (its own ZAPEX_OUT and cache: never what a run left in out/lib, which never holds a
    reduced library)."""
    from zapex.cells.netlist import use_netlists
    from zapex.corners import parse_corner_name
    from zapex.liberty.writer import candidate_lib_path
    cl = load_corners()
    wanted = tuple(c for c in cl.liberty if c.name in CORNERS)
    assert [c.name for c in wanted] == list(CORNERS), "default corner list lacks the issue's Liberty corners"
    from zapex.cells.kind import cell_kind
    from zapex.liberty import stage   # characterises the seven cells and one flop
    from zapex.sim.cache import out_dir
    sub = out_dir() / "tools_test"
    old = os.environ.get("ZAPEX_OUT")
    os.environ["ZAPEX_OUT"] = str(sub)
    before = use_netlists("plain")
    try:
        cells = tuple(c for c in cl.cells if cell_kind(c) == "combinational") + (CI_FLOP,)
        stage.build(dataclasses.replace(cl, liberty=wanted, cells=cells), default_jobs(),
                    grid_points={"combinational": GRID_POINTS, "flip_flop": FLOP_GRID_POINTS})
        libs = {c: candidate_lib_path(parse_corner_name(c)) for c in CORNERS}
    finally:
        use_netlists(before)
        if old is None:
            del os.environ["ZAPEX_OUT"]
        else:
            os.environ["ZAPEX_OUT"] = old
    return libs
