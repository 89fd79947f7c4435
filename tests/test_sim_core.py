"""Simulation core: raw reader against spicelib, cache behaviour, failure reports, -j1 == -jN."""
from __future__ import annotations

import shutil
from pathlib import Path

import numpy as np
import pytest

from zapex.sim import Job, RawFileError, SimulationError, read_raw, render_deck, run_job, run_jobs
from zapex.sim import cache
from zapex.cells.netlist import load_cell, write_netlist

from conftest import CASES, starts


@pytest.fixture
def fresh_out(tmp_path, monkeypatch):
    """An empty out/ so that nothing comes from an earlier cache."""
    d = tmp_path / "out"
    monkeypatch.setenv("ZAPEX_OUT", str(d))
    return d


def dc_job(kit, card=None, device="nmos_rvt", temp_c=25, step=0.05) -> Job:
    card = card or kit.model_card("tt")
    sign = -1 if device.startswith("pmos") else 1
    deck = render_deck("dc_sweep.sp", device=device, nfin=1, l="20n", temp_c=temp_c, process="tt",
                       model_card=card, vgs_stop=sign * 0.7, vgs_step=sign * step,
                       vds_stop=sign * 0.7, vds_step=sign * step)
    return Job(deck, (card,), f"dc {device} {temp_c}C", osdi=kit.osdi)


def ac_job(kit) -> Job:
    card = kit.model_card("tt")
    deck = render_deck("cv_bias.sp", title="Cgg nmos_rvt", model_card=card, netlist_include="", temp_c=25,
                       circuit="N1 d g 0 0 nmos_rvt l=20n nfin=1\nVg g 0 dc 0 ac 1\nVd d 0 0.05",
                       bias_list="0 0.2 0.4", bias_source="Vg", freq_hz=1e6, saves="v(g) i(vg) i(vd)")
    return Job(deck, (card,), "ac Cgg nmos_rvt", osdi=kit.osdi)


def tran_job(kit, slew=20e-12, c_load=1e-15, vdd=0.7, keep_raw=False) -> Job:
    card = kit.model_card("tt")
    net = write_netlist(load_cell("INVx1_ASAP7_75t_R"))
    r1 = slew / 0.8
    deck = render_deck("tran_arc.sp", cell="INVx1_ASAP7_75t_R", pin="A", out="Y", vdd=vdd, temp_c=25,
                       slew=slew, c_load=c_load, model_card=card, netlist=net, reltol=1e-4, v0=0, v1=vdd,
                       t1=10e-12, t1e=10e-12 + r1, t2=300e-12, t2e=300e-12 + r1, side_sources="",
                       ports="A VDD VSS Y", tstep=1e-12, tstop=600e-12, vmid=vdd / 2,
                       in_edge1="rise", out_edge1="fall", in_edge2="fall", out_edge2="rise",
                       vfrom_1=0.9 * vdd, vto_1=0.1 * vdd, vfrom_2=0.1 * vdd, vto_2=0.9 * vdd)
    if keep_raw:  # a raw-writing variant for the reader test: same circuit, no .measure
        deck = "\n".join(ln for ln in deck.splitlines() if not ln.startswith(".measure"))
        return Job(deck, (card, net), "tran INVx1 raw", osdi=kit.osdi)
    return Job(deck, (card, net), f"tran INVx1 {slew} {c_load}", osdi=kit.osdi,
               measures=("delay1", "slew1", "delay2", "slew2"), keep_raw=False)


# --- raw-file reader -------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["dc", "ac", "tran"])
def test_raw_reader_matches_spicelib(kit, kind):
    from spicelib import RawRead

    job = {"dc": dc_job, "ac": ac_job, "tran": lambda k: tran_job(k, keep_raw=True)}[kind](kit)
    res = run_job(job)
    ours = read_raw(res.dir / "out.raw")
    theirs = RawRead(str(res.dir / "out.raw"), verbose=False)
    assert len(ours.plots) == (3 if kind == "ac" else 1)
    p = ours.plots[-1]   # spicelib reads the last plot of a multi-plot file? compare what both expose
    names = [n for n in theirs.get_trace_names()]
    assert len(names) == len(ours.plots[0].names)
    first = ours.plots[0]
    for i, name in enumerate(first.names):
        ref = np.asarray(theirs.get_trace(names[i]).get_wave(0))
        got = first.data[:, i]
        if kind != "ac":
            assert got.shape == ref.shape
        np.testing.assert_allclose(got if kind != "ac" else got[: ref.size], ref[: got.size], rtol=0, atol=0)
    assert p.is_complex == (kind == "ac")
    if kind == "dc":   # 15 x 15 nested sweep, VGS inner
        assert first.data.shape[0] == 15 * 15
        assert np.all(np.abs(first["i(vd)"]) >= 0) and abs(first["i(vd)"][-1]) > 1e-6


