"""params.csv: write, load, look up and validate the 4PM parameters per device and temperature.

Validation re-simulates one check row per parameter row (a VGS sweep at a VDS inside the row's
validity domain, on the LUT grid) and compares the 4PM of the file against it; a file whose IS
is off by a unit (e.g. nA written under `i_s_a`) is rejected with a clear error.

params.csv and params_acmx.csv hold only the rows that pass their held-out gate (zapex.devices.written); a lookup
of a row that was left out raises `LeftOutError`, naming its measured error from out/devices/candidates/.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from ..gates.catalogue import GATES
from ..kit import find_kit
from ..sim import run_jobs
from ..sim.cache import out_dir
from . import acm
from .lut import vgs_sweep_job
from .written import card_name

COLUMNS = ["device", "flavour", "polarity", "process", "temp_c", "extrapolated", "vt0_v", "i_s_a", "n", "sigma",
           "vt0_gmid_v", "i_s_gmid_a", "n_gmid", "sigma_gmd_gm", "vgs_min_v", "vgs_max_v", "vds_min_v", "vds_max_v",
           "heldout_max_err_pct", "heldout_median_err_pct", "domain_max_err_pct", "domain_meets_bound",
           "reaches_0p30v", "fit_converged", "fit_nfev", "plateau_flatness_pct", "cache_key", "cache_key_gmid"]
CHECK_SLACK_PCT = 0.5   # check points lie on the LUT grid, so they reproduce the stated error up to rounding


class ParamsError(ValueError):
    """A parameters file is malformed or disagrees with a fresh simulation."""


class LeftOutError(ParamsError):
    """A device model that `make devices` left out of what it writes (its held-out error misses its gate, or its
    fit or runs failed): a stage that needs it reports that combination as left out, by name.

    `reasons` maps each device left out to the measured error and bound ('ACMX held-out, worst 5.27 % (<= 5.00 %)').
    """

    def __init__(self, process: str, temp_c: float, model: str, reasons: dict[str, str], where: str = ""):
        self.process, self.temp_c, self.model, self.reasons = process, float(temp_c), model, dict(reasons)
        self.devices = tuple(reasons)
        place = where or ("the card " + card_name(process, temp_c) if model == "acmx" else "params.csv")
        super().__init__("; ".join(f"{d} at {process} {self.temp_c:g} C left out of {place}: {why}"
                                   for d, why in reasons.items()))


def params_path() -> Path:
    return out_dir() / "devices" / "params.csv"


def acmx_path() -> Path:
    return out_dir() / "devices" / "params_acmx.csv"


def candidates_path(model: str = "4pm", root: Path | None = None) -> Path:
    """out/devices/candidates/params.csv (4PM) or params_acmx.csv: every row, written or left out."""
    return (root or out_dir() / "devices") / "candidates" / ("params_acmx.csv" if model == "acmx" else "params.csv")


def left_out_reason(model: str, device: str, process: str, temp_c: float, root: Path | None = None) -> str:
    """Why a row is not among the written ones, from its candidate: the measured held-out error against the bound
    and the worst point, a fit that did not converge, or no candidate at all."""
    from . import written
    p = candidates_path(model, root)
    if not p.is_file():
        return f"no candidate row ({p} not found: run `make devices`)"
    df = pd.read_csv(p)
    r = df[(df.device == device) & (df.process == process) & np.isclose(df.temp_c.astype(float), temp_c)]
    if not len(r):
        return f"no candidate row in {p.name} (its runs failed, or the corner list does not name it)"
    row = r.iloc[0].to_dict()
    lo = (written.judge_acmx(row) if model == "acmx" else written.judge_4pm(row))
    if lo is None:
        return (f"its candidate passes ({float(row['heldout_max_err_pct']):.2f} %) but is not written: "
                "rerun `make devices`")
    g = GATES[lo.gate]
    return f"{g.label} {lo.shown()} ({g.bound})" + (f", {lo.cause}" if lo.cause else "")


def write_params(df: pd.DataFrame, path: Path | None = None) -> Path:
    """Write params.csv (columns in COLUMNS order first)."""
    p = Path(path) if path else params_path()
    p.parent.mkdir(parents=True, exist_ok=True)
    missing = [c for c in COLUMNS if c not in df.columns]
    if missing:
        raise ParamsError(f"params table lacks column(s) {', '.join(missing)}")
    cols = COLUMNS + [c for c in df.columns if c not in COLUMNS]
    df[cols].to_csv(p, index=False, float_format="%.9g")
    return p


def load_params(path: Path | str | None = None, validate: bool = False, jobs: int | None = None) -> pd.DataFrame:
    """Read params.csv; with validate=True re-simulate a check point per row (see validate_params)."""
    p = Path(path) if path else params_path()
    if not p.is_file():
        raise ParamsError(f"{p} not found (run `make devices`)")
    df = pd.read_csv(p, comment="#")
    missing = [c for c in COLUMNS if c not in df.columns]
    if missing:
        raise ParamsError(f"{p}: missing column(s) {', '.join(missing)}")
    if validate:
        validate_params(df, jobs=jobs, source=str(p))
    return df


def device_params(df: pd.DataFrame, device: str, temp_c: float, process: str | None = None) -> dict[str, float]:
    """dict(vt0, i_s, n, sigma) of one device and temperature (refined values; fit must have converged).
    A row left out of params.csv raises LeftOutError naming its measured error (process: given, or the one
    process of `df`)."""
    if process is None and "process" in df.columns and df.process.nunique() == 1:
        process = str(df.process.iloc[0])
    if process is not None and "process" in df.columns:
        df = df[df.process == process]
    r = df[(df.device == device) & (np.isclose(df.temp_c, temp_c))]
    if len(r) == 0 and process is not None:
        raise LeftOutError(process, temp_c, "4pm", {device: left_out_reason("4pm", device, process, temp_c)})
    if len(r) != 1:
        raise ParamsError(f"no unique params row for {device} at {temp_c:g} C ({len(r)} rows)")
    row = r.iloc[0]
    if not bool(row.fit_converged):
        raise ParamsError(f"{device} at {temp_c:g} C: the 4PM fit did not converge; no parameters")
    return dict(vt0=float(row.vt0_v), i_s=float(row.i_s_a), n=float(row.n), sigma=float(row.sigma))


def acmx_row(device: str, process: str, temp_c: float, path: Path | None = None) -> dict:
    """The written ACMX row (params_acmx.csv) of one device, process and temperature; LeftOutError (with its
    measured error) when make devices left it out."""
    p = Path(path) if path else acmx_path()
    if not p.is_file():
        raise ParamsError(f"{p} not found (run `make devices`)")
    df = pd.read_csv(p)
    r = df[(df.device == device) & (df.process == process) & np.isclose(df.temp_c.astype(float), temp_c)]
    if len(r) == 0:
        raise LeftOutError(process, temp_c, "acmx", {device: left_out_reason("acmx", device, process, temp_c,
                                                                             p.parent)}, where=p.name)
    if len(r) != 1:
        raise ParamsError(f"{p}: {len(r)} rows for {device} {process} {temp_c:g} C")
    return r.iloc[0].to_dict()


def check_vds(row: pd.Series) -> float:
    """VDS of the check sweep: 0.20 V or the domain's top, on the 5 mV grid."""
    return float(np.round(min(0.20, row.vds_max_v) / 0.005) * 0.005)


