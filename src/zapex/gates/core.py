"""A gate: a bound that a measured figure passes or fails; the one list of figures not yet met.

Every bound ZAPEX states is a `Gate` (zapex.gates.catalogue): a limit, a side (at most / at least),
a unit and the command that measures it. A stage measures its figures (`Figure`: gate, scope,
measured value, detail) and records them under out/gates/<corner list>/<stage>.csv; `check` holds them
against reports/unmet.md, the one list of figures not yet met (figure, bound, measured, cause, issue,
command). A miss is allowed only while it has its row; a row whose figure is met must go.
NaN, an empty set or a missing scope measures NaN, and NaN fails every gate.
"""
from __future__ import annotations

import csv
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable

from .. import REPO_ROOT

UNMET_COLS = ("figure", "bound", "measured", "cause", "issue", "command")
FIGURE_COLS = ("figure", "gate", "scope", "bound", "measured", "value", "passed", "detail", "command", "stage")


class GateError(RuntimeError):
    """A gate missed without its row in the unmet list, or a listed figure that is met."""


@dataclass(frozen=True)
class Gate:
    """One bound: `measured <= limit` (upper) or `measured >= limit`; units are SI or fractions."""

    name: str          # 'paths.end_to_end'
    what: str          # what is measured, one line
    limit: float
    unit: str          # '%' (a fraction shown in %), 'ps', 'mV', 'x' (a ratio to a tolerance), 'count'
    command: str       # the command that measures it
    upper: bool = True
    accuracy: bool = False   # against an independent reference: never listed; a miss leaves the item out
    label: str = ""          # a few words for the left-out lines ('pin capacitance, median')

    def passes(self, measured: float) -> bool:
        """True when the measured value is a number on the right side of the limit (NaN fails)."""
        m = float(measured)
        return math.isfinite(m) and (m <= self.limit if self.upper else m >= self.limit)

    def show(self, value: float) -> str:
        """A value in the gate's unit, as the list and the reports print it."""
        v = float(value)
        if not math.isfinite(v):
            return "none measured" if math.isnan(v) else f"{v}"
        if self.unit == "%":
            return f"{100 * v:.2f} %"
        if self.unit == "ps":
            return f"{v * 1e12:.3g} ps"
        if self.unit == "mV":
            return f"{v * 1e3:.2f} mV"
        if self.unit == "x":
            return f"{v:.3g} x tolerance"
        return f"{v:g}"

    @property
    def bound(self) -> str:
        return f"{'<=' if self.upper else '>='} {self.show(self.limit)}"

    def figure(self, scope: str, measured: float, detail: str = "") -> "Figure":
        return Figure(self, scope, float(measured), detail)


@dataclass(frozen=True)
class Figure:
    """One measured figure: a gate at a scope (a corner, a process, ...)."""

    gate: Gate
    scope: str
    measured: float
    detail: str = ""

    @property
    def id(self) -> str:
        return f"{self.gate.name} {self.scope}"

    @property
    def passed(self) -> bool:
        return self.gate.passes(self.measured)

    def row(self, stage: str) -> dict:
        return dict(figure=self.id, gate=self.gate.name, scope=self.scope, bound=self.gate.bound,
                    measured=self.gate.show(self.measured), value=repr(self.measured), passed=int(self.passed),
                    detail=self.detail, command=self.gate.command, stage=stage)


# ------------------------------------------------------------------ the unmet list
def unmet_path() -> Path:
    """reports/unmet.md of the repository ($ZAPEX_UNMET for tests): one list, whatever $ZAPEX_REPORTS says."""
    return Path(os.environ.get("ZAPEX_UNMET", REPO_ROOT / "reports" / "unmet.md"))


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def tables(text: str) -> list[tuple[tuple[str, ...], list[list[str]]]]:
    """Every Markdown table of a text: (lower-cased header, rows of cells), in order."""
    out, cur = [], None
    for ln in text.splitlines():
        if ln.lstrip().startswith("|"):
            c = _cells(ln)
            if cur is None:
                cur = (tuple(x.lower() for x in c), [])
                out.append(cur)
            elif not all(re.fullmatch(r":?-+:?", x) for x in c):
                cur[1].append(c)
        else:
            cur = None
    return out