def test_truncated_raw_is_an_error(kit, tmp_path):
    res = run_job(dc_job(kit))
    data = (res.dir / "out.raw").read_bytes()
    bad = tmp_path / "cut.raw"
    bad.write_bytes(data[: len(data) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(bad)
    bad.write_bytes(data[:200])
    with pytest.raises(RawFileError, match="Binary"):
        read_raw(bad)
    bad.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(bad)


# --- cache -----------------------------------------------------------------------------------

def test_cache_hit_starts_no_ngspice(kit, fresh_out, counting_ngspice):
    jobs = [dc_job(kit, device=d) for d in ("nmos_rvt", "pmos_lvt")]
    first = run_jobs(jobs, 2)
    n1 = starts(counting_ngspice)
    assert n1 == 2
    second = run_jobs(jobs, 2)
    assert starts(counting_ngspice) == n1, "a cache hit must not start ngspice"
    assert all(r.cached for r in second) and not any(r.cached for r in first)
    np.testing.assert_array_equal(first[0].raw.plots[0].data, second[0].raw.plots[0].data)


def test_cache_invalidated_when_model_changes(kit, fresh_out, tmp_path, counting_ngspice):
    card = tmp_path / "7nm_TT_modified.pm"
    shutil.copy(kit.model_card("tt"), card)
    a = run_job(dc_job(kit, card=card))
    assert run_job(dc_job(kit, card=card)).cached
    text = card.read_text()
    # change one physical parameter of nmos_rvt (phig: work function) in the generated copy
    i = text.index(".model nmos_rvt")
    j = text.index("phig", i)
    k = text.index("\n", j)
    line = text[j:k].split()
    new = text[:j] + text[j:k].replace(line[2], f"{float(line[2]) + 0.02:.3f}", 1) + text[k:]
    card.write_text(new)
    b = run_job(dc_job(kit, card=card))
    assert not b.cached and b.key != a.key
    assert starts(counting_ngspice) == 2
    ia, ib = np.abs(a.raw.plots[0]["i(vd)"]), np.abs(b.raw.plots[0]["i(vd)"])
    assert np.max(np.abs(ib - ia) / np.maximum(ia, 1e-15)) > 0.05, "the changed card must change the current"


def test_interrupted_entry_is_not_read(kit, fresh_out, counting_ngspice):
    job = dc_job(kit)
    d = cache.entry_dir(job.key)
    d.mkdir(parents=True)
    (d / "deck.sp").write_text(job.deck)          # an entry without meas.json: run was interrupted
    assert cache.lookup(job.key) is None
    res = run_job(job)
    assert not res.cached and starts(counting_ngspice) == 1


# --- failures --------------------------------------------------------------------------------

def test_nonconvergent_deck_is_reported(kit, fresh_out):
    deck = (CASES / "nonconvergent.sp").read_text()
    with pytest.raises(SimulationError) as exc:
        run_job(Job(deck, (), "planted non-convergence tt_0p70v_25c", keep_raw=True))
    e = exc.value
    assert "timestep too small" in e.reason
    assert "tt_0p70v_25c" in str(e) and "Timestep too small" in e.log_tail
    assert e.deck_path.is_file() and e.deck_path.read_text() == deck
    assert cache.lookup(Job(deck, (), "x", keep_raw=True).key) is None, "a failed run is never cached"


def test_missing_model_is_reported(kit, fresh_out):
    card = kit.model_card("tt")
    deck = (CASES / "missing_model.sp").read_text().replace("{{model_card}}", str(card))
    with pytest.raises(SimulationError) as exc:
        run_job(Job(deck, (card,), "planted missing model", osdi=kit.osdi))
    assert "missing model" in exc.value.reason and "nmos_xvt" in exc.value.log_tail


def test_failed_measure_is_reported(kit, fresh_out):
    # stop the transient before the second edge: .measure delay2 cannot be found
    job = tran_job(kit)
    deck = job.deck.replace(".tran 1e-12 6e-10", ".tran 1e-12 1.5e-10")
    assert deck != job.deck
    with pytest.raises(SimulationError, match="measure failed: .*delay2"):
        run_job(Job(deck, job.includes, "short tran", osdi=kit.osdi, measures=job.measures, keep_raw=False))


# --- parallel runs ---------------------------------------------------------------------------

def test_parallel_results_identical(kit, tmp_path, monkeypatch):
    jobs = [tran_job(kit, slew=s, c_load=c) for s in (10e-12, 40e-12) for c in (0.5e-15, 2e-15, 8e-15)]
    jobs += [dc_job(kit, device="pmos_slvt", temp_c=-55)]
    out = {}
    for n in (1, 4):
        monkeypatch.setenv("ZAPEX_OUT", str(tmp_path / f"j{n}"))
        res = run_jobs(jobs, n)
        assert not any(r.cached for r in res)
        out[n] = res
    for a, b in zip(out[1], out[4]):
        assert a.key == b.key
        assert a.measures == b.measures
    np.testing.assert_array_equal(out[1][-1].raw.plots[0].data, out[4][-1].raw.plots[0].data)
    d = out[1][0].measures
    assert 1e-12 < d["delay1"] < 50e-12 and 1e-12 < d["slew2"] < 50e-12


def test_relative_out_folder_is_made_absolute(tmp_path, monkeypatch):
    """A relative $ZAPEX_OUT (`make gcd` sets out/gcd) resolves from the working folder: decks include files under it
    from their own run folders, where a relative path misses."""
    from zapex.sim.cache import out_dir
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("ZAPEX_OUT", "out/x")
    assert out_dir() == tmp_path.resolve() / "out" / "x"
    monkeypatch.setenv("ZAPEX_OUT", str(tmp_path / "abs"))
    assert out_dir() == (tmp_path / "abs").resolve()