def validate_params(df: pd.DataFrame, jobs: int | None = None, source: str = "params") -> pd.DataFrame:
    """Re-simulate each converged row at VDS = check_vds over its VGS domain and compare with the 4PM.

    Rejects (ParamsError) when the worst error exceeds the row's own domain_max_err_pct + 0.5 %.
    Returns a table of check results (device, temp_c, check_max_err_pct, limit_pct, cache_key).
    """
    kit = find_kit()
    rows = [r for _, r in df.iterrows() if bool(r.fit_converged)]
    jl = [vgs_sweep_job(kit, r.device, float(r.temp_c), check_vds(r), process=r.process,
                        vgs_start_v=float(r.vgs_min_v), vgs_stop_v=float(r.vgs_max_v), vgs_step_v=0.005)
          for r in rows]
    res = run_jobs(jl, jobs)
    out, bad = [], []
    for r, rr in zip(rows, res):
        p = rr.raw.plot()
        vg, idd = np.abs(np.real(p["v(g)"])), np.abs(np.real(p["i(vd)"]))
        m = acm.id_4pm(vg, check_vds(r), float(r.vt0_v), float(r.i_s_a), float(r.n), float(r.sigma), float(r.temp_c))
        keep = idd > 0
        err = float(np.max(np.abs(m[keep] / idd[keep] - 1)) * 100)
        lim = float(r.domain_max_err_pct) + CHECK_SLACK_PCT
        out.append(dict(device=r.device, temp_c=float(r.temp_c), check_vds_v=check_vds(r), check_max_err_pct=err,
                        limit_pct=lim, cache_key=rr.key))
        if not np.isfinite(err) or err > lim:
            k = int(np.nanargmax(np.abs(m[keep] / idd[keep] - 1)))
            bad.append(f"{r.device} {float(r.temp_c):g} C: 4PM from file gives {m[keep][k]:.4g} A at VGS={vg[keep][k]:.3f} V, "
                       f"VDS={check_vds(r):.3f} V, ngspice gives {idd[keep][k]:.4g} A (error {err:.3g}% > {lim:.2f}%; "
                       f"ratio {m[keep][k] / idd[keep][k]:.3g}, e.g. IS in the wrong unit?)")
    if bad:
        raise ParamsError(f"{source}: parameters disagree with a fresh ngspice run:\n  " + "\n  ".join(bad))
    return pd.DataFrame(out)
