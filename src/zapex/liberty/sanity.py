"""Table sanity of a written Liberty: delay and transition never fall as the load grows, and no entry
stands out of its row and column. Run on every library the writer writes (`writer._write`).

Indices come from the library header (the lu_table_template each table names), never from code.
- Monotone in load: an entry may not fall below its left neighbour by more than MONO_TOL (relative).
  Entry-wise numerical noise (change under a 4x finer step, reports/liberty_build.md) is <= 0.15 % at
  0.70 V and <= 0.55 % at 0.30 V, and of one sign along a row (the same step rule), so neighbour
  differences carry less of it; no clean ZAPEX table falls by more than MONO_TOL.
  One physical exception, kept out of the findings and listed by `slow_input_drops`: an output
  transition may fall slightly with load when the input ramp is much slower than the output edge
  (slew >= SLOW_INPUT x transition): the later output crossing meets a further-driven input. Measured:
  BUFx4_R at 0.30 V, 9010 ps input, rise_transition 552.27 / 549.29 / 547.45 ps at 0.069 / 0.18 /
  0.36 fF, unchanged to 0.003 % with a 4x and a 16x finer step.
- Outlier: each entry against the linear inter/extrapolation of its neighbours along the load axis and
  along the slew axis (axes of >= 5 points); flagged when it misses both by more than OUTLIER_TOL. The clean
  libraries' largest such miss is printed by `make verify` (reports/paths.md) so the margin is visible.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .parser import Group, read_liberty

from ..gates.catalogue import GATES

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
MONO_TOL = GATES["sanity.falls_with_load"].limit
OUTLIER_TOL = GATES["sanity.outlier"].limit
OUTLIER_MIN_POINTS = 5   # an axis with fewer points (test sub-grids) is too coarse to predict an entry from
SLOW_INPUT = 4.0 # see the module docstring: transition drops with load where slew >= 4 x transition
FLOOR = 0.02     # relative comparisons divide by at least 2 % of the table's largest |entry|


class TableSanityError(ValueError):
    """A written Liberty holds a table that falls with load or an entry out of line with its neighbours."""


@dataclass(frozen=True)
class Finding:
    cell: str
    pin: str
    related_pin: str
    when: str
    table: str
    slew_ps: float
    load_ff: float
    value: float
    kind: str        # 'falls with load' or 'outlier'
    detail: str

    def __str__(self) -> str:
        w = f" when {self.when}" if self.when else ""
        return (f"{self.cell} {self.related_pin}->{self.pin}{w} {self.table} at {self.slew_ps:g} ps, "
                f"{self.load_ff:g} fF = {self.value:g}: {self.kind} ({self.detail})")


def _predict(x: np.ndarray, y: np.ndarray, k: int) -> tuple[float, float]:
    """(linear interpolation of y at x[k] from its neighbours, or extrapolation from the two nearest;
    the larger magnitude of those two neighbours)."""
    n = len(x)
    if n < OUTLIER_MIN_POINTS:
        return float("nan"), 0.0
    a, b = (k - 1, k + 1) if 0 < k < n - 1 else ((1, 2) if k == 0 else (n - 3, n - 2))
    return float(y[a] + (y[b] - y[a]) * (x[k] - x[a]) / (x[b] - x[a])), float(max(abs(y[a]), abs(y[b])))


def _floor(vals: np.ndarray) -> float:
    """Smallest magnitude a relative comparison divides by: delays may be near zero or negative (a slow
    input ramp into a fast gate), so values are compared on the scale of the table's largest entry."""
    return FLOOR * float(np.max(np.abs(vals))) + 1e-30


def outlier_miss(vals: np.ndarray, slews: np.ndarray, loads: np.ndarray) -> np.ndarray:
    """Per entry: the smaller of its misses against the row and the column predictions, each relative to
    the largest magnitude among the entry, the prediction and the two neighbours it comes from (delays
    cross zero under slow inputs, where a bare relative error means nothing)."""
    ns, nl = vals.shape
    out = np.zeros_like(vals)
    fl = _floor(vals)
    for i in range(ns):
        for j in range(nl):
            v = vals[i, j]
            misses = []
            for p, scale in (_predict(loads, vals[i, :], j), _predict(slews, vals[:, j], i)):
                if np.isfinite(p):
                    misses.append(abs(v - p) / max(abs(v), abs(p), scale, fl))
            out[i, j] = min(misses) if misses else 0.0
    return out


def load_drops(vals: np.ndarray, slews: np.ndarray, transition: bool = True) -> np.ndarray:
    """Per pair of load neighbours: the relative change from the smaller load (negative: falls with load);
    slow-input transition compression (physical, see the module docstring) counts as 0."""
    fl = _floor(vals)
    drop = (vals[:, 1:] - vals[:, :-1]) / np.maximum(np.maximum(np.abs(vals[:, 1:]), np.abs(vals[:, :-1])), fl)
    if transition:
        drop[slews[:, None] >= SLOW_INPUT * vals[:, 1:]] = 0.0
    return drop


def worst_fall(vals: np.ndarray, slews: np.ndarray, transition: bool = True) -> float:
    """Largest fall of an entry below its smaller-load neighbour (0 for a table that never falls;
    NaN for a table with a non-finite entry, or a non-positive transition)."""
    if not np.all(np.isfinite(vals)) or (transition and np.any(vals <= 0)):
        return float("nan")
    return float(max(0.0, -np.min(load_drops(vals, slews, transition)))) if vals.shape[1] > 1 else 0.0


