"""Effective currents I_H, I_L, I_3 per device and stack coefficients c_H, c_L, c_3 refitted to ASAP7.

I_H = ID(VGS=VDD, VDS=VDD/2), I_L = ID(VGS=VDD/2, VDS=VDD), I_3 = ID(VGS=VDD, VDS=0.05 VDD)
(the lecture "Advanced Digital Circuits and Systems, Lecture 12: Standard Cells", effective current in stacks),
nfin = 1, L = 20 nm, magnitudes, taken from direct ngspice operating points (deck `op_ieff.sp`, one `.op` per
device and temperature), not LUTs.

Measured stack current of one output edge (deck `tran_stack.sp`):
    I_meas = C_out * (VDD/2) / t_pd,  C_out = Q / (0.8 VDD),
with t_pd the input-50% to output-50% delay and Q the charge through the rail source (VSS for a
falling output, VDD for a rising one) while the output swings between 90% and 10% of VDD.
Model: I_stack = nfin * (c_H I_H + c_L I_L + c_3 I_3) with nfin the fins of one stack device.
"""
from __future__ import annotations

import csv
import shutil
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import lsq_linear

from ..cells.netlist import load_cell, write_netlist
from ..corners import CornerList, is_extrapolated
from ..kit import DEVICES, FLAVOUR_VT, find_kit
from ..sim import Job, render_deck, run_jobs
from ..sim.cache import out_dir
from .. import REPORTS_DIR

L_GATE = "20n"
I3_VDS_FRACTION = 0.05
SLEW_S = 5e-12        # fixed 10-90% input slew at every VDD
C_LOAD_F = 1e-15      # fixed external load
RELTOL = 1e-4
PUBLISHED = {1: (0.45, 0.48, 0.07), 2: (0.18, 0.38, 0.44), 3: (0.08, 0.36, 0.56)}  # von Arnim, compare only

# Kept on purpose (issue 12): this is not a list of cells to characterise but the definition of the
# stack model's fitting vehicles. The contract's stack_coeffs.csv has stacks 1, 2, 3 (inverter,
# NAND2/NOR2, NAND3/NOR3), and each vehicle fixes which edge is fitted, the polarity of its stack and
# the switching pin at the rail; the corner list's `cells` says what a user wants characterised and
# must not change what the coefficients mean.
# cell base -> (stack depth of the fitted edge, polarity of the stack, output edge, switching pin)
# The switching pin is the stack transistor next to the rail (farthest from the output): its
# internal nodes are precharged, the worst case.
STACK_CELLS = {
    "INVx1": {"fall": (1, "nmos", "A"), "rise": (1, "pmos", "A")},
    "NAND2xp33": {"fall": (2, "nmos", "A")},
    "NOR2xp33": {"rise": (2, "pmos", "A")},
    "NAND3xp33": {"fall": (3, "nmos", "C")},
    "NOR3xp33": {"rise": (3, "pmos", "C")},
}
SIDE_LEVEL = {"INVx1": None, "NAND2xp33": 1, "NAND3xp33": 1, "NOR2xp33": 0, "NOR3xp33": 0}
SWITCH_PIN = {"INVx1": "A", "NAND2xp33": "A", "NAND3xp33": "C", "NOR2xp33": "A", "NOR3xp33": "C"}


def bias_points(vdd: float) -> dict[str, tuple[float, float]]:
    """(VGS, VDS) magnitudes of I_H, I_L, I_3 at a supply VDD."""
    return {"i_h": (vdd, vdd / 2), "i_l": (vdd / 2, vdd), "i_3": (vdd, I3_VDS_FRACTION * vdd)}


def _bias_instances(device: str, points: list[tuple[float, float]]) -> str:
    """One device copy with its own gate/drain sources per bias point (PMOS negative)."""
    s = -1.0 if device.startswith("pmos") else 1.0
    lines = []
    for k, (vgs, vds) in enumerate(points):
        lines += [f"N{k} d{k} g{k} 0 0 {device} l={L_GATE} nfin=1",
                  f"Vg{k} g{k} 0 {s * vgs:.6g}", f"Vd{k} d{k} 0 {s * vds:.6g}"]
    return "\n".join(lines)


def op_job(device: str, process: str, temp_c: float, points: list[tuple[float, float]]) -> Job:
    """One .op deck with a device copy per bias point."""
    kit = find_kit()
    card = kit.model_card(process)
    deck = render_deck("op_ieff.sp", device=device, nfin=1, l=L_GATE, temp_c=temp_c, process=process,
                       model_card=card, bias_instances=_bias_instances(device, points))
    return Job(deck, (card,), f"ieff op {device} {process} {temp_c} C", osdi=kit.osdi)


