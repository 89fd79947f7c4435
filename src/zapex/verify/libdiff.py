"""Two libraries of the same cells against each other: how far the tables of one move from the other's.

Used where one change of input moves every table (the space corners from extracted netlists against the earlier
run from the plain CDL). Per cell and table kind (delay: cell_rise/cell_fall, transition), the ratio b/a at every
index point of `a` that lies inside `b`'s index (b read by its own bilinear lookup, as a tool reads it), matched by
arc (related_pin, pin, `when`); the median and the range of the ratios.

    python -m zapex.verify.libdiff A.lib B.lib      (a markdown table on stdout)
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from ..liberty.release import cells_of
from ..liberty.replay import LibArc, bilinear, lib_arcs

KINDS = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition")}


def _inside(idx: np.ndarray, v: float) -> bool:
    return idx[0] * (1 - 1e-9) <= v <= idx[-1] * (1 + 1e-9)


def arc_ratios(a: LibArc, b: LibArc, tables: tuple[str, ...]) -> list[float]:
    """b/a at a's index points inside b's index, over the named tables both arcs hold."""
    out = []
    for k in tables:
        if k not in a.tables or k not in b.tables:
            continue
        xa, ya, za = a.tables[k]
        xb, yb, zb = b.tables[k]
        for i, s in enumerate(xa):
            for j, c in enumerate(ya):
                if _inside(xb, s) and _inside(yb, c) and za[i, j] > 0:
                    out.append(bilinear(xb, yb, zb, s, c) / za[i, j])
    return out


def cell_ratios(a_lib: Path, b_lib: Path, cell: str) -> dict[str, list[float]]:
    """Per table kind, every ratio b/a of one cell's matched arcs."""
    bs = {(x.related_pin, x.pin, x.when): x for x in lib_arcs(b_lib, cell)}
    out: dict[str, list[float]] = {k: [] for k in KINDS}
    for a in lib_arcs(a_lib, cell):
        b = bs.get((a.related_pin, a.pin, a.when))
        if b is None:
            continue
        for kind, tables in KINDS.items():
            out[kind] += arc_ratios(a, b, tables)
    return out


def rows(a_lib: Path, b_lib: Path) -> list[dict]:
    """One row per cell both libraries hold and table kind: points, median, least and greatest ratio b/a."""
    in_b = set(cells_of(b_lib.read_text()))
    shared = [c for c in cells_of(a_lib.read_text()) if c in in_b]
    out = []
    for cell in shared:
        for kind, r in cell_ratios(a_lib, b_lib, cell).items():
            v = np.array(r)
            out.append({"cell": cell, "kind": kind, "points": int(v.size),
                        "median": float(np.median(v)) if v.size else float("nan"),
                        "least": float(v.min()) if v.size else float("nan"),
                        "greatest": float(v.max()) if v.size else float("nan")})
    return out


def markdown(rs: list[dict]) -> list[str]:
    lines = ["| cell | table | points | median ratio | least | greatest |", "| --- | --- | --- | --- | --- | --- |"]
    lines += [f"| {r['cell']} | {r['kind']} | {r['points']} | {r['median']:.3f} | {r['least']:.3f} | {r['greatest']:.3f} |"
              for r in rs]
    return lines


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python -m zapex.verify.libdiff A.lib B.lib")
    print("\n".join(markdown(rows(Path(sys.argv[1]), Path(sys.argv[2])))))
