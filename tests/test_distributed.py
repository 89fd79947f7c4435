"""Decks on a dask distributed cluster (local worker processes): same tables as -j1, one shared cache."""
from __future__ import annotations

import numpy as np
import pytest

from zapex.cells.characterise import TABLES, characterise_cell
from zapex.corners import parse_corner_name
from zapex.liberty.stage import reduced_grid
from zapex.sim import runner
from zapex.sim.executors import ExecutorError, make_executor

from conftest import starts

import distributed   # the test extra (pyproject `test`): a missing package is an error, not a skip
CELL = "NAND2xp33_ASAP7_75t_R"
NOM = parse_corner_name("tt_0p70v_25c")


def _tables(res):
    return {(a.arc.tag, k): a.tables[k] for a in res.arcs for k in TABLES}


def test_dask_executor_same_tables_shared_cache(tmp_path, monkeypatch, counting_ngspice):
    grid = reduced_grid(CELL, 2)
    monkeypatch.setenv("ZAPEX_OUT", str(tmp_path / "shared"))
    # worker processes start after the environment is set, so they use the same cache folder
    with distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) as cluster:
        executor, client = make_executor(cluster.scheduler_address.replace("tcp://", "dask://"))
        runner.use_executor(executor)
        try:
            on_dask = characterise_cell(CELL, NOM, 2, grid=grid)
        finally:
            runner.use_executor(None)
            client.close()
    n_dask = starts(counting_ngspice)
    assert n_dask >= 2 * 4, "the workers must have run the decks"
    # the same tables, bit for bit, from a fresh -j1 run in another cache
    monkeypatch.setenv("ZAPEX_OUT", str(tmp_path / "local"))
    local = characterise_cell(CELL, NOM, 1, grid=grid)
    a, b = _tables(on_dask), _tables(local)
    assert a.keys() == b.keys()
    assert all(np.array_equal(a[k], b[k]) for k in a), "dask and -j1 tables differ"
    # the shared cache: a local run over the workers' cache starts no ngspice
    monkeypatch.setenv("ZAPEX_OUT", str(tmp_path / "shared"))
    n0 = starts(counting_ngspice)
    again = characterise_cell(CELL, NOM, 2, grid=grid)
    assert starts(counting_ngspice) == n0
    assert all(np.array_equal(_tables(again)[k], a[k]) for k in a)


def test_executor_url_errors():
    with pytest.raises(ExecutorError, match="dask://host:port"):
        make_executor("ray://x:1")
    with pytest.raises(ExecutorError, match="no dask scheduler"):
        make_executor("dask://127.0.0.1:9", timeout_s=2)