def op_currents(result, n: int) -> np.ndarray:
    """|i(vdk)| for k < n from the .op raw file."""
    plot = result.raw.plot("operating")
    return np.array([abs(float(plot[f"i(vd{k})"][0])) for k in range(n)])


def compute_ieff(corners: CornerList, jobs: int, devices: tuple[str, ...] = DEVICES) -> list[dict]:
    """I_H, I_L, I_3 rows for every device, temperature and VDD of the corner list."""
    pts = [(v, name, bp) for v in corners.vdd_v for name, bp in bias_points(v).items()]
    biases = [bp for _, _, bp in pts]
    keys = [(d, t) for d in devices for t in corners.temps_c]
    res = run_jobs([op_job(d, corners.process, t, biases) for d, t in keys], jobs)
    rows = []
    for (d, t), r in zip(keys, res):
        cur = op_currents(r, len(biases))
        for v in corners.vdd_v:
            row = {"device": d, "process": corners.process, "temp_c": t, "vdd_v": v}
            for (vv, name, _), i in zip(pts, cur):
                if vv == v:
                    row[f"{name}_a"] = float(i)
            row.update(extrapolated=is_extrapolated(t), cache_key=r.key)
            rows.append(row)
    return rows


def _ieff_lookup(rows: list[dict]) -> dict[tuple, dict]:
    return {(r["device"], float(r["temp_c"]), float(r["vdd_v"])): r for r in rows}


def _tran_times(t_fall: float, t_rise: float) -> dict[str, float]:
    """Edge times, max step and stop from a-priori delay estimates of each output edge."""
    tstep = min(t_fall, t_rise) / 50
    ramp = SLEW_S / 0.8
    t1 = 10e-12 + 2 * t_fall
    t2 = t1 + ramp + 20 * t_fall
    return {"t1": t1, "t1e": t1 + ramp, "t2": t2, "t2e": t2 + ramp, "tstop": t2 + ramp + 20 * t_rise,
            "tstep": tstep}


def _t_estimate(i_h: float, i_l: float, nfin: int, depth: int, vdd: float) -> float:
    """Rough delay C*VDD/2/I with C = 2 fF and I = nfin*(I_H+I_L)/2/depth (sets the time scale only)."""
    return 2e-15 * vdd / 2 / (nfin * (i_h + i_l) / 2 / depth)


def _stack_nfin(cell) -> dict[str, int]:
    """Fins of one device in the pull-down (nmos) and pull-up (pmos) network."""
    return {pol: max(t.nfin for t in cell.transistors if t.polarity == pol) for pol in ("nmos", "pmos")}


def tran_job(base: str, flavour: str, process: str, temp_c: float, vdd: float, ieff: dict,
             refine: float = 1.0, reltol: float = RELTOL) -> tuple[Job, dict]:
    """Transient deck for one cell/flavour/corner (refine>1 divides the max step); job and metadata."""
    kit = find_kit()
    # the stack coefficient is the transistors' own (devices stage): the plain netlist, whatever the list's netlists,
    # keeps the cell's wiring out of it (and the extracted NAND3xp33_R at -55 C stops at its initial timepoint)
    cell = load_cell(f"{base}_ASAP7_75t_{flavour}", netlists="plain")
    net = write_netlist(cell)
    nf = _stack_nfin(cell)
    vt = FLAVOUR_VT[flavour]
    # series depth of the network that drives each output edge
    depth = {"INVx1": (1, 1), "NAND2xp33": (2, 1), "NOR2xp33": (1, 2), "NAND3xp33": (3, 1), "NOR3xp33": (1, 3)}[base]
    est = []
    for pol, dp in zip(("nmos", "pmos"), depth):
        d = ieff[(f"{pol}_{vt}", float(temp_c), float(vdd))]
        est.append(_t_estimate(d["i_h_a"], d["i_l_a"], nf[pol], dp, vdd))
    times = _tran_times(*est)
    times["tstep"] /= refine
    pin = SWITCH_PIN[base]
    side = [p for p in cell.inputs if p != pin]
    lvl = SIDE_LEVEL[base]
    side_src = "\n".join(f"V{p} {p} 0 {vdd if lvl else 0}" for p in side)
    ports = " ".join({"VDD": "vdd", "VSS": "vss"}.get(p, p) for p in cell.ports)
    card = kit.model_card(process)
    deck = render_deck("tran_stack.sp", cell=cell.name, pin=pin, out="Y", vdd=f"{vdd:.4g}", temp_c=temp_c,
                       slew=SLEW_S, c_load=C_LOAD_F, model_card=card, netlist=net, reltol=reltol,
                       side_sources=side_src, ports=ports, vmid=f"{vdd / 2:.6g}", v90=f"{0.9 * vdd:.6g}",
                       v10=f"{0.1 * vdd:.6g}", **{k: f"{v:.6g}" for k, v in times.items()})
    meas = ("tpd_f", "ta_f", "tb_f", "q_f", "tpd_r", "ta_r", "tb_r", "q_r")
    job = Job(deck, (card, net), f"stack tran {cell.name} {process} {vdd} V {temp_c} C", osdi=kit.osdi,
              measures=meas, keep_raw=False)
    return job, {"cell": base, "flavour": flavour, "nfin": nf}


