"""Device plots (matplotlib Agg, small PNGs): gm/ID vs VGS with extracted points, parameters vs temperature."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import pandas as pd  # noqa: E402

from ..kit import FLAVOUR_VT  # noqa: E402

PLOT_TEMPS = (-55.0, 25.0, 125.0)


def gmid_plot(out: list[dict], flavour: str, path: Path) -> Path | None:
    """gm/ID at VDS = phi_t/2 vs VGS for both polarities of a flavour, plateau and VT0 marked."""
    vt = FLAVOUR_VT[flavour]
    sel = [o for o in out if o["row"]["device"].endswith("_" + vt) and o["row"]["temp_c"] in PLOT_TEMPS]
    if not sel:
        return None
    fig, axs = plt.subplots(1, 2, figsize=(7.5, 3.0), sharey=True)
    for ax, pol in zip(axs, ("nmos", "pmos")):
        for o in sorted((o for o in sel if o["row"]["polarity"] == pol), key=lambda o: o["row"]["temp_c"]):
            g, t = o["gmid"], o["row"]["temp_c"]
            lab = f"{t:g} C" + (" (extrap.)" if o["row"]["extrapolated"] else "")
            ln, = ax.plot(g["vgs"], g["gm_id"], lw=0.8, label=lab)
            lo, hi = g["plateau"]
            ax.hlines(g["gm_id_max"], lo, hi, colors=ln.get_color(), lw=3, alpha=0.5)
            y = np.interp(g["vgs_t"], g["vgs"], g["gm_id"])
            ax.plot([g["vgs_t"]], [y], "o", color=ln.get_color(), ms=4)
        ax.set_title(f"{pol}_{vt}", fontsize=9)
        ax.set_xlabel("|VGS| (V)", fontsize=8)
        ax.set_ylim(0, 60)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6)
    axs[0].set_ylabel("gm/ID (1/V) at VDS = phi_t/2", fontsize=8)
    fig.suptitle("bar: plateau (n); dot: gm/ID = 0.531 max (VT)", fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return path


def temp_plot(params: pd.DataFrame, path: Path) -> Path:
    """VT0, n, IS (refined and gm/ID) against temperature per flavour; extrapolated points hollow."""
    fig, axs = plt.subplots(1, 3, figsize=(9, 2.8))
    for (dev, g) in params.groupby("device", sort=True):
        g = g.sort_values("temp_c")
        for ax, col, gcol in zip(axs, ("vt0_v", "n", "i_s_a"), ("vt0_gmid_v", "n_gmid", "i_s_gmid_a")):
            ln, = ax.plot(g.temp_c, g[col], "-", lw=1, label=dev)
            ex = g.extrapolated.astype(bool)
            ax.plot(g.temp_c[~ex], g[col][~ex], "o", color=ln.get_color(), ms=3)
            ax.plot(g.temp_c[ex], g[col][ex], "o", mfc="none", color=ln.get_color(), ms=4)
            ax.plot(g.temp_c, g[gcol], ":", color=ln.get_color(), lw=0.8)
    for ax, t in zip(axs, ("VT0 (V)", "n", "IS (A)")):
        ax.set_title(t + "  (solid lmfit, dotted gm/ID)", fontsize=7)
        ax.set_xlabel("T (C); hollow = extrapolated", fontsize=7)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    axs[2].set_yscale("log")
    axs[0].legend(fontsize=5, ncol=2)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return path


def make_all(out: list[dict], params: pd.DataFrame, root: Path) -> list[Path]:
    """All device plots under root."""
    paths = [gmid_plot(out, f, root / f"gmid_{f}.png") for f in ("R", "L", "SL")]
    paths.append(temp_plot(params, root / "params_vs_temp.png"))
    return [p for p in paths if p]


def _map(ax, lut, err: np.ndarray, lim: float, title: str):
    """Signed error map (%) over the LUT grid, VDS > 0; grey where ID < 1 nA (not fitted)."""
    G, D = np.meshgrid(lut.vgs, lut.vds, indexing="ij")
    e = np.where((D > 0) & (lut.id >= 1e-9), err, np.nan)[::2, ::2]   # 10 mV cells: small PNGs
    im = ax.pcolormesh(lut.vgs[::2], lut.vds[::2], e.T, cmap=plt.get_cmap("RdBu_r", 10), vmin=-lim, vmax=lim,
                       shading="auto")   # 10 colour steps: readable, and the PNG stays small
    ax.set_facecolor("0.85")
    ax.set_title(title, fontsize=7)
    ax.tick_params(labelsize=6)
    return im


def extended_plots(params: pd.DataFrame, comb: dict, root: Path, process: str, temp_c: float = 25.0) -> list[Path]:
    """Error maps of both models (written rows; a row left out is an empty panel marked so), of every ladder level
    (the candidates' fits), and the temperature laws with the written per-temperature rows (PNG, small)."""
    from . import acm, acmx
    root.mkdir(parents=True, exist_ok=True)
    xp = comb["params"]
    xp = xp[xp.process == process]
    cx = comb.get("candidates", comb["params"])
    temps = sorted(set(cx[cx.process == process].temp_c))
    t = min(temps, key=lambda x: abs(x - temp_c))   # the ladder's temperature (extended.fit_device)
    devs = [d for d in ("nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt")
            if (process, d, t) in comb["luts"]]
    luts = {d: comb["luts"][(process, d, t)] for d in devs}
    out = []
    # 1. both models side by side
    fig, axs = plt.subplots(2, len(devs), figsize=(2.3 * len(devs), 4.4), squeeze=False)
    i4 = ix = None
    for k, d in enumerate(devs):
        lut = luts[d]
        r4 = params[(params.process == process) & (params.device == d) & np.isclose(params.temp_c, t)]
        rx = xp[(xp.device == d) & np.isclose(xp.temp_c, t)]
        G, D = np.meshgrid(lut.vgs, lut.vds, indexing="ij")
        nan = np.full(G.shape, np.nan)   # a row left out of what is written: no map, the title says so
        with np.errstate(all="ignore"):
            e4 = nan if not len(r4) else (acm.id_4pm(G, D, r4.vt0_v.iloc[0], r4.i_s_a.iloc[0], r4.n.iloc[0],
                                                     r4.sigma.iloc[0], t) / lut.id - 1) * 100
            ex = nan if not len(rx) else (acmx.id_acmx(G, D, {k2: float(rx[k2].iloc[0]) for k2 in acmx.ALL_PARAMS},
                                                       t) / lut.id - 1) * 100
        a = _map(axs[0][k], lut, e4, 50, f"4PM {d}" + ("" if len(r4) else " (left out)"))
        b = _map(axs[1][k], lut, ex, 5, f"ACMX {d}" + ("" if len(rx) else " (left out)"))
        i4, ix = (a if len(r4) or i4 is None else i4), (b if len(rx) or ix is None else ix)
        axs[1][k].set_xlabel("|VGS| (V)", fontsize=7)
    axs[0][0].set_ylabel("|VDS| (V)", fontsize=7)
    axs[1][0].set_ylabel("|VDS| (V)", fontsize=7)
    fig.colorbar(i4, ax=list(axs[0]), shrink=0.8).ax.tick_params(labelsize=6)
    fig.colorbar(ix, ax=list(axs[1]), shrink=0.8).ax.tick_params(labelsize=6)
    fig.suptitle(f"model / ngspice - 1 (%) at {t:g} C, {process}: 4PM (top, +-50 %), ACMX (bottom, +-5 %); "
                 "grey: ID < 1 nA", fontsize=8)
    p = root / f"models_{process}_{t:g}c.png"
    fig.savefig(p, dpi=50)
    plt.close(fig)
    out.append(p)
    # 2. the ladder
    lad = comb["ladder"]
    lad = lad[(lad.process == process) & np.isclose(lad.temp_c, t)]
    levels = list(dict.fromkeys(lad.level))
    fig, axs = plt.subplots(len(levels), len(devs), figsize=(1.9 * len(devs), 1.6 * len(levels)), squeeze=False)
    for i, lv in enumerate(levels):
        for k, d in enumerate(devs):
            row = lad[(lad.level == lv) & (lad.device == d)].iloc[0]
            lut = luts[d]
            G, D = np.meshgrid(lut.vgs, lut.vds, indexing="ij")
            with np.errstate(all="ignore"):
                e = (acmx.id_acmx(G, D, row.params, t) / lut.id - 1) * 100
            im = _map(axs[i][k], lut, e, 10, f"{lv} {d}: {row.heldout_max_err_pct:.1f} %")
            axs[i][k].set_xticks([])
            axs[i][k].set_yticks([])
    fig.colorbar(im, ax=axs.ravel().tolist(), shrink=0.5).ax.tick_params(labelsize=6)
    fig.suptitle(f"ACMX term ladder at {t:g} C: error map per level (+-10 %), x |VGS|, y |VDS| 0..0.7 V; "
                 "title: worst held-out error", fontsize=8)
    p = root / f"ladder_{process}_{t:g}c.png"
    fig.savefig(p, dpi=42)
    plt.close(fig)
    out.append(p)
    # 3. the laws
    lw = comb["laws"]
    lw = lw[lw.process == process] if "process" in lw.columns else lw
    names = list(acmx.CURRENT_PARAMS)
    fig, axs = plt.subplots(3, 4, figsize=(11, 6.5))
    from .laws import law_value
    tt = np.linspace(min(temps), max(temps), 50)
    for ax, nm in zip(axs.ravel(), names):
        for d in devs:
            g = xp[xp.device == d].sort_values("temp_c")
            ln, = ax.plot(g.temp_c, g[nm], "o", ms=3, label=d)
            r = lw[(lw.device == d) & (lw.param == nm)] if len(lw) else lw
            if len(r):
                r = r.iloc[0]
                ax.plot(tt, [law_value(nm, (r.t_lo, r.value_lo, r.t_hi, r.value_hi), x) for x in tt], "-",
                        color=ln.get_color(), lw=0.8)
        ax.axvspan(min(temps) - 5, -40, color="grey", alpha=0.2)
        ax.set_title(nm, fontsize=8)
        ax.tick_params(labelsize=6)
        if nm == "i_s":
            ax.set_yscale("log")
    for ax in axs.ravel()[len(names):]:
        ax.set_visible(False)
    axs[0][0].legend(fontsize=5)
    fig.suptitle("ACMX parameters: per-temperature fits (dots) and joint laws (lines, fitted on -40..125 C); "
                 "grey: extrapolated", fontsize=8)
    fig.tight_layout()
    p = root / f"laws_{process}.png"
    fig.savefig(p, dpi=48)
    plt.close(fig)
    out.append(p)
    return out
