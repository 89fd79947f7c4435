"""The devices stage writes only the rows that pass their held-out gate, and the gate holds over what is written.

Judging (zapex.devices.written.select) on the real tt rows of tests/cases/gates/: one row of several pushed just
past 5 % is left out while the others stay, just inside it stays, a fit that did not converge is left out; in
both orders of the rows. The check over the written files (check_written) on tests/cases/devices_written/ (two
rows fitted by ZAPEX on its own cut LUTs, made by tests/cases/make_devices_written.py), in a copy: it recomputes
each row's held-out error from the written parameters, fails on a row whose parameter was altered so that the
recomputed error is just past 5 % (its own error column untouched) and passes just inside, and fails on a card
whose model differs from its row. Lookups of a left-out row raise LeftOutError with the measured error.
"""
from __future__ import annotations

import csv
import math
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from zapex.devices import card, written
from zapex.devices.params import LeftOutError, acmx_row, device_params
from zapex.gates.catalogue import GATES

FIX = Path(__file__).parent / "cases" / "gates"
CASE = Path(__file__).parent / "cases" / "devices_written"
BOUND_PCT = 100 * GATES["devices.heldout_4pm"].limit
assert BOUND_PCT == 100 * GATES["devices.heldout_acmx"].limit == 5.0
JUST_PAST, JUST_INSIDE = BOUND_PCT * 1.002, BOUND_PCT * 0.998


def _fixture(name: str) -> list[dict]:
    with (FIX / name).open() as fh:
        return list(csv.DictReader(fh))


def _real_rows(name: str) -> list[dict]:
    """The real tt rows, every one brought within the bound (misses capped at 4.5 %) so only the planted row
    can be left out."""
    rows = _fixture(name)
    for r in rows:
        r["heldout_max_err_pct"] = str(min(float(r["heldout_max_err_pct"]), 0.9 * BOUND_PCT))
    return rows


JUDGES = {"4pm": ("params_tt.csv", written.judge_4pm), "acmx": ("params_acmx_tt.csv", written.judge_acmx)}


# ------------------------------------------------------------------ judge, then write what passes
@pytest.mark.parametrize("model", sorted(JUDGES))
@pytest.mark.parametrize("order", ["as_read", "reversed"])
def test_one_row_just_past_is_left_out_the_others_stay(model, order):
    name, judge_row = JUDGES[model]
    rows = _real_rows(name)
    assert len(rows) > 30
    planted = next(r for r in rows if r["device"] == "nmos_slvt" and float(r["temp_c"]) == 25.0)
    planted["heldout_max_err_pct"] = str(JUST_PAST)
    rows = rows if order == "as_read" else rows[::-1]
    keep, left = written.select(rows, judge_row)
    assert len(keep) == len(rows) - 1 and planted not in keep
    assert [lo.item for lo in left] == ["nmos_slvt 25 C"] and left[0].scope == "tt"
    assert left[0].gate == f"devices.heldout_{model}" and left[0].measured == pytest.approx(JUST_PAST / 100)
    assert left[0].shown() == f"{JUST_PAST:.2f} %"
    assert left[0].what == ("4PM row (params.csv)" if model == "4pm" else
                            "ACMX row (params_acmx.csv, card acm_tt_25c.pm)")
    assert [r["device"] + r["temp_c"] for r in keep] == [r["device"] + r["temp_c"] for r in rows if r is not planted]


@pytest.mark.parametrize("model", sorted(JUDGES))
@pytest.mark.parametrize("order", ["as_read", "reversed"])
def test_one_row_just_inside_stays(model, order):
    name, judge_row = JUDGES[model]
    rows = _real_rows(name)
    next(r for r in rows if r["device"] == "pmos_lvt" and float(r["temp_c"]) == -55.0)["heldout_max_err_pct"] = \
        str(JUST_INSIDE)
    rows = rows if order == "as_read" else rows[::-1]
    keep, left = written.select(rows, judge_row)
    assert left == [] and keep == rows