def tran_rows(job_meta: dict, result, process: str, temp_c: float, vdd: float) -> list[dict]:
    """Measured effective current of each output edge of one transient."""
    m = result.measures
    rows = []
    for edge, sign in (("fall", 1.0), ("rise", -1.0)):
        e = edge[0]
        q = sign * m[f"q_{e}"]
        c_out = q / (0.8 * vdd)
        tpd = m[f"tpd_{e}"]
        spec = STACK_CELLS[job_meta["cell"]].get(edge)
        pol = spec[1] if spec else ("nmos" if edge == "fall" else "pmos")
        rows.append({"cell": job_meta["cell"], "flavour": job_meta["flavour"], "edge": edge,
                     "stack": spec[0] if spec else "", "polarity": pol, "nfin": job_meta["nfin"][pol],
                     "process": process, "temp_c": temp_c, "vdd_v": vdd, "t_pd_s": tpd,
                     "c_out_f": c_out, "i_meas_a": c_out * vdd / 2 / tpd,
                     "extrapolated": is_extrapolated(temp_c), "cache_key": result.key})
    return rows


def compute_transients(corners: CornerList, jobs: int, ieff_rows: list[dict],
                       cells: tuple[str, ...] = tuple(STACK_CELLS)) -> list[dict]:
    """Transients of every cell, flavour, temperature and VDD; failed runs raise (strict)."""
    ieff = _ieff_lookup(ieff_rows)
    specs = [(b, f, t, v) for b in cells for f in corners.flavours for t in corners.temps_c for v in corners.vdd_v]
    built = [tran_job(b, f, corners.process, t, v, ieff) for b, f, t, v in specs]
    res = run_jobs([j for j, _ in built], jobs)
    rows = []
    for (b, f, t, v), (_, meta), r in zip(specs, built, res):
        rows += tran_rows(meta, r, corners.process, t, v)
    for r in rows:
        if not (r["c_out_f"] > 0 and r["t_pd_s"] > 0):
            raise ValueError(f"non-physical transient result {r}")
    return rows


def timestep_check(corners: CornerList, jobs: int, ieff_rows: list[dict], refine: float = 10.0,
                   reltol: float = 1e-5) -> list[dict]:
    """Rerun R-flavour cells at the extreme VDDs and temperatures with a 10x smaller max step and
    reltol 1e-5; report the change of t_pd and of the measured current."""
    ieff = _ieff_lookup(ieff_rows)
    temps = sorted({min(corners.temps_c), max(corners.temps_c), 25.0} & set(corners.temps_c))
    vdds = sorted({max(corners.vdd_v), min(corners.vdd_v)})
    fl = corners.flavours[0]
    specs = [(b, fl, t, v) for b in STACK_CELLS for t in temps for v in vdds]
    base = [tran_job(b, f, corners.process, t, v, ieff) for b, f, t, v in specs]
    fine = [tran_job(b, f, corners.process, t, v, ieff, refine, reltol) for b, f, t, v in specs]
    res = run_jobs([j for j, _ in base] + [j for j, _ in fine], jobs)
    n = len(specs)
    out = []
    for k, (b, f, t, v) in enumerate(specs):
        r0 = tran_rows(base[k][1], res[k], corners.process, t, v)
        r1 = tran_rows(fine[k][1], res[n + k], corners.process, t, v)
        for a, c in zip(r0, r1):
            out.append({"cell": b, "flavour": f, "edge": a["edge"], "temp_c": t, "vdd_v": v,
                        "t_pd_change_pct": 100 * (a["t_pd_s"] / c["t_pd_s"] - 1),
                        "i_meas_change_pct": 100 * (a["i_meas_a"] / c["i_meas_a"] - 1),
                        "cache_key": a["cache_key"], "cache_key_fine": c["cache_key"]})
    return out


def model_matrix(rows: list[dict], ieff: dict) -> np.ndarray:
    """Columns nfin*I_H, nfin*I_L, nfin*I_3 of the stack device of each row."""
    out = []
    for r in rows:
        d = ieff[(f"{r['polarity']}_{FLAVOUR_VT[r['flavour']]}", float(r["temp_c"]), float(r["vdd_v"]))]
        out.append([r["nfin"] * d["i_h_a"], r["nfin"] * d["i_l_a"], r["nfin"] * d["i_3_a"]])
    return np.array(out, dtype=float)


