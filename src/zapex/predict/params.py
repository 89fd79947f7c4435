"""Device parameters for the prediction: the device stage's fitted tables, or a small own extraction.

`stage_params` reads `out/devices/params_acmx.csv` (the extended model over 0..0.70 V, `make devices`;
model="4pm" reads the 4PM's `params.csv`); `quick_params` runs one
coarse DC sweep per device and refines the 4PM with the device stage's `fit_4pm` over
|VGS|, |VDS| in [0, vmax] (used by tests on a clean clone). Both return per-fin parameters.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

Params = dict[str, dict[str, float]]


@dataclass(frozen=True)
class ParamSet:
    params: Params               # model -> {vt0, i_s, n, sigma}
    keys: dict[str, str]         # model -> provenance (cache key or params.csv cache_key)
    source: str


def stage_params(devices: tuple[str, ...], temp_c: float, process: str = "tt", model: str = "acmx") -> ParamSet:
    """Per-fin parameters from the device stage's tables (raises if `make devices` has not run)."""
    if model == "acmx":
        return acmx_params(devices, temp_c, process)
    from ..devices.params import device_params, load_params   # lazy: issue-3 module
    df = load_params()
    df = df[df["process"] == process] if "process" in df.columns else df
    out, keys = {}, {}
    for d in devices:
        p = device_params(df, d, temp_c)
        out[d] = {k: float(p[k]) for k in ("vt0", "i_s", "n", "sigma")}
        row = df[(df["device"] == d) & (np.isclose(df["temp_c"].astype(float), temp_c))]
        keys[d] = str(row["cache_key"].iloc[0]) if "cache_key" in df.columns and len(row) else "params.csv"
    return ParamSet(out, keys, "out/devices/params.csv")


def acmx_params(devices: tuple[str, ...], temp_c: float, process: str = "tt") -> ParamSet:
    """Extended-model parameters per fin from out/devices/params_acmx.csv."""
    from ..devices.acmx import CURRENT_PARAMS
    from ..devices.params import LeftOutError, ParamsError, acmx_row
    out, keys, gone = {}, {}, {}
    for d in devices:
        try:
            row = acmx_row(d, process, temp_c)      # LeftOutError (with its measured error) when left out
        except LeftOutError as exc:
            gone.update(exc.reasons)
            continue
        if not bool(row["fit_converged"]):
            raise ParamsError(f"{d} {process} {temp_c:g} C: the extended-model fit did not converge")
        out[d] = {k: float(row[k]) for k in CURRENT_PARAMS}
        keys[d] = str(row["cache_key"])
    if gone:      # every device the caller needs that was left out, in one error
        raise LeftOutError(process, temp_c, "acmx", gone, where="params_acmx.csv")
    return ParamSet(out, keys, "out/devices/params_acmx.csv")


def quick_params(devices: tuple[str, ...], temp_c: float, vmax: float, process: str = "tt",
                 jobs: int = 2) -> ParamSet:
    """Own small extraction: DC sweep (25 mV grid up to vmax) and 4PM fit over that domain."""
    from ..devices.fit import Domain, fit_4pm          # lazy: issue-3 module
    from ..devices.lut import lut_from_result, lut_job
    from ..kit import find_kit
    from ..sim import run_jobs
    kit = find_kit()
    step = 0.01 if vmax <= 0.35 else 0.025
    jl = [lut_job(kit, d, temp_c, process, step_v=step, vmax_v=vmax) for d in devices]
    res = run_jobs(jl, jobs)
    out, keys = {}, {}
    for d, j, r in zip(devices, jl, res):
        lut = lut_from_result(r, j, d, process, temp_c)
        k = int(np.argmin(abs(lut.vds - vmax / 2)))
        i_mid = float(np.interp(vmax / 2, lut.vgs, lut.id[:, k]))
        p0 = dict(vt0=vmax / 2, i_s=i_mid, n=1.2, sigma=0.05)
        f = fit_4pm(lut, Domain(0.0, vmax, step, vmax), p0)
        out[d] = f.params
        keys[d] = r.key
    return ParamSet(out, keys, f"own extraction (DC sweep to {vmax} V, fit_4pm)")