@pytest.mark.parametrize("model", sorted(JUDGES))
def test_a_fit_that_did_not_converge_is_left_out(model):
    name, judge_row = JUDGES[model]
    rows = _real_rows(name)
    stuck = next(r for r in rows if r["device"] == "pmos_rvt" and float(r["temp_c"]) == 85.0)
    stuck["fit_converged"] = "False"          # its error column still reads as a pass
    assert float(stuck["heldout_max_err_pct"]) < BOUND_PCT
    keep, left = written.select(rows, judge_row)
    assert len(keep) == len(rows) - 1 and [lo.item for lo in left] == ["pmos_rvt 85 C"]
    assert math.isnan(left[0].measured) and "did not converge" in left[0].cause
    nan = _real_rows(name)
    nan[-1]["heldout_max_err_pct"] = "nan"                                # converged, but no number: left out
    keep, left = written.select(nan, judge_row)
    assert len(keep) == len(nan) - 1 and len(left) == 1 and math.isnan(left[0].measured)


def test_the_item_names_an_extrapolated_row_and_its_cause():
    row = dict(device="nmos_slvt", process="ss", temp_c=-55.0, heldout_max_err_pct=5.27, fit_converged=True,
               worst_vgs_v=0.7, worst_vds_v=0.7, worst_region="strong inversion (q_S = 20), saturated")
    lo = written.judge_acmx(row)
    assert lo.item == "nmos_slvt -55 C (extrapolated)" and lo.scope == "ss"
    assert lo.what == "ACMX row (params_acmx.csv, card acm_ss_m55c.pm)"
    assert lo.cause == "worst held-out point VGS = 0.700 V, VDS = 0.700 V, strong inversion (q_S = 20), saturated"
    assert "5.27 %" in lo.line()


# ------------------------------------------------------------------ the check over what is written
def _copy(tmp: Path) -> Path:
    """A copy of the written case: params files, LUTs (the committed text turned into the stage's npz), and the
    card written by ZAPEX from the ACMX rows."""
    root = tmp / "devices"
    shutil.copytree(CASE, root)
    for p in (root / "lut").glob("*.csv"):
        _lut_npz(p)
        p.unlink()
    _write_card(root)
    return root


def _lut_npz(path: Path) -> Path:
    """The stage's npz (vgs, vds, id, id_floor, key) from a LUT written by tests/cases/make_devices_written.py."""
    head = dict(kv.split("=", 1) for kv in path.read_text().splitlines()[0].lstrip("# ").split())
    d = pd.read_csv(path, comment="#")
    vgs, vds = np.unique(d["vgs_v"].to_numpy()), np.unique(d["vds_v"].to_numpy())
    npz = path.with_suffix(".npz")
    np.savez_compressed(npz, vgs=vgs, vds=vds, id=d["id_a"].to_numpy().reshape(len(vgs), len(vds)),
                        id_floor=float(head["id_floor_a"]), key=head["key"])
    return npz


def _write_card(root: Path) -> Path:
    rows = pd.read_csv(root / written.PARAMS_ACMX)
    pp = {r.device: {k: float(getattr(r, k)) for k in written.acmx.ALL_PARAMS} for r in rows.itertuples()}
    for old in (root / "models").glob("acm_*.pm"):
        old.unlink()
    return card.write_card("tt", 25.0, pp, path=root / "models" / "acm_tt_25c.pm")


def _figs(root: Path, processes=("tt",)) -> dict[str, object]:
    figs, _ = written.check_written(root, processes)
    return {f.gate.name: f for f in figs}


def test_the_unaltered_copy_passes_and_recomputes_each_rows_own_error(tmp_path):
    root = _copy(tmp_path)
    figs, rec = written.check_written(root, ("tt",))
    f = {x.gate.name: x for x in figs}
    assert set(f) == {"devices.heldout_4pm", "devices.heldout_acmx"}
    assert f["devices.heldout_4pm"].passed and f["devices.heldout_acmx"].passed, [x.detail for x in f.values()]
    assert (root / written.WRITTEN_CHECK).is_file()
    rows = rec[rec.model != "card"]
    assert len(rows) == 4 and (rows.problems == "").all()
    # the same held-out points as the fit: the recomputed worst equals the fit's own column, up to the 9 digits the
    # parameters are written with (1e-7 of ID, i.e. 1e-5 % points; another held-out draw moves it by ~0.1 %)
    assert np.allclose(rows.recomputed_pct, rows.stated_pct, rtol=0, atol=1e-5)
    assert not np.allclose(rows.recomputed_pct, rows.stated_pct, rtol=0, atol=1e-9)   # recomputed, not copied
    assert f["devices.heldout_4pm"].measured == pytest.approx(rows[rows.model == "4pm"].recomputed_pct.max() / 100)
    cards = rec[rec.model == "card"]
    assert len(cards) == 2 and (cards.problems == "").all()


