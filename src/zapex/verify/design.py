"""A real design timed on ZAPEX's library and on the kit's: the flow's gcd, endpoint by endpoint.

The flow's gcd (tests/fixtures/gcd: synthesized on this machine by the flow's Yosys scripts, its SDC from the flow)
is timed by OpenSTA (sta/design.tcl) on the library ZAPEX wrote for a corner and on the kit's shipped libraries of
the same corner. Per endpoint and check (setup: the latest arrival, hold: the earliest) the data arrival of both,
their relative difference, the median and worst over the endpoints, and the worst endpoint's path. Neither timing
sees a wire (the netlist carries no parasitics), so the difference is the libraries' alone. The gate
`design.arrival` holds the median to the specification's 10 % for extracted netlists (its CI check).

The library timed is the one written for the corner when it holds every cell of the design; otherwise the candidate
library (every cell characterised), with the cells the judges left out of the written one named.

`make gcd` runs it on corners/gcd.corners (the design's 27 cells and the default ones, from extracted netlists);
reports/gcd/design.md.
"""
from __future__ import annotations

import csv
import os
import re
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import REPO_ROOT, REPORTS_DIR
from ..corners import Corner, CornerList
from ..gates.catalogue import GATES
from ..gates.core import Figure, record
from ..gates.figures import median_abs
from ..kit import find_kit
from ..liberty.release import cells_of
from ..liberty.shipped import GROUPS, shipped_corner
from ..liberty.tools import netlist_cells, section
from ..liberty.writer import candidate_lib_path, merged_lib_path
from ..sim.cache import out_dir

DESIGN_DIR = REPO_ROOT / "tests" / "fixtures" / "gcd"
NETLIST, SDC, TOP = DESIGN_DIR / "gcd.v", DESIGN_DIR / "constraint.sdc", "gcd"
TCL = REPO_ROOT / "sta" / "design.tcl"
CHECKS = {"max": "setup", "min": "hold"}
_END = re.compile(r"^(\S+) \(([^)]*)\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)", re.M)


class DesignError(RuntimeError):
    """OpenSTA could not time the design on a library (missing cells, errors)."""


@dataclass(frozen=True)
class Endpoint:
    """One endpoint's worst path of a check, as OpenSTA reports it (library time unit)."""

    name: str
    check: str          # setup | hold
    required: float
    arrival: float
    slack: float


def _section(log: str, name: str) -> str:
    text = section(log, name)
    if text is None:
        raise DesignError(f"OpenSTA printed no '{name}' section")
    return text


def parse_endpoints(text: str, check: str) -> list[Endpoint]:
    """Rows of `report_checks -format end`: endpoint (type) required arrival slack."""
    return [Endpoint(m.group(1), check, float(m.group(3)), float(m.group(4)), float(m.group(5)))
            for m in _END.finditer(text)]


def shipped_libs(corner: Corner, flavour: str = "R") -> list[Path]:
    """The kit's shipped libraries of a corner's process (every cell group), checked to be that corner."""
    kit = find_kit()
    c = shipped_corner(corner.process, flavour=flavour)
    if (round(c.vdd_v, 3), round(c.temp_c, 1)) != (round(corner.vdd_v, 3), round(corner.temp_c, 1)):
        raise DesignError(f"{corner.name}: the kit's {corner.process.upper()} libraries are at {c.vdd_v:g} V, "
                          f"{c.temp_c:g} C; no shipped library to time the design against")
    return [kit.shipped_liberty(g, flavour, corner.process) for g in GROUPS]


def time_design(libs: list[Path], netlist: Path = NETLIST, sdc: Path = SDC, top: str = TOP
                ) -> tuple[dict[str, list[Endpoint]], str]:
    """Every endpoint of both checks and the worst setup path's report, on `libs`."""
    env = dict(os.environ, ZAPEX_LIBS=" ".join(str(p) for p in libs), ZAPEX_NETLIST=str(netlist), ZAPEX_TOP=top,
               ZAPEX_SDC=str(sdc))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    errs = [ln for ln in log.splitlines() if ln.startswith("Error")]
    if p.returncode or errs:
        raise DesignError(f"OpenSTA on {', '.join(x.name for x in libs)}: " + ("; ".join(errs[:3]) or f"status {p.returncode}"))
    out = {chk: parse_endpoints(_section(log, k), chk) for k, chk in CHECKS.items()}
    if not all(out.values()):
        raise DesignError(f"OpenSTA on {', '.join(x.name for x in libs)} reported no endpoint")
    return out, _section(log, "worst")


def compare(ours: list[Endpoint], kit: list[Endpoint]) -> list[dict]:
    """Per endpoint of one check: both arrivals and ours/kit - 1 (NaN where one side lacks the endpoint)."""
    k = {e.name: e for e in kit}
    o = {e.name: e for e in ours}
    rows = []
    for name in sorted(set(k) | set(o)):
        a, b = o.get(name), k.get(name)
        err = a.arrival / b.arrival - 1 if a and b and b.arrival else float("nan")
        rows.append({"endpoint": name, "check": (a or b).check, "arrival_zapex": a.arrival if a else float("nan"),
                     "arrival_kit": b.arrival if b else float("nan"), "error": err})
    return rows