def fit_coeffs(a: np.ndarray, y: np.ndarray) -> np.ndarray:
    """Non-negative least squares in relative error: min sum((a c - y)/y)^2, c >= 0."""
    return lsq_linear(a / y[:, None], np.ones_like(y), bounds=(0, np.inf), method="bvls").x


def rel_err_pct(a: np.ndarray, y: np.ndarray, c: np.ndarray) -> np.ndarray:
    return 100 * (a @ c - y) / y


@dataclass
class FitRow:
    stack: int
    polarity: str
    process: str
    temp_c: str
    vdd_v: str
    scope: str
    c: np.ndarray
    err: np.ndarray

    def as_dict(self) -> dict:
        ph = PUBLISHED[self.stack]
        return {"stack": self.stack, "polarity": self.polarity, "process": self.process, "temp_c": self.temp_c,
                "vdd_v": self.vdd_v, "c_h": self.c[0], "c_l": self.c[1], "c_3": self.c[2],
                "fit_rms_err_pct": float(np.sqrt(np.mean(self.err ** 2))),
                "fit_max_err_pct": float(np.max(np.abs(self.err))), "n_points": len(self.err),
                "c_h_published": ph[0], "c_l_published": ph[1], "c_3_published": ph[2], "fit_scope": self.scope}


def stack_rows(trows: list[dict]) -> list[dict]:
    return [r for r in trows if r["stack"] != ""]


def fit_all(trows: list[dict], ieff_rows: list[dict], process: str) -> tuple[list[FitRow], list[dict]]:
    """Global fit per (stack, polarity) over all VDDs/temps/flavours, then one per VDD.

    Returns the fit rows and the per-VDD residual rows of the global fit."""
    ieff = _ieff_lookup(ieff_rows)
    srows = stack_rows(trows)
    fits, resid = [], []
    for stack, pol in sorted({(r["stack"], r["polarity"]) for r in srows}):
        sel = [r for r in srows if r["stack"] == stack and r["polarity"] == pol]
        a, y = model_matrix(sel, ieff), np.array([r["i_meas_a"] for r in sel])
        c = fit_coeffs(a, y)
        err = rel_err_pct(a, y, c)
        fits.append(FitRow(stack, pol, process, "all", "all", "global", c, err))
        vdds = np.array([float(r["vdd_v"]) for r in sel])
        for v in sorted(set(vdds), reverse=True):
            m = vdds == v
            e = err[m]
            resid.append({"stack": stack, "polarity": pol, "vdd_v": v, "n_points": int(m.sum()),
                          "global_rms_err_pct": float(np.sqrt(np.mean(e ** 2))),
                          "global_max_err_pct": float(np.max(np.abs(e))),
                          "global_mean_err_pct": float(np.mean(e))})
            cv = fit_coeffs(a[m], y[m])
            fits.append(FitRow(stack, pol, process, "all", f"{v:.2f}", "per_vdd", cv, rel_err_pct(a[m], y[m], cv)))
    return fits, resid


def heldout(trows: list[dict], ieff_rows: list[dict], flavours: tuple[str, ...]) -> list[dict]:
    """Fit on all flavours but one (global over VDD and per VDD), predict the held-out flavour."""
    ieff = _ieff_lookup(ieff_rows)
    srows = stack_rows(trows)
    out = []
    for stack, pol in sorted({(r["stack"], r["polarity"]) for r in srows}):
        sel = [r for r in srows if r["stack"] == stack and r["polarity"] == pol]
        a, y = model_matrix(sel, ieff), np.array([r["i_meas_a"] for r in sel])
        fl = np.array([r["flavour"] for r in sel])
        vd = np.array([float(r["vdd_v"]) for r in sel])
        for f in flavours:
            tr, te = fl != f, fl == f
            if not tr.any() or not te.any():
                continue
            e = rel_err_pct(a[te], y[te], fit_coeffs(a[tr], y[tr]))
            out.append({"stack": stack, "polarity": pol, "heldout_flavour": f, "scope": "global",
                        "vdd_v": "all", "rms_err_pct": float(np.sqrt(np.mean(e ** 2))),
                        "max_err_pct": float(np.max(np.abs(e))), "n_points": int(te.sum())})
            ev = []
            for v in sorted(set(vd)):
                trv, tev = tr & (vd == v), te & (vd == v)
                ev.append(rel_err_pct(a[tev], y[tev], fit_coeffs(a[trv], y[trv])))
            ev = np.concatenate(ev)
            out.append({"stack": stack, "polarity": pol, "heldout_flavour": f, "scope": "per_vdd",
                        "vdd_v": "all", "rms_err_pct": float(np.sqrt(np.mean(ev ** 2))),
                        "max_err_pct": float(np.max(np.abs(ev))), "n_points": int(te.sum())})
    return out


