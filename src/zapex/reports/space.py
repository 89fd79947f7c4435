"""The space report across processes: lowest predictable VDD per process, flavour and temperature, the corners to
design for (slowest for delay, leakiest for leakage, found from the runs rather than assumed), and delay and
leakage against temperature at 0.30 V per process.

Inputs are the rows `zapex.reports.stage` already has: the prediction sweep (direct transients of the sweep cells,
`make predict`), the DC transfer table (leakage, rail-to-rail swing) and the playback rows; each row carries its
`process`. Every number is printed with the cache key of its run.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..corners import CornerList, is_extrapolated
from ..sim.runner import ngspice_version

EXT = " (extrapolated)"
CMD = "make report"
REPORT_VDD = 0.30          # the reduced VDD the temperature tables are read at
DESIGN_DELAY = ("ss", -55.0)     # the corner the brief names for delay ...
DESIGN_LEAK = ("ff", 125.0)      # ... and for leakage; the tables check them against every corner of the runs


def _k(key) -> str:
    return f"`{str(key)[:12]}`" if key else "`-`"


def _t(t: float) -> str:
    return f"{t:g} C" + (EXT if is_extrapolated(t) else "")


def _sel(rows, **kw) -> list[dict]:
    return [r for r in rows if all((abs(r[k] - v) < 1e-9) if isinstance(v, float) else r[k] == v for k, v in kw.items())]


def inv_delay(sweep: list[dict], process: str, flavour: str, temp_c: float, vdd: float) -> dict | None:
    """The slower edge of INVx1 (direct transient of the prediction sweep) at one corner, or None."""
    rows = [r for r in _sel(sweep, process=process, flavour=flavour, temp_c=float(temp_c), vdd_v=float(vdd))
            if str(r["cell"]).startswith("INVx1_") and np.isfinite(r["t_direct_ps"])]
    return max(rows, key=lambda r: r["t_direct_ps"]) if rows else None


def inv_leak(swing: list[dict], process: str, flavour: str, temp_c: float, vdd: float) -> dict | None:
    """INVx1 supply current at input low (DC transfer run) at one corner, or None."""
    rows = [r for r in _sel(swing, process=process, flavour=flavour, temp_c=float(temp_c), vdd_v=float(vdd))
            if r["cell"] == "INVx1" and np.isfinite(r["leak_a"])]
    return rows[0] if rows else None


def _plot(corners: CornerList, sweep, swing, path: Path) -> Path:
    """Delay (top) and leakage (bottom) of INVx1 at 0.30 V against temperature, a line per process, per flavour."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fls = corners.flavours
    fig, axs = plt.subplots(2, len(fls), figsize=(3.4 * len(fls), 4.6), squeeze=False, sharex=True)
    for j, fl in enumerate(fls):
        for p, st in zip(corners.processes, ("-o", "--s", ":^")):
            d = [(t, inv_delay(sweep, p, fl, t, REPORT_VDD)) for t in corners.temps_c]
            d = [(t, r["t_direct_ps"]) for t, r in d if r]
            lk = [(t, inv_leak(swing, p, fl, t, REPORT_VDD)) for t in corners.temps_c]
            lk = [(t, r["leak_a"]) for t, r in lk if r]
            if d:
                axs[0][j].semilogy(*zip(*d), st, ms=3, label=p)
            if lk:
                axs[1][j].semilogy(*zip(*lk), st, ms=3, label=p)
        axs[0][j].set_title(f"INVx1_{fl}, {REPORT_VDD:.2f} V", fontsize=8)
        axs[1][j].set_xlabel("T (C)", fontsize=7)
        for ax in axs[:, j]:
            ax.axvspan(min(corners.temps_c) - 5, -40, color="grey", alpha=0.2)
            ax.grid(alpha=0.3)
            ax.tick_params(labelsize=6)
            ax.legend(fontsize=6)
    axs[0][0].set_ylabel("delay, slower edge (ps)", fontsize=7)
    axs[1][0].set_ylabel("leakage, input low (A)", fontsize=7)
    fig.text(0.01, 0.005, f"{CMD}; cards " + ", ".join(f"7nm_{p.upper()}.pm" for p in corners.processes)
             + f"; {ngspice_version()}; grey: extrapolated (< -40 C)", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=70)
    plt.close(fig)
    return path


# INVx1 from its extracted netlist, 25 C, 20 ps, 1 fF: delay with BSIM-CMG 107 over delay with 111, (VDD, falling output,
# rising output). Measured outside ZAPEX (107 is not on this machine): the kit notes, "the model version behind the
# shipped tables"
MODEL_VERSION_DELAY = ((0.70, 0.95, 0.97), (0.50, 0.92, 0.95), (0.40, 0.84, 0.92), (0.30, 0.68, 0.88))