def _shift_to(row: dict, model: str, lut, target_pct: float) -> dict:
    """The row with VT0 moved (bisection) so that its held-out worst error, recomputed, is target_pct."""
    col = "vt0_v" if model == "4pm" else "vt0"

    def err(dv: float) -> float:
        r = dict(row, **{col: float(row[col]) + dv})
        h = (written.heldout_4pm(lut, written.params_4pm(r), written.domain_of(r)) if model == "4pm"
             else written.heldout_acmx(lut, written.params_acmx(r)))
        return h.worst_pct
    lo, hi = 0.0, 1e-3
    while err(hi) < target_pct:
        hi *= 2
    for _ in range(80):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if err(mid) < target_pct else (lo, mid)
    return dict(row, **{col: float(row[col]) + (lo + hi) / 2})


@pytest.mark.parametrize("model", ["4pm", "acmx"])
@pytest.mark.parametrize("which", [0, 1])        # the first or the second written row: both orders of the worst
@pytest.mark.parametrize("target", [JUST_PAST, JUST_INSIDE])
def test_a_planted_miss_in_a_written_file_fails_the_figure(tmp_path, model, which, target):
    root = _copy(tmp_path)
    path = root / (written.PARAMS_4PM if model == "4pm" else written.PARAMS_ACMX)
    df = pd.read_csv(path)
    rows = df.to_dict("records")
    lut, why = written.read_lut(rows[which]["device"], "tt", 25.0, root / "lut")
    assert lut is not None, why
    stated = float(rows[which]["heldout_max_err_pct"])
    rows[which] = _shift_to(rows[which], model, lut, target)
    out = pd.DataFrame(rows, columns=df.columns)
    out.to_csv(path, index=False, float_format="%.9g")       # the row's own error column is left as it was
    assert float(pd.read_csv(path).heldout_max_err_pct.iloc[which]) == pytest.approx(stated)
    if model == "acmx":
        _write_card(root)                                      # the card written from the same rows
    f = _figs(root)[f"devices.heldout_{model}"]
    assert f.measured * 100 == pytest.approx(target, rel=1e-4)
    assert f.passed is (target < BOUND_PCT), f.detail
    assert rows[which]["device"] in f.detail


@pytest.mark.parametrize("which", ["nmos_rvt", "pmos_rvt"])
def test_a_card_whose_model_differs_from_its_row_fails(tmp_path, which):
    root = _copy(tmp_path)
    assert _figs(root)["devices.heldout_acmx"].passed
    c = root / "models" / "acm_tt_25c.pm"
    lines = c.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith(f".model {which} "))
    tok = lines[k].split()
    j = next(i for i, t in enumerate(tok) if t.startswith("theta="))
    v = float(tok[j].split("=")[1])
    tok[j] = f"theta={v * (1 + 1e-7):.9g}"                    # a change in the last digits written
    assert tok[j] != lines[k].split()[j]
    lines[k] = " ".join(tok)
    c.write_text("\n".join(lines) + "\n")
    f = _figs(root)["devices.heldout_acmx"]
    assert not f.passed and math.isnan(f.measured) and f"{which}: theta" in f.detail


def test_a_card_model_without_its_row_and_a_row_off_its_card_fail(tmp_path):
    root = _copy(tmp_path)
    px = pd.read_csv(root / written.PARAMS_ACMX)
    px[px.device != "pmos_rvt"].to_csv(root / written.PARAMS_ACMX, index=False, float_format="%.9g")
    f = _figs(root)["devices.heldout_acmx"]           # the card still carries pmos_rvt
    assert not f.passed and "pmos_rvt: no written ACMX row" in f.detail
    _write_card(root)
    assert _figs(root)["devices.heldout_acmx"].passed
    px.to_csv(root / written.PARAMS_ACMX, index=False, float_format="%.9g")   # the row back, the card without it
    f = _figs(root)["devices.heldout_acmx"]
    assert not f.passed and "not on its card" in f.detail


