"""Pure-Python results cached by their inputs (zapex.sim.memo), and failures remembered by deck."""
from __future__ import annotations

import pytest

from zapex.corners import parse_corners
from zapex.sim import SimulationError, cache, memo
from zapex.sim.runner import Job, run_job

from conftest import CASES, starts

LIST = "process = tt\nflavours = R\ntemps_c = 25\nvdd_v = 0.70\nliberty = tt_0p70v_25c\n"


@pytest.fixture
def fresh(tmp_path, monkeypatch):
    monkeypatch.setenv("ZAPEX_OUT", str(tmp_path / "out"))
    monkeypatch.setattr(memo, "REPORTS_DIR", tmp_path / "reports")
    return tmp_path


def test_memo_value_computed_once(fresh):
    calls = []
    f = lambda: calls.append(1) or {"x": 2}
    assert memo.memo("t", "k1", f) == {"x": 2} and memo.memo("t", "k1", f) == {"x": 2}
    assert len(calls) == 1
    memo.memo_path("t", "k1").write_bytes(b"truncated")   # a damaged entry is recomputed, not trusted
    assert memo.memo("t", "k1", f) == {"x": 2} and len(calls) == 2


def test_stage_skipped_only_when_inputs_and_outputs_unchanged(fresh):
    out = fresh / "out" / "stage" / "a.txt"
    runs = []

    def compute(text="1"):
        runs.append(1)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)

    a, b = parse_corners(LIST), parse_corners(LIST.replace("0.70\n", "0.70 0.30\n"))
    up, down = memo.Stage("up"), memo.Stage("down", ("up",))
    assert up.run(a, compute) and not up.run(a, compute) and len(runs) == 1
    assert up.run(b, compute) and len(runs) == 2           # another corner list
    assert not up.run(b, compute)
    out.write_text("edited")                                  # an output changed by hand
    assert up.run(b, compute) and out.read_text() == "1"
    log = fresh / "out" / "stage" / "down.txt"
    assert down.run(b, lambda: log.write_text("d")) and not down.run(b, lambda: log.write_text("d"))
    out.write_text("x")                                       # upstream output damaged: it runs again and
    assert up.run(b, lambda: compute("2"))                    # writes another result ...
    assert down.run(b, lambda: log.write_text("d"))           # ... so the downstream stage runs again


def test_reproducible_failure_is_remembered(kit, fresh, counting_ngspice):
    deck = (CASES / "nonconvergent.sp").read_text()
    with pytest.raises(SimulationError, match="timestep too small"):
        run_job(Job(deck, (), "planted non-convergence", keep_raw=True))
    n = starts(counting_ngspice)
    with pytest.raises(SimulationError, match="remembered failure"):
        run_job(Job(deck, (), "planted non-convergence", keep_raw=True))
    assert starts(counting_ngspice) == n, "a remembered failure starts no ngspice"
    assert cache.lookup(Job(deck, (), "x", keep_raw=True).key) is None