def figure(corner: Corner, check: str, rows: list[dict]) -> Figure:
    """design.arrival of one check: the median |error| over its endpoints (NaN when any is missing)."""
    errs = [r["error"] for r in rows]
    worst = max(rows, key=lambda r: abs(r["error"]) if np.isfinite(r["error"]) else np.inf)
    detail = (f"{len(rows)} endpoints; worst {100 * worst['error']:+.1f} % at {worst['endpoint']} "
              f"({worst['arrival_zapex']:.1f} against {worst['arrival_kit']:.1f} ps)") if rows else "no endpoint"
    return GATES["design.arrival"].figure(f"gcd {corner.name} {check}", median_abs(errs), detail)


def lib_cells(lib: Path) -> set[str]:
    """Cell names of a Liberty file (empty when it does not exist)."""
    return set(cells_of(lib.read_text())) if lib.is_file() else set()


def run(corners: CornerList, jobs: int) -> None:
    """`make gcd`: the design on each Liberty corner of the list that has a shipped library and a written one."""
    rows, figs, text = [], [], []
    cells = netlist_cells(NETLIST)
    for corner in corners.liberty:
        try:
            kit_libs = shipped_libs(corner)
        except DesignError as exc:
            print(f"design: {exc}", flush=True)
            continue
        lib, note = merged_lib_path(corner), "the written library"
        have = lib_cells(lib)
        left = [c for c in cells if c not in have]
        if left:      # the candidates hold every characterised cell, the written library what its judges passed
            lib, note = candidate_lib_path(corner), (f"the candidate library: {', '.join(left)} left out of the "
                                                     "written one (reports/gcd/paths.md)")
            have = lib_cells(lib)
        missing = [c for c in cells if c not in have]
        if missing:
            print(f"design: {corner.name}: not timed: {len(missing)} of the design's {len(cells)} cells are not in "
                  f"{lib} (not characterised): {', '.join(missing)}", flush=True)
            figs += [GATES["design.arrival"].figure(f"gcd {corner.name} {chk}", float("nan"),
                                                    "not timed: cells not characterised: " + ", ".join(missing))
                     for chk in CHECKS.values()]
            continue
        print(f"design: {corner.name}: timed on {note}", flush=True)
        ours, worst_ours = time_design([lib])
        kit, worst_kit = time_design(kit_libs)
        for chk in CHECKS.values():
            r = compare(ours[chk], kit[chk])
            rows += [dict(x, corner=corner.name) for x in r]
            f = figure(corner, chk, r)
            figs.append(replace(f, detail=f"{f.detail}; on {note}"))
            print(f"design: gcd {corner.name} {chk}: {figs[-1].detail}; median {100 * figs[-1].measured:.1f} %",
                  flush=True)
        text += report_section(corner, rows, worst_ours, worst_kit, note)
    d = out_dir() / "reports"
    d.mkdir(parents=True, exist_ok=True)
    with (d / "design_endpoints.csv").open("w", newline="") as fh:
        w = csv.DictWriter(fh, ["corner", "check", "endpoint", "arrival_zapex", "arrival_kit", "error"])
        w.writeheader()
        w.writerows(rows)
    REPORTS_DIR.mkdir(parents=True, exist_ok=True)
    (REPORTS_DIR / "design.md").write_text(report_head(corners, figs) + "\n".join(text) + "\n")
    record("design", corners, figs)


def report_head(corners: CornerList, figs: list[Figure]) -> str:
    src = Path(corners.source).name if corners.source else "the corner list"
    lines = ["# The flow's gcd timed on ZAPEX's library and on the kit's", "",
             f"Regenerate: `make gcd` (corners/{src}). The design: tests/fixtures/gcd (the flow's synthesis, 291 cells "
             "of 27 kinds, its SDC: clock 310 ps); OpenSTA (sta/design.tcl), no wires on either side. Per endpoint the "
             "data arrival of its worst setup path (latest) and hold path (earliest); error = ZAPEX/kit - 1. Gate "
             f"`design.arrival`: median |error| {GATES['design.arrival'].bound} (the specification's CI check, "
             "extracted netlists).", "",
             "| scope | median | verdict | detail |", "| --- | --- | --- | --- |"]
    lines += [f"| {f.scope} | {100 * f.measured:.2f} % | {'pass' if f.passed else 'MISS'} | {f.detail} |" for f in figs]
    return "\n".join(lines) + "\n\n"


def report_section(corner: Corner, rows: list[dict], worst_ours: str, worst_kit: str, note: str) -> list[str]:
    out = [f"## {corner.name}", "", f"Timed on {note}.", ""]
    for chk in CHECKS.values():
        r = [x for x in rows if x["check"] == chk and x["corner"] == corner.name]
        e = np.array([x["error"] for x in r])
        out += [f"{chk}: {len(r)} endpoints, median {100 * np.median(np.abs(e)):.2f} %, signed median "
                f"{100 * np.median(e):+.2f} %, worst {100 * e[np.argmax(np.abs(e))]:+.2f} %, "
                f"{int(np.sum(np.abs(e) > GATES['design.arrival'].limit))} beyond "
                f"{100 * GATES['design.arrival'].limit:.0f} %.", ""]
    out += ["The worst setup path on ZAPEX's library:", "", "```", worst_ours.strip(), "```", "",
            "The same check on the kit's libraries:", "", "```", worst_kit.strip(), "```", ""]
    return out