def table_findings(vals: np.ndarray, slews: np.ndarray, loads: np.ndarray, transition: bool = True
                   ) -> list[tuple[int, int, str, str]]:
    """(slew index, load index, kind, detail) of every bad entry of one table (delays may be negative)."""
    found = []
    bad = ~np.isfinite(vals) | ((vals <= 0) if transition else False)
    if np.any(bad):
        for i, j in zip(*np.nonzero(bad)):
            found.append((int(i), int(j), "not finite" if not np.isfinite(vals[i, j]) else "not positive", f"{vals[i, j]}"))
        return found
    drop = load_drops(vals, slews, transition)
    for i, j in zip(*np.nonzero(drop < -MONO_TOL)):
        found.append((int(i), int(j) + 1, "falls with load",
                      f"{100 * drop[i, j]:+.1f}% from {vals[i, j]:g} at the next smaller load"))
    miss = outlier_miss(vals, slews, loads)
    for i, j in zip(*np.nonzero(miss > OUTLIER_TOL)):
        found.append((int(i), int(j), "outlier", f"misses both neighbour lines by >= {100 * miss[i, j]:.0f}%"))
    return found


def _templates(lib: Group) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """Delay templates (input slew x output load); constraint and pulse-width templates are not of this check."""
    return {t.name: (np.array(t.floats("index_1")), np.array(t.floats("index_2"))) for t in lib.find("lu_table_template")
            if t.attrs.get("variable_1") == "input_net_transition"
            and t.attrs.get("variable_2") == "total_output_net_capacitance"}


def iter_tables(lib: Group):
    """(cell, pin, timing group, table name, values, slew index, load index) with indices from the header."""
    tmpl = _templates(lib)
    for cell in lib.find("cell"):
        for pin in cell.find("pin"):
            for t in pin.find("timing"):
                for k in TABLES:
                    for g in t.find(k):
                        if g.name not in tmpl:
                            raise KeyError(f"{cell.name} pin {pin.name}: {k} names template '{g.name}', which is not "
                                           "an input_net_transition x total_output_net_capacitance template")
                        s, c = tmpl[g.name]
                        if "index_1" in g.complex:
                            s = np.array(g.floats("index_1"))
                        if "index_2" in g.complex:
                            c = np.array(g.floats("index_2"))
                        yield cell.name, pin.name, t, k, np.array(g.table()), s, c


def check_library(path: Path) -> list[Finding]:
    """Every sanity finding of a Liberty file (empty = sane)."""
    lib = read_liberty(path)
    out = []
    for cell, pin, t, k, vals, s, c in iter_tables(lib):
        for i, j, kind, detail in table_findings(vals, s, c, k.endswith("transition")):
            out.append(Finding(cell, pin, t.attrs.get("related_pin", ""), t.attrs.get("when", ""), k,
                               float(s[i]), float(c[j]), float(vals[i, j]), kind, detail))
    return out


def slow_input_drops(path: Path) -> list[str]:
    """Transition entries that fall with load by more than MONO_TOL under a slow input (the exception)."""
    out = []
    for cell, pin, t, k, vals, s, c in iter_tables(read_liberty(path)):
        if not k.endswith("transition"):
            continue
        drop = (vals[:, 1:] - vals[:, :-1]) / vals[:, :-1]
        for i, j in zip(*np.nonzero((drop < -MONO_TOL) & (s[:, None] >= SLOW_INPUT * vals[:, 1:]))):
            out.append(f"{cell} {t.attrs.get('related_pin')} {t.attrs.get('when', '')} {k} at {s[i]:g} ps: "
                       f"{vals[i, j]:g} -> {vals[i, j + 1]:g} from {c[j]:g} to {c[j + 1]:g} fF ({100 * drop[i, j]:+.2f} %)")
    return out


def worst_fall_of(path: Path) -> tuple[float, str]:
    """Largest fall with load over the library's delay/transition tables and where (NaN: a bad entry)."""
    worst, where = 0.0, "no entry falls with load"
    for cell, pin, t, k, vals, s, c in iter_tables(read_liberty(path)):
        w = worst_fall(vals, s, k.endswith("transition"))
        if not np.isfinite(w) or w > worst:
            worst, where = w, f"{cell} {t.attrs.get('related_pin')} {t.attrs.get('when', '')} {k}"
            if not np.isfinite(w):
                break
    return worst, where


def worst_outlier_miss(path: Path) -> tuple[float, str]:
    """Largest outlier miss over the library's tables and where (for the report's margin line)."""
    lib = read_liberty(path)
    worst, where = 0.0, ""
    for cell, pin, t, k, vals, s, c in iter_tables(lib):
        m = outlier_miss(vals, s, c)
        if not np.all(np.isfinite(m)):   # a non-finite entry: no number, the gate fails
            return float("nan"), f"{cell} {t.attrs.get('related_pin')} {t.attrs.get('when', '')} {k}: non-finite entry"
        if m.max() > worst:
            i, j = np.unravel_index(m.argmax(), m.shape)
            worst = float(m.max())
            where = f"{cell} {t.attrs.get('related_pin')} {t.attrs.get('when', '')} {k} at {s[i]:g} ps, {c[j]:g} fF"
    return worst, where


def assert_sane(path: Path) -> None:
    """Raise TableSanityError listing the findings of a written library."""
    bad = check_library(path)
    if bad:
        lines = "\n  ".join(str(f) for f in bad[:20])
        more = f"\n  ... and {len(bad) - 20} more" if len(bad) > 20 else ""
        raise TableSanityError(f"{path}: {len(bad)} table entries fail the sanity check:\n  {lines}{more}")