def read_unmet(path: Path | None = None) -> list[dict]:
    """Rows of the unmet list's figure table (figure ids without backticks); a malformed table is an error, and
    so is a row for an accuracy gate: a miss there leaves its item out of what ZAPEX writes instead."""
    p = path or unmet_path()
    if not p.is_file():
        raise GateError(f"{p} missing: the unmet list must exist (a table with columns {' | '.join(UNMET_COLS)})")
    tabs = tables(p.read_text())
    if not tabs:
        raise GateError(f"{p}: no table; expected columns {' | '.join(UNMET_COLS)}")
    figs = [t for t in tabs if t[0] == UNMET_COLS]
    if not figs:
        raise GateError(f"{p}: table columns {tabs[0][0]}, expected {UNMET_COLS}")
    rows = []
    for c in figs[0][1]:
        if len(c) != len(UNMET_COLS):
            raise GateError(f"{p}: row '| {' | '.join(c)} |' has {len(c)} cells, expected {len(UNMET_COLS)}")
        rows.append(dict(zip(UNMET_COLS, [x.strip("`") if k == "figure" else x for k, x in zip(UNMET_COLS, c)])))
    ids = [r["figure"] for r in rows]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise GateError(f"{p}: figures listed twice: {', '.join(dup)}")
    from .catalogue import GATES
    acc = [r["figure"] for r in rows if getattr(GATES.get(r["figure"].split()[0]), "accuracy", False)]
    if acc:
        raise GateError(f"{p}: accuracy gates never stand on the list: {', '.join(acc)}; what misses is left out of "
                        "what ZAPEX writes and listed by name under 'Left out' (zapex.gates.judge)")
    return rows


def update_measured(rows: Iterable[dict], path: Path | None = None) -> None:
    """Write the current measured value into the list's rows for the figures given (cause/issue untouched)."""
    p = path or unmet_path()
    now = {r["figure"]: r["measured"] for r in rows}
    out = []
    for ln in p.read_text().splitlines():
        c = _cells(ln) if ln.lstrip().startswith("|") else []
        if len(c) == len(UNMET_COLS) and c[0].strip("`") in now and c[2] != now[c[0].strip("`")]:
            c[2] = now[c[0].strip("`")]
            ln = "| " + " | ".join(c) + " |"
        out.append(ln)
    p.write_text("\n".join(out) + "\n")


@dataclass(frozen=True)
class Verdict:
    met: list[dict]
    listed: list[dict]       # misses that have their row
    unlisted: list[dict]     # misses without a row: the run fails
    stale: list[dict]        # rows whose figure is met: the run fails

    @property
    def ok(self) -> bool:
        return not self.unlisted and not self.stale

    def lines(self) -> list[str]:
        out = [f"UNLISTED MISS {r['figure']}: {r['measured']} (bound {r['bound']}) {r['detail']} -> add its row to "
               f"reports/unmet.md (cause, issue) or fix it" for r in self.unlisted]
        out += [f"MET BUT LISTED {r['figure']}: {r['measured']} (bound {r['bound']}) -> remove its row from "
                f"reports/unmet.md" for r in self.stale]
        return out


def reconcile(figures: Iterable[dict], unmet: Iterable[dict]) -> Verdict:
    """Hold measured figure rows (`Figure.row`) against the unmet list's rows."""
    listed_ids = {r["figure"] for r in unmet}
    met, listed, unlisted, stale = [], [], [], []
    for f in figures:
        ok = str(f["passed"]) in ("1", "True")
        if ok:
            (stale if f["figure"] in listed_ids else met).append(f)
        else:
            (listed if f["figure"] in listed_ids else unlisted).append(f)
    return Verdict(met, listed, unlisted, stale)