def write_csv(path: Path, rows: list[dict], header: list[str] | None = None) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    cols = header or (list(rows[0]) if rows else [])   # e.g. no held-out rows with a single flavour
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=cols, extrasaction="ignore")
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()})
    return path


def read_csv(path: Path) -> list[dict]:
    """Rows with numeric fields converted back to float where possible."""
    def conv(v: str):
        try:
            return float(v)
        except ValueError:
            return v
    with open(path) as fh:
        return [{k: conv(v) for k, v in r.items()} for r in csv.DictReader(fh)]


IEFF_COLS = ["device", "process", "temp_c", "vdd_v", "i_h_a", "i_l_a", "i_3_a", "extrapolated", "cache_key"]
COEFF_COLS = ["stack", "polarity", "process", "temp_c", "vdd_v", "c_h", "c_l", "c_3", "fit_rms_err_pct",
              "fit_max_err_pct", "n_points", "c_h_published", "c_l_published", "c_3_published", "fit_scope"]


def plot_fit(trows: list[dict], ieff_rows: list[dict], fits: list[FitRow], path: Path) -> Path:
    """Left: measured vs modelled stack current (one coefficient set for all VDD);
    right: the relative error of that fit against VDD (per-VDD fits as open markers)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ieff = _ieff_lookup(ieff_rows)
    fig, (ax, ax2) = plt.subplots(1, 2, figsize=(9, 4), dpi=80)
    colors = {(1, "nmos"): "C0", (2, "nmos"): "C1", (3, "nmos"): "C2",
              (1, "pmos"): "C3", (2, "pmos"): "C4", (3, "pmos"): "C5"}
    offs = {(1, "nmos"): -0.0125, (2, "nmos"): -0.0075, (3, "nmos"): -0.0025,
            (1, "pmos"): 0.0025, (2, "pmos"): 0.0075, (3, "pmos"): 0.0125}
    for fr in fits:
        key = (fr.stack, fr.polarity)
        sel = [r for r in stack_rows(trows) if r["stack"] == fr.stack and r["polarity"] == fr.polarity
               and (fr.scope == "global" or f"{float(r['vdd_v']):.2f}" == fr.vdd_v)]
        a, y = model_matrix(sel, ieff), np.array([r["i_meas_a"] for r in sel])
        v = np.array([float(r["vdd_v"]) for r in sel]) + offs[key]
        if fr.scope == "global":
            ax.loglog(y, a @ fr.c, ".", ms=3, color=colors[key], label=f"{fr.polarity} stack {fr.stack}")
            ax2.plot(v, rel_err_pct(a, y, fr.c), ".", ms=3, color=colors[key], label=f"{fr.polarity} stack {fr.stack}")
        else:
            ax2.plot(v, rel_err_pct(a, y, fr.c), "o", ms=3, mfc="none", mew=0.5, color=colors[key], alpha=0.6)
    lim = ax.get_xlim()
    ax.plot(lim, lim, "k-", lw=0.6)
    ax.set_xlabel("measured C_out VDD/2 / t_pd (A)")
    ax.set_ylabel("model nfin (c_H I_H + c_L I_L + c_3 I_3) (A)")
    ax.set_title("one coefficient set per stack, all VDD/T/flavours", fontsize=9)
    ax.legend(fontsize=6)
    ax2.axhline(0, color="k", lw=0.6)
    ax2.set_xlabel("VDD (V)")
    ax2.set_ylabel("model / measured - 1 (%)")
    ax2.set_title("dots: one set for all VDD; circles: per-VDD fit", fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


def run(corners: CornerList, jobs: int, dest: Path | None = None, check_timestep: bool = True,
        report: bool | None = None) -> dict[str, Path]:
    """Effective currents, stack transients, coefficient fits, held-out check and plot under dest, per process
    of the list (rows carry `process`); reports/ieff.md too when writing to the default out/devices
    (report=None) or report=True. I_H, I_L, I_3 also cover the temperatures and VDDs of the Liberty corners."""
    report = dest is None if report is None else report
    dest = dest or out_dir() / "devices"
    irows, trows, fits, resid, ho, ts = [], [], [], [], [], []
    for p in corners.processes:
        sub = corners.for_process(p)
        ir = compute_ieff(replace(sub, temps_c=sub.temps_of(p), vdd_v=sub.vdds_of(p)), jobs)
        tr = compute_transients(sub, jobs, ir)
        f, r = fit_all(tr, ir, p)
        irows += ir
        trows += tr
        fits += f
        resid += [dict(x, process=p) for x in r]
        ho += [dict(x, process=p) for x in heldout(tr, ir, sub.flavours)]
        if check_timestep:
            ts += [dict(x, process=p) for x in timestep_check(sub, jobs, ir)]
    paths = {
        "ieff": write_csv(dest / "ieff.csv", irows, IEFF_COLS),
        "tran": write_csv(dest / "stack_tran.csv", trows),
        "coeffs": write_csv(dest / "stack_coeffs.csv", [f.as_dict() for f in fits], COEFF_COLS),
        "resid": write_csv(dest / "stack_fit_residuals.csv", resid),
        "heldout": write_csv(dest / "stack_heldout.csv", ho),
    }
    for p in corners.processes:
        name = "stack_fit.png" if p == corners.processes[0] else f"stack_fit_{p}.png"
        paths["plot" if p == corners.processes[0] else f"plot_{p}"] = plot_fit(
            [r for r in trows if r["process"] == p], [r for r in irows if r["process"] == p],
            [f for f in fits if f.process == p], dest / name)
    if check_timestep:
        paths["tstep"] = write_csv(dest / "stack_tstep_check.csv", ts)
    if report:
        paths["report"] = write_report(paths, corners)
    return paths


def _md_table(head: list[str], rows: list[list]) -> str:
    fmt = lambda v: f"{v:.3g}" if isinstance(v, float) else str(v)
    return "\n".join(["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] +
                      ["| " + " | ".join(fmt(v) for v in r) + " |" for r in rows])


def write_report(paths: dict[str, Path], corners: CornerList, md: Path = REPORTS_DIR / "ieff.md",
                 one_set_rms_pct: float = 5.0) -> Path:
    """reports/ieff.md (and a copy of each plot) from the CSVs that `run` wrote: one section per process."""
    text = ""
    for k, p in enumerate(corners.processes):
        t = _process_report(paths, corners.for_process(p), md, one_set_rms_pct, first=k == 0)
        if k:   # later processes: their own section, definitions given once above
            t = t[t.index("## One coefficient set"):].replace("\n## ", "\n### ")
            t = f"\n## Process {p}: the same fits on 7nm_{p.upper()}.pm\n\n### " + t[3:]
        text += t
    md.write_text(text)
    return md


def _process_report(paths: dict[str, Path], corners: CornerList, md: Path, one_set_rms_pct: float,
                    first: bool = True) -> str:
    """The report text of one process (corners narrowed to it) from the CSVs that `run` wrote."""
    proc = corners.process
    keep = lambda rows: [r for r in rows if r.get("process", proc) == proc]
    irows, trows = keep(read_csv(paths["ieff"])), keep(read_csv(paths["tran"]))
    fits, resid, ho = keep(read_csv(paths["coeffs"])), keep(read_csv(paths["resid"])), keep(read_csv(paths["heldout"]))
    png = md.parent / ("ieff_stack_fit.png" if first else f"ieff_stack_fit_{proc}.png")
    md.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(paths["plot" if first else f"plot_{proc}"], png)
    glob = [f for f in fits if f["fit_scope"] == "global"]
    L = ["# Effective currents and stack coefficients (ASAP7, refitted)", "",
         "Regenerate: `python -m zapex.devices.ieff --corners corners/default.corners -j 8 --report` "
         "(also run at the end of `make devices`). "
         f"Corners: process {corners.process}, flavours {' '.join(corners.flavours)}, "
         f"T = {', '.join(f'{t:g}' for t in corners.temps_c)} C, "
         f"VDD = {', '.join(f'{v:.2f}' for v in corners.vdd_v)} V. "
         f"Temperatures below -40 C ({', '.join(f'{t:g}' for t in corners.extrapolated_temps()) or 'none'}) are "
         "**extrapolated** (column `extrapolated` in every CSV) and are included in the fits.", "",
         "## Definitions", "",
         "* I_H = ID(VGS=VDD, VDS=VDD/2), I_L = ID(VGS=VDD/2, VDS=VDD), I_3 = ID(VGS=VDD, VDS=0.05 VDD), "
         "per fin (nfin=1, L=20 nm), magnitudes; from **direct ngspice operating points** (`decks/op_ieff.sp`: one "
         "independent device copy per bias point, one `.op` per device and temperature), not from the LUTs. "
         "The test checks them against an independent `.dc` sweep (`decks/dc_sweep.sp`) to 0.5%.",
         "* Transients (`decks/tran_stack.sp`) of INVx1, NAND2xp33, NOR2xp33, NAND3xp33, NOR3xp33 from the kit CDL "
         f"(no parasitics), per flavour, every VDD and temperature: load {C_LOAD_F * 1e15:g} fF, linear input ramp with a "
         f"fixed 10-90% slew of {SLEW_S * 1e12:g} ps at every VDD (a near-step at low VDD; comparable to the INVx1 delay "
         "at 0.7 V). Worst-case input: the switching input is the stack transistor next to the rail, farthest from "
         "the output (NAND2/NOR2: A, NAND3/NOR3: C), so the internal stack nodes start precharged; side inputs at "
         "their non-controlling level. Input rises first (output falls), then falls (output rises).",
         "* t_pd: input 50% to output 50%. C_out = Q / (0.8 VDD), Q = charge through the rail source (VSS for a falling "
         "output, VDD for a rising one) integrated while the output swings between 90% and 10% of VDD, in the same "
         "transient (`meas ... integ`). Measured effective current **I_meas = C_out (VDD/2) / t_pd**.",
         "* Stacks: pull-down NMOS from falling outputs (INVx1 = 1, NAND2 = 2, NAND3 = 3), pull-up PMOS from rising "
         "outputs (INVx1 = 1, NOR2 = 2, NOR3 = 3). Model: I_stack = nfin (c_H I_H + c_L I_L + c_3 I_3), nfin = fins of "
         "one stack transistor. Other edges (parallel networks) are in `stack_tran.csv` but not fitted.",
         "* Fit: least squares of the relative error, coefficients bounded >= 0 (`scipy.optimize.lsq_linear`, BVLS); "
         "I_H and I_3 are nearly collinear, so a bound is needed to keep the set physical. Residual = model/measured - 1.",
         "* Time step: max step = (a-priori delay estimate)/50, stop time and edge times scaled with the same estimate "
         "(delay grows ~exponentially at low VDD); reltol 1e-4, gear. A `.nodeset` of the output at VDD keeps the "
         "-55 C / 0.15 V operating point off a false root (without it ngspice found v(Y) = -2077 V for NOR2xp33_L).", "",
         "## One coefficient set per stack (all VDD, temperatures, flavours)", "",
         _md_table(["stack", "polarity", "c_H", "c_L", "c_3", "rms %", "max %", "n", "published c_H/c_L/c_3"],
                   [[int(f["stack"]), f["polarity"], f["c_h"], f["c_l"], f["c_3"], f["fit_rms_err_pct"],
                     f["fit_max_err_pct"], int(f["n_points"]),
                     f"{f['c_h_published']:g}/{f['c_l_published']:g}/{f['c_3_published']:g}"] for f in glob]), "",
         "Published values (von Arnim, IEDM 2007, via the lecture \"Standard Cells\") are for another process and "
         "are shown for comparison only.", "",
         "### Residual of that one set, per VDD (rms % / max % / mean %)", ""]
    keys = [(int(f["stack"]), f["polarity"]) for f in glob]
    vdds = sorted({r["vdd_v"] for r in resid}, reverse=True)
    look = {(int(r["stack"]), r["polarity"], r["vdd_v"]): r for r in resid}
    L.append(_md_table(["VDD (V)"] + [f"{p} {s}" for s, p in keys],
                       [[f"{v:.2f}"] + [f"{look[(s, p, v)]['global_rms_err_pct']:.1f} / "
                                        f"{look[(s, p, v)]['global_max_err_pct']:.1f} / "
                                        f"{look[(s, p, v)]['global_mean_err_pct']:+.1f}" for s, p in keys]
                        for v in vdds]))
    L += ["", f"Verdict (one set holds if its rms residual is <= {one_set_rms_pct:g}% at every VDD):", ""]
    for s, p in keys:
        worst = max(look[(s, p, v)]["global_rms_err_pct"] for v in vdds)
        trend = [look[(s, p, v)]["global_mean_err_pct"] for v in vdds]
        ok = worst <= one_set_rms_pct
        L.append(f"* {p} stack {s}: worst per-VDD rms {worst:.1f}%, mean error {trend[0]:+.1f}% at "
                 f"{vdds[0]:.2f} V -> {trend[-1]:+.1f}% at {vdds[-1]:.2f} V: "
                 + ("**one set holds** from the highest to the lowest VDD." if ok else
                    "**VDD-dependent**: use the per-VDD coefficients below."))
    L += ["", "## Coefficients fitted per VDD (all temperatures and flavours pooled)", "",
          _md_table(["stack", "pol", "VDD", "c_H", "c_L", "c_3", "rms %", "max %"],
                    [[int(f["stack"]), f["polarity"], f"{float(f['vdd_v']):.2f}", f["c_h"], f["c_l"], f["c_3"],
                      f["fit_rms_err_pct"], f["fit_max_err_pct"]] for f in fits if f["fit_scope"] == "per_vdd"]),
          "", "## Held-out flavour (fit on two flavours, predict the third)", "",
          _md_table(["stack", "pol", "held out", "fit scope", "rms %", "max %", "n"],
                    [[int(r["stack"]), r["polarity"], r["heldout_flavour"], r["scope"], r["rms_err_pct"],
                      r["max_err_pct"], int(r["n_points"])] for r in ho]), ""]
    # residual by temperature of the global fit (is T a hidden variable?)
    ieff = _ieff_lookup(irows)
    srows = [dict(r, stack=int(r["stack"]), nfin=int(r["nfin"])) for r in trows if r["stack"] != ""]
    by_t = []
    for f in glob:
        sel = [r for r in srows if r["stack"] == int(f["stack"]) and r["polarity"] == f["polarity"]]
        e = rel_err_pct(model_matrix(sel, ieff), np.array([r["i_meas_a"] for r in sel]),
                        np.array([f["c_h"], f["c_l"], f["c_3"]]))
        tt = np.array([r["temp_c"] for r in sel])
        by_t.append([f"{f['polarity']} {int(f['stack'])}"] +
                    [f"{np.mean(e[tt == t]):+.1f}" for t in corners.temps_c])
    L += ["## Mean residual of the one-set fit per temperature (%)", "",
          _md_table(["stack"] + [f"{t:g} C" + (" (extrap.)" if is_extrapolated(t) else "") for t in corners.temps_c],
                    by_t), ""]
    L += ["Reading (interpretation, not a separate measurement): for the inverter the one-set residual follows "
          "both VDD and temperature, so even the per-VDD sets leave a temperature trend; the inverter is the "
          f"fastest gate, and at high VDD its delay is comparable to the fixed {SLEW_S * 1e12:g} ps input ramp, "
          "which the three DC currents do not describe. Stacks 2 and 3 are slower and show no temperature trend. "
          "I_H and I_3 are strongly correlated across the grid, so the split between c_H and c_3 is weakly "
          "determined (per-VDD sets jump between c_3 = 0 and c_3 ~ 1 at neighbouring VDDs at similar residual); "
          "read the coefficients as a set, not one by one.", ""]
    if "tstep" in paths:
        ts = keep(read_csv(paths["tstep"]))
        L += ["## Time-step check", "",
              f"{len(ts)} edges (first flavour, extreme VDDs and temperatures) rerun with a 10x smaller max step and "
              f"reltol 1e-5: largest change of t_pd {max(abs(r['t_pd_change_pct']) for r in ts):.2f}%, of I_meas "
              f"{max(abs(r['i_meas_change_pct']) for r in ts):.2f}% (`stack_tstep_check.csv`).", ""]
    inv = next(r for r in trows if r["cell"] == "INVx1" and r["edge"] == "fall")
    L += ["## Plot", "", f"![measured vs modelled stack current]({png.name})", "",
          "## Files and provenance", "",
          "Under `out/devices/`: `ieff.csv` (I_H, I_L, I_3 per device/temperature/VDD), `stack_tran.csv` (t_pd, C_out, "
          "I_meas per cell/flavour/corner/edge), `stack_coeffs.csv` (contract columns + `fit_scope`: `global` rows have "
          "temp_c = vdd_v = `all`; `per_vdd` rows one VDD), `stack_fit_residuals.csv`, `stack_heldout.csv`, "
          "`stack_tstep_check.csv`, `stack_fit.png`. Every row of `ieff.csv` and `stack_tran.csv` carries the "
          "`cache_key` of the ngspice run it came from (deck and log under `out/cache/<key[:2]>/<key>/`); e.g. "
          f"INVx1_{inv['flavour']} falling at {inv['vdd_v']:.2f} V, {inv['temp_c']:g} C: t_pd = {inv['t_pd_s'] * 1e12:.3g} ps, "
          f"C_out = {inv['c_out_f'] * 1e15:.3g} fF, key `{inv['cache_key']}`.",
          f"{len(irows)} ieff rows, {len(trows)} transient edges; no run failed.", ""]
    return "\n".join(L)


if __name__ == "__main__":
    import argparse
    from ..corners import load_corners
    from ..sim.runner import default_jobs
    ap = argparse.ArgumentParser(description="effective currents and stack coefficients")
    ap.add_argument("--corners", default=None)
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("--report", action="store_true", help="write reports/ieff.md (default when output is out/devices)")
    a = ap.parse_args()
    cl = load_corners(a.corners)
    res = run(cl, a.jobs or default_jobs(), report=a.report or None)
    for k, p in res.items():
        print(f"{k}: {p}")
