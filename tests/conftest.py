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