# ------------------------------------------------------------------ recorded figures of a run
def run_label(corners) -> str:
    """'' for a corner list of the project (corners/*.corners) as written; otherwise '@<list>' ('+cells' when
    `--cells` replaced its cells), so that an ad-hoc run's figures never stand for the project's."""
    from ..corners import load_corners
    src = Path(corners.source) if corners.source else REPO_ROOT / "corners" / "default.corners"
    if not src.is_file():
        return f"@{src.stem}"
    own = src.resolve().parent == (REPO_ROOT / "corners").resolve()
    same = load_corners(src).cells == corners.cells
    return "" if own and same else f"@{src.stem}" + ("" if same else "+cells")


def gates_dir(corners) -> Path:
    """out/gates/<corner list stem>[+cells]/: the figures each stage measured for that list."""
    from ..sim.cache import out_dir
    stem = Path(corners.source).stem if corners.source else "default"
    lab = run_label(corners)
    return out_dir() / "gates" / (stem + ("+cells" if lab.endswith("+cells") else ""))


def write_rows(path: Path, cols: tuple[str, ...], rows: Iterable[dict]) -> Path:
    """A CSV of dict rows with a fixed header (the records under out/gates/ and reports/)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as fh:
        w = csv.DictWriter(fh, cols)
        w.writeheader()
        w.writerows(rows)
    return path


def read_rows(path: Path) -> list[dict]:
    with path.open() as fh:
        return list(csv.DictReader(fh))


def recorded_files(corners, suffix: str, stages: Iterable[str] | None = None) -> list[dict]:
    """Rows of a corner list's records <stage><suffix> (every stage, or the ones named)."""
    d = gates_dir(corners)
    if not d.is_dir():
        return []
    files = (sorted(p for p in d.glob(f"*{suffix}") if p.name.count(".") == suffix.count("."))
             if stages is None else [d / f"{s}{suffix}" for s in stages])
    return [r for p in files if p.is_file() for r in read_rows(p)]


def record(stage: str, corners, figures: list[Figure]) -> Path:
    """Write a stage's figures (replacing its earlier ones for the same corner list) and print them; the
    scopes of an ad-hoc run carry its label (`run_label`)."""
    lab = run_label(corners)
    if lab:
        figures = [Figure(f.gate, f"{f.scope} {lab}", f.measured, f.detail) for f in figures]
    p = write_rows(gates_dir(corners) / f"{stage}.csv", FIGURE_COLS, (f.row(stage) for f in figures))
    n_bad = sum(not f.passed for f in figures)
    print(f"{stage}: {len(figures)} gated figures, {n_bad} not met", flush=True)
    return p


def forget(stage: str, corners) -> None:
    """Remove a stage's recorded figures before it runs again."""
    (gates_dir(corners) / f"{stage}.csv").unlink(missing_ok=True)


def recorded(corners, stages: Iterable[str] | None = None) -> list[dict]:
    """Figure rows recorded for a corner list (every stage, or the ones named)."""
    return recorded_files(corners, ".csv", stages)


def check(rows: list[dict], label: str, unmet: Path | None = None) -> Verdict:
    """Reconcile figure rows with the unmet list, print the outcome, raise GateError if the run must fail."""
    v = reconcile(rows, read_unmet(unmet))
    for r in v.listed:
        print(f"{label}: listed miss {r['figure']}: {r['measured']} (bound {r['bound']})", flush=True)
    if not v.ok:
        raise GateError(f"{label}: " + "; ".join(v.lines()))
    return v


def markdown_table(rows: list[dict], cols: tuple[str, ...]) -> list[str]:
    """A Markdown table of dict rows ('|' inside a cell is escaped)."""
    esc = lambda s: re.sub(r"\|", "/", str(s))   # noqa: E731
    return ["| " + " | ".join(cols) + " |", "|" + " --- |" * len(cols)] + [
        "| " + " | ".join(esc(r.get(c, "")) for c in cols) + " |" for r in rows]