def model_version_text() -> str:
    """The model version as an uncertainty of every weak-inversion figure, with its numbers."""
    from ..cells.netlist import NETLIST_WORDS, current_netlists
    pts = ", ".join(f"{f:.2f} / {r:.2f} at {v:.2f} V" for v, f, r in MODEL_VERSION_DELAY)
    return (f"Cells from {NETLIST_WORDS[current_netlists()]}. Every delay here is BSIM-CMG 111's, the kit's only model on "
            "this machine; the kit's cards and its shipped tables were made for 107. The version moves delay most in weak "
            f"inversion (INVx1, extracted, 25 C, 20 ps, 1 fF; 107 over 111, falling / rising output: {pts}; the kit "
            "notes, the model version): an uncertainty of every figure at 0.40 V and below that no run here can remove. "
            "How the delay at 0.30 V and the predictable window moved from the plain to the extracted netlists: "
            "reports/space_corners/README.md.")


def summary_lines(corners: CornerList, swing: list[dict], sweep: list[dict], pb: list[dict] | None,
                  fig_dir: Path, fig_rel: str) -> list[str]:
    """The cross-process sections of the space report (markdown lines)."""
    from ..predict.stage import PRED_BOUND, SWEEP_LOAD, SWEEP_SLEW, of_process, window_from_top
    from .stage import lowest_switching
    procs = corners.processes
    sweep = [dict(r, process=r.get("process") or procs[0]) for r in sweep]   # rows without one: first process
    swing = [dict(r, process=r.get("process") or procs[0]) for r in swing]
    L = ["## Per process: lowest predictable VDD per flavour and temperature", "",
         f"Predictable = from the top VDD of the list down, INVx1 and NAND2xp33 (pin A, both edges, {SWEEP_SLEW * 1e12:g} ps,"
         f" {SWEEP_LOAD * 1e15:g} fF) predicted by the ACMX integral within {100 * PRED_BOUND:g} % of the direct BSIM-CMG "
         "transient and, where `make playback` ran, the same cells on the ACMX card of that process and temperature "
         f"within {100 * PRED_BOUND:g} % of BSIM-CMG; `rail` = lowest VDD where every listed cell switches rail to rail"
         " (DC transfer). Each process on its own kit card and its own ACMX fit. The per-process sections below give the"
         " first failure and its measured cause.", "",
         model_version_text(), "",
         "| flavour | temperature | " + " | ".join(f"{p}: predictable down to (V) | {p}: rail to rail (V)" for p in procs) + " |",
         "|---|---|" + "---|---|" * len(procs)]
    for fl in corners.flavours:
        for t in corners.temps_c:
            cells = []
            for p in procs:
                sw = of_process(sweep, p, procs[0])
                w = window_from_top(sw, fl, t, of_process(pb, p), PRED_BOUND) if sw else None
                if w is None or not np.isfinite(w.hi):
                    a = "not run"
                elif np.isfinite(w.lo):
                    at = [r for r in _sel(sw, flavour=fl, temp_c=float(t), vdd_v=float(w.lo)) if r["direct_key"]]
                    a = f"{w.lo:.2f} {_k(at[0]['direct_key'] if at else '')}"
                else:
                    a = f"none ({w.fail_vdd:.2f} V fails: {w.what})"
                v, key, _ = lowest_switching(of_process(swing, p, procs[0]), fl, t)
                b = f"{v:.2f} {_k(key)}" if np.isfinite(v) else "none"
                cells += [a, b]
            L.append(f"| {fl} | {_t(t)} | " + " | ".join(cells) + " |")
    # the corners to design for, found over every process and temperature of the runs
    L += ["", "## The worst case to design for", "",
          f"Over every process and temperature of the list, per flavour and VDD: the corner with the slowest INVx1 (slower"
          f" edge, direct transient, {SWEEP_SLEW * 1e12:g} ps / {SWEEP_LOAD * 1e15:g} fF) and the one with the largest INVx1"
          f" leakage (supply current, input low, DC). The brief's design corners are {DESIGN_DELAY[0]} {_t(DESIGN_DELAY[1])}"
          f" for delay and {DESIGN_LEAK[0]} {_t(DESIGN_LEAK[1])} for leakage; the tables say whether the runs agree and give"
          " the factor against tt 25 C.", "",
          "| flavour | VDD (V) | slowest corner | its delay (ps) | tt 25 C delay (ps) | factor | "
          f"{DESIGN_DELAY[0]} {DESIGN_DELAY[1]:g} C delay (ps) | leakiest corner | its leakage (A) | tt 25 C leakage (A) | factor | "
          f"{DESIGN_LEAK[0]} {DESIGN_LEAK[1]:g} C leakage (A) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    agree_d, agree_l = [], []
    for fl in corners.flavours:
        for v in corners.vdd_v:
            d = [(p, t, inv_delay(sweep, p, fl, t, v)) for p in procs for t in corners.temps_c]
            d = [x for x in d if x[2]]
            lk = [(p, t, inv_leak(swing, p, fl, t, v)) for p in procs for t in corners.temps_c]
            lk = [x for x in lk if x[2]]
            if not d and not lk:
                continue
            ref_d, ref_l = inv_delay(sweep, "tt", fl, 25.0, v), inv_leak(swing, "tt", fl, 25.0, v)
            des_d = inv_delay(sweep, DESIGN_DELAY[0], fl, DESIGN_DELAY[1], v)
            des_l = inv_leak(swing, DESIGN_LEAK[0], fl, DESIGN_LEAK[1], v)
            cells = []
            if d:
                p, t, r = max(d, key=lambda x: x[2]["t_direct_ps"])
                agree_d.append((p, t) == DESIGN_DELAY)
                f = f"{r['t_direct_ps'] / ref_d['t_direct_ps']:.2f}" if ref_d else "-"
                cells += [f"{p} {_t(t)}", f"{r['t_direct_ps']:.4g} {_k(r['direct_key'])}",
                          f"{ref_d['t_direct_ps']:.4g} {_k(ref_d['direct_key'])}" if ref_d else "-", f,
                          f"{des_d['t_direct_ps']:.4g} {_k(des_d['direct_key'])}" if des_d else "not run"]
            else:
                cells += ["-"] * 5
            if lk:
                p, t, r = max(lk, key=lambda x: x[2]["leak_a"])
                agree_l.append((p, t) == DESIGN_LEAK)
                f = f"{r['leak_a'] / ref_l['leak_a']:.3g}" if ref_l else "-"
                cells += [f"{p} {_t(t)}", f"{r['leak_a']:.3e} {_k(r['key'])}",
                          f"{ref_l['leak_a']:.3e} {_k(ref_l['key'])}" if ref_l else "-", f,
                          f"{des_l['leak_a']:.3e} {_k(des_l['key'])}" if des_l else "not run"]
            else:
                cells += ["-"] * 5
            L.append(f"| {fl} | {v:.2f} | " + " | ".join(cells) + " |")
    L += ["", f"Measured: the slowest corner is {DESIGN_DELAY[0]} {_t(DESIGN_DELAY[1])} in {sum(agree_d)} of {len(agree_d)}"
          f" flavour/VDD rows; the leakiest is {DESIGN_LEAK[0]} {_t(DESIGN_LEAK[1])} in {sum(agree_l)} of {len(agree_l)}."
          " Where another corner is named, that is the one to design for at that flavour and VDD (e.g. a hot corner is"
          " slower than a cold one at high VDD when the temperature inversion point of the flavour lies below that VDD)."]
    # delay and leakage against temperature at 0.30 V per process
    png = _plot(corners, sweep, swing, fig_dir / "space_process_temp.png")
    L += ["", f"## Delay and leakage against temperature at {REPORT_VDD:.2f} V, per process", "",
          f"INVx1, slower edge of the direct transient ({SWEEP_SLEW * 1e12:g} ps, {SWEEP_LOAD * 1e15:g} fF) and supply"
          " current at input low (DC).", "",
          "| flavour | temperature | " + " | ".join(f"{p} delay (ps)" for p in procs) + " | "
          + " | ".join(f"{p} leakage (A)" for p in procs) + " |",
          "|---|---|" + "---|" * (2 * len(procs))]
    for fl in corners.flavours:
        for t in corners.temps_c:
            ds = [inv_delay(sweep, p, fl, t, REPORT_VDD) for p in procs]
            ls = [inv_leak(swing, p, fl, t, REPORT_VDD) for p in procs]
            L.append(f"| {fl} | {_t(t)} | "
                     + " | ".join(f"{r['t_direct_ps']:.4g} {_k(r['direct_key'])}" if r else "n/a" for r in ds) + " | "
                     + " | ".join(f"{r['leak_a']:.3e} {_k(r['key'])}" if r else "n/a" for r in ls) + " |")
    L += ["", f"![delay and leakage vs temperature per process]({fig_rel}/{png.name})", "",
          f"Figure: `{CMD}`; {ngspice_version()}; shaded band below -40 C{EXT}.", ""]
    return L