def test_a_missing_or_foreign_lut_fails(tmp_path):
    root = _copy(tmp_path)
    (root / "lut" / "pmos_rvt_tt_25c.npz").unlink()
    f = _figs(root)
    assert not f["devices.heldout_4pm"].passed and not f["devices.heldout_acmx"].passed
    assert "LUT pmos_rvt_tt_25c.npz missing" in f["devices.heldout_4pm"].detail
    root = _copy(tmp_path / "b")
    shutil.copy(root / "lut" / "nmos_rvt_tt_25c.npz", root / "lut" / "pmos_rvt_tt_25c.npz")   # another run's LUT
    f = _figs(root)
    assert not f["devices.heldout_4pm"].passed and "fitted on" in f["devices.heldout_4pm"].detail


def test_nothing_written_gives_no_figure_and_a_stray_process_fails(tmp_path):
    root = _copy(tmp_path)
    for name in (written.PARAMS_4PM, written.PARAMS_ACMX):
        pd.read_csv(root / name).iloc[:0].to_csv(root / name, index=False)
    (root / "models" / "acm_tt_25c.pm").unlink()
    assert _figs(root) == {}                             # an empty set never measures a pass
    root = _copy(tmp_path / "b")
    f, _ = written.check_written(root, ("ss",))            # rows and a card of a process the list does not name
    assert f and not any(x.passed for x in f)


# ------------------------------------------------------------------ lookups of a row left out
def test_lookups_of_a_left_out_row_raise_left_out_error(tmp_path, monkeypatch):
    root = _copy(tmp_path)
    (root / "candidates").mkdir()
    px = pd.read_csv(root / written.PARAMS_ACMX)
    cand = px.copy()
    cand.loc[cand.device == "nmos_rvt", "heldout_max_err_pct"] = 5.27
    cand.to_csv(root / "candidates" / written.PARAMS_ACMX, index=False, float_format="%.9g")
    px[px.device != "nmos_rvt"].to_csv(root / written.PARAMS_ACMX, index=False, float_format="%.9g")
    _write_card(root)
    monkeypatch.setenv("ZAPEX_OUT", str(tmp_path))
    with pytest.raises(LeftOutError) as e:
        acmx_row("nmos_rvt", "tt", 25.0)
    assert e.value.devices == ("nmos_rvt",) and e.value.process == "tt" and e.value.temp_c == 25.0
    assert "nmos_rvt at tt 25 C left out of params_acmx.csv: ACMX held-out, worst 5.27 % (<= 5.00 %)" in str(e.value)
    assert acmx_row("pmos_rvt", "tt", 25.0)["device"] == "pmos_rvt"
    with pytest.raises(LeftOutError) as e:
        card.model_set("tt", 25.0, ("nmos_rvt", "pmos_rvt"))
    assert "nmos_rvt at tt 25 C left out of the card acm_tt_25c.pm: ACMX held-out, worst 5.27 %" in str(e.value)
    (root / "models" / "acm_tt_25c.pm").unlink()
    with pytest.raises(LeftOutError, match="not written"):
        card.model_set("tt", 25.0, ("pmos_rvt",))
    p4 = pd.read_csv(root / written.PARAMS_4PM)
    c4 = p4.assign(fit_converged=p4.device != "pmos_rvt")
    write_cand = root / "candidates" / written.PARAMS_4PM
    c4.to_csv(write_cand, index=False, float_format="%.9g")
    with pytest.raises(LeftOutError, match="pmos_rvt at tt 25 C left out of params.csv: .*did not converge"):
        device_params(p4[p4.device != "pmos_rvt"], "pmos_rvt", 25.0, "tt")
    assert device_params(p4, "nmos_rvt", 25.0)["vt0"] == pytest.approx(float(p4.vt0_v.iloc[0]))
