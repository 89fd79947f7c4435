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
