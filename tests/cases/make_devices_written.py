"""Build tests/cases/devices_written/: two small written device rows with their LUTs, made by ZAPEX itself.

nmos_rvt and pmos_rvt at tt, 25 C: the device stage's own runs (LUT, gm/ID sweep, current floor, C-V; the 4PM domain
of flavour R from the floors of every temperature of corners/default.corners), the LUT cut to every 7th grid point
(35 mV steps, 21 x 21, so the case stays a few kB), then the stage's own fits on that cut LUT: the 4PM
(zapex.devices.fit.fit_4pm, seed 1) and ACMX (zapex.devices.extended.fit_one: term ladder and C-V fit). The rows
are written as the stage writes them (params.csv, params_acmx.csv) and the cut LUTs as text (write_lut_csv: the
stage's npz values, with the resolution floor and the run's key).

Regenerate: `.venv/bin/python tests/cases/make_devices_written.py` (ngspice runs come from the cache when present).
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

import numpy as np
import pandas as pd

from zapex.corners import load_corners
from zapex.devices import extended, fit, written
from zapex.devices.lut import Lut, lut_paths
from zapex.devices.params import write_params
from zapex.devices.stage import characterise

HERE = Path(__file__).parent / "devices_written"


def write_lut_csv(path: Path, vgs, vds, id_a, id_floor: float, key: str) -> None:
    """A cut LUT as text (the stage's npz is a binary the repository does not hold): one row per (VGS, VDS) point;
    the resolution floor and the run's key in the first line. tests/test_devices_written.py turns it back into the
    stage's npz in its copy of the case."""
    lines = [f"# id_floor_a={id_floor!r} key={key}", "vgs_v,vds_v,id_a"]
    lines += [f"{g!r},{d!r},{float(id_a[i, j])!r}" for i, g in enumerate(vgs.tolist()) for j, d in enumerate(vds.tolist())]
    path.write_text("\n".join(lines) + "\n")
EVERY = 7          # 5 mV x 7 = 35 mV
JOBS = 2


def cut(lut: Lut) -> Lut:
    """Every EVERY-th grid point of a LUT (same run, same resolution floor)."""
    return dataclasses.replace(lut, vgs=lut.vgs[::EVERY], vds=lut.vds[::EVERY], id=lut.id[::EVERY, ::EVERY],
                               gm_id=lut.gm_id[::EVERY, ::EVERY])


def main() -> None:
    cl = load_corners()
    out, fails = characterise([("nmos_rvt", "R"), ("pmos_rvt", "R")], [25.0], "tt", JOBS, keep_runs=True,
                              domain_temps=list(cl.temps_c))
    assert not fails, fails
    rows4, rowsx = [], []
    (HERE / "lut").mkdir(parents=True, exist_ok=True)
    for o in out:
        r, lut = dict(o["row"]), cut(o["runs"].lut)
        dom = written.domain_of(r)
        f = fit.fit_4pm(lut, dom, dict(vt0=r["vt0_v"], i_s=r["i_s_a"], n=r["n"], sigma=r["sigma"]))
        assert f.success, (r["device"], f.message)
        r.update(vt0_v=f.vt0, i_s_a=f.i_s, n=f.n, sigma=f.sigma, heldout_max_err_pct=f.heldout_max_err_pct,
                 heldout_median_err_pct=f.heldout_median_err_pct, domain_max_err_pct=f.domain_max_err_pct,
                 domain_meets_bound=fit._ok(f), fit_converged=f.success, fit_nfev=f.nfev,
                 **written.cause_4pm(lut, f.params, dom))
        rows4.append(r)
        cv = extended.run_jobs(extended.cv_jobs(r["device"], 25.0, "tt"), JOBS)
        d = extended.DeviceFit(lut, f.params, extended.cv_data(cv), o["runs"].floor, r["flavour"],
                               tuple(x.key for x in cv))
        rowsx.append(extended.fit_one(d)["row"])
        npz, _ = lut_paths(lut.device, "tt", 25.0, HERE / "lut")
        write_lut_csv(npz.with_suffix(".csv"), lut.vgs, lut.vds, lut.id, float(lut.id_floor), str(lut.key))
    write_params(pd.DataFrame(rows4), HERE / written.PARAMS_4PM)
    pd.DataFrame(rowsx).to_csv(HERE / written.PARAMS_ACMX, index=False, float_format="%.9g")
    for r4, rx in zip(rows4, rowsx):
        print(f"{r4['device']}: 4PM held-out {r4['heldout_max_err_pct']:.3f} % ({r4['n_heldout']} points), "
              f"ACMX held-out {rx['heldout_max_err_pct']:.3f} % ({rx['n_heldout']} points)")


if __name__ == "__main__":
    main()
