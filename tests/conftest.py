"""Shared fixtures: the kit, the default corner list, and an ngspice wrapper that counts runs."""
from __future__ import annotations

import os
import stat
from pathlib import Path

import pytest

from zapex.corners import load_corners
from zapex.kit import find_kit

CASES = Path(__file__).parent / "cases"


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
