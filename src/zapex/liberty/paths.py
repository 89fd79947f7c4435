"""Path replay: OpenSTA's timing of `sta/paths.v` with a merged Liberty against a flat ngspice run.

OpenSTA (`sta/paths.tcl`) times each path of PATHS for both start edges and two input slews, side
inputs held by set_case_analysis, and reports every stage. The reference deck is built here rather
than by OpenSTA's `write_path_spice`. Tried on this build (tt_0p70v_25c, path a -> y0), that command
does instantiate the off-path load gates at transistor level, but (1) it drops the output port's
`set_load` (no capacitor on y0), (2) it sets `.tran` stop and step from the STA arrival, so the
reference window depends on the library under test (a 1000x unit fault would cut the run short),
(3) it writes no `.measure` (only `.print` of waveforms) and does not load the OSDI model, and (4) it
starts the path from its DC state. Here: every gate a path net drives is a kit cell at transistor
level (CDL, BSIM-CMG), with the same input slew (linear ramp, 10-90 % = slew), output load and case
values, no wires on either side; the start port toggles (opposite edge first); window and step come
from a first SPICE run, never from the library.

Per stage: OpenSTA's incremental delay against the SPICE 50 %-50 % time from the stage's input net
to its output net; `end`: arrival at the end port against the SPICE start-to-end time.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells import characterise as ch
from ..cells.netlist import load_cell, write_netlist
from ..corners import Corner
from ..kit import find_kit
from ..sim import Job, SimulationError, render_deck
from ..sim.refine import MEAS_DIGITS_POWER_UP, power_up_settle, run_refining, source_level
from .replay import PLAN_STEPS_MAX, cap_scale, time_scale
from .tools import STA_DIR
from ..gates.catalogue import GATES

DESIGN = STA_DIR / "paths.v"
TOP = "zapex_paths"
TCL = STA_DIR / "paths.tcl"
PATHS = (("a", "y0"), ("b", "y1"), ("c", "y2"))
TIES = {"t0": 0, "t1": 1}            # set_case_analysis values (sta/paths.tcl)
C_OUT = 1.0e-15                      # load on every output port (F)
SLEW_PICKS = (2, 5)                  # input slews: these points of the first path cell's slew index
END_BOUND = GATES["paths.end_to_end"].limit   # end-to-end worst |error| (zapex.gates)
STEPS_PER_STAGE = 80                 # max step = max(fastest stage time, ramp/10) / this; 4x finer moved no
                                     # end time by more than 0.003 % (tt_0p70v_25c; `make verify` re-checks)


# ------------------------------------------------------------------ the design
@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple[tuple[str, str], ...]     # (pin, net); an open output has net ''

    def net(self, pin: str) -> str:
        return dict(self.pins)[pin]


_INST = re.compile(r"^\s*(\w+_ASAP7_75t_\w+)\s+(\w+)\s*\((.*?)\)\s*;", re.M | re.S)
_CONN = re.compile(r"\.(\w+)\s*\(\s*(\w*)\s*\)")


def read_design(path: Path = DESIGN) -> list[Instance]:
    """Instances of a flat gate-level Verilog netlist written with named connections."""
    text = re.sub(r"//[^\n]*", "", path.read_text())
    return [Instance(m.group(2), m.group(1), tuple(_CONN.findall(m.group(3)))) for m in _INST.finditer(text)]


def design_cells(insts: list[Instance]) -> tuple[str, ...]:
    return tuple(sorted({i.cell for i in insts}))


# ------------------------------------------------------------------ OpenSTA
@dataclass(frozen=True)
class StaPoint:
    """One line of a reported path: pin (inst/pin or port), edge ('rise'/'fall'), incr and time (s), slew (s)."""

    pin: str
    edge: str
    incr: float
    time: float
    slew: float


_LINE = re.compile(r"^\s*(?:(\S+)\s+)?(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$")


def parse_paths(log: str, ts: float) -> dict[tuple[str, str, str, str], list[StaPoint]]:
    """(from, to, start edge, slew in library units) -> points of each `report_checks` block."""
    out = {}
    for m in re.finditer(r"^ZAPEX-BEGIN path (\S+) (\S+) (\S+) (\S+)\n(.*?)^ZAPEX-END path", log, re.S | re.M):
        pts = []
        for ln in m.group(5).split("data arrival time")[0].splitlines():
            x = _LINE.match(ln)
            if x:
                pts.append(StaPoint(x.group(6), "rise" if x.group(5) == "^" else "fall", float(x.group(3)) * ts,
                                    float(x.group(4)) * ts, float(x.group(2)) * ts))
        out[m.groups()[:4]] = pts
    return out


_BAD = re.compile(r"^.*\b(Warning|Error)\b.*$", re.M)


@dataclass
class StaRun:
    log: str
    paths: dict
    problems: list[str]


def run_sta(lib: Path, slews_lib: list[str], load_lib: str, sdf_write: Path | None = None,
            sdf_read: Path | None = None, paths=PATHS) -> StaRun:
    """sta/paths.tcl on one library (slews and load in library units, as strings)."""
    from .parser import read_liberty
    env = dict(os.environ, ZAPEX_LIB=str(lib), ZAPEX_NETLIST=str(DESIGN), ZAPEX_TOP=TOP,
               ZAPEX_SLEWS=" ".join(slews_lib), ZAPEX_LOAD=load_lib,
               ZAPEX_PATHS=" ".join(f"{a} {b}" for a, b in paths))
    env.pop("ZAPEX_SDF_WRITE", None)
    env.pop("ZAPEX_SDF_READ", None)
    if sdf_write:
        sdf_write.mkdir(parents=True, exist_ok=True)
        env["ZAPEX_SDF_WRITE"] = str(sdf_write)
    if sdf_read:
        env["ZAPEX_SDF_READ"] = str(sdf_read)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    probs = [f"OpenSTA: {m.group(0).strip()}" for m in _BAD.finditer(log)]
    if p.returncode != 0:
        probs.append(f"OpenSTA exited with status {p.returncode}")
    if "ZAPEX-DONE" not in log:
        probs.append("OpenSTA: sta/paths.tcl did not reach its end")
    ts = time_scale(read_liberty(lib))
    paths_ = parse_paths(log, ts)
    for k, pts in paths_.items():
        if not pts:
            probs.append(f"OpenSTA: no path {k[0]} -> {k[1]} ({k[2]}, slew {k[3]})")
    return StaRun(log, paths_, probs)


def stages(pts: list[StaPoint]) -> list[tuple[str, StaPoint, StaPoint]]:
    """(instance, input-pin point, output-pin point) per stage of a reported path."""
    out = []
    for a, b in zip(pts, pts[1:]):
        if "/" in a.pin and "/" in b.pin and a.pin.split("/")[0] == b.pin.split("/")[0]:
            out.append((a.pin.split("/")[0], a, b))
    return out


# ------------------------------------------------------------------ the flat SPICE reference
def path_instances(insts: list[Instance], nets: set[str]) -> list[Instance]:
    """Instances with any input on the path's nets (the path's gates and their off-path loads)."""
    out = []
    for i in insts:
        net = load_cell(i.cell)
        if any(n in nets for p, n in i.pins if p in net.inputs):
            out.append(i)
    return out


def _spice_line(i: Instance) -> str:
    net = load_cell(i.cell)
    conn = dict(i.pins)
    nodes = []
    for p in net.ports:
        if p in ("VDD", "VSS"):
            nodes.append(p.lower())
        else:
            nodes.append(conn.get(p) or f"nc_{i.name}_{p}")
    return f"X{i.name} {' '.join(nodes)} {i.cell}"


def path_job(corner: Corner, start: str, end: str, edge: str, slew: float, stage_nets: list[str],
             insts: list[Instance], window: float, tstep: float, tag: str = "", power_up: bool = False) -> Job:
    """One flat deck: the start port toggles (opposite edge, then `edge` at t1); every path net timed.

    power_up=True is for a deck whose initial operating point fails every rung of the retry ladder (the cold
    0.30 V corners): every source starts at 0 V (a trivial operating point), the supply, side inputs and start
    port rise over half the settling time (the window, at least the slowest-point window `probe_window`) and the
    circuit settles for the other half before the opposite edge."""
    kit = find_kit()
    vdd = corner.vdd_v
    ramp = slew / (ch.SLEW_HI - ch.SLEW_LO)
    tstep = float(f"{tstep:.4g}")
    t_pu = power_up_settle(window, ch.probe_window(vdd), tstep) if power_up else 0.0
    t0 = t_pu + max(ramp, 2 * tstep)
    t1 = t0 + ramp + window
    tstop = float(np.ceil((t1 + ramp + window) / tstep) * tstep)
    lo, hi = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    pwl = (0, hi, t0, hi, t0 + ramp, lo, t1, lo, t1 + ramp, hi)     # opposite edge at t0, measured edge at t1
    if power_up:
        pwl = (0, 0.0, t_pu / 2) + pwl[1:]
    level = source_level(t_pu)
    netlists = sorted({write_netlist(load_cell(i.cell)) for i in insts})
    sources = "\n".join(f"V{p} {p} 0 {level(vdd if v else 0)}" for p, v in TIES.items())
    measures = "\n".join(f".measure tran {q}_{n} when v({n})={f * vdd:.6g} cross=LAST"
                         for n in stage_nets for q, f in (("t", 0.5), ("lo", ch.SLEW_LO), ("hi", ch.SLEW_HI)))
    deck = render_deck(
        "path_replay.sp", design=DESIGN.name, path=f"{start}->{end}", edge=edge, start=start, end=end, vdd=f"{vdd:.6g}",
        vdd_source=level(vdd), start_note=(f"power-up: every source from 0 V, supply, side inputs and start port up "
                                           f"by {t_pu / 2:.6g} s, settled until {t_pu:.6g} s") if power_up
        else "DC operating point",
        temp_c=f"{corner.temp_c:g}", slew=f"{slew:.6g}", c_out=f"{C_OUT:.6g}", model_card=kit.model_card(corner.process),
        includes="\n".join(f".include {p}" for p in netlists), reltol=f"{ch.RELTOL:g}",
        pwl=" ".join(f"{x:.6g}" for x in pwl), sources=sources, instances="\n".join(_spice_line(i) for i in insts),
        loads=f"Cout {end} 0 {C_OUT:.6g}", tstep=f"{tstep:.4g}", tstop=f"{tstop:.10g}", vmid=f"{vdd / 2:.6g}",
        measures=measures, t1=f"{t1:.6g}", tfinal=f"{tstop - 2 * tstep:.10g}")
    tag += "/power-up" if power_up else ""
    return Job(deck, includes=(kit.model_card(corner.process), *netlists), label=f"paths/{corner.name}/{start}{edge}/s{slew:.3g}{tag}",
               osdi=kit.osdi, measures=("t_start", "vinit", "vfinal") + tuple(f"{q}_{n}" for n in stage_nets for q in ("t", "lo", "hi")),
               keep_raw=False, meas_digits=MEAS_DIGITS_POWER_UP if power_up else None)


@dataclass(frozen=True)
class PathCase:
    """One replayed case: a path, a start edge, an input slew (s), and its stage nets in order."""

    start: str
    end: str
    edge: str
    slew: float
    nets: tuple[str, ...]        # start port, each stage's output net, ..., end port


def replay_paths(corner: Corner, cases: list[PathCase], jobs: int | None = None, finer: float = 1.0
                 ) -> list[dict[str, float]]:
    """SPICE time (s) of each net's last 50 % crossing after the start's, per case (two passes)."""
    insts = read_design()
    w0 = ch.probe_window(corner.vdd_v)
    per = [path_instances(insts, set(c.nets)) for c in cases]

    def first(k: int, f: int, power_up: bool = False) -> Job:
        c = cases[k]
        return path_job(corner, c.start, c.end, c.edge, c.slew, list(c.nets[1:]), per[k], w0 + c.slew / 0.8,
                        min(w0 / 400, max(0.1 * c.slew / 0.8, (w0 + c.slew / 0.8) / PLAN_STEPS_MAX)) / f, "/plan",
                        power_up)
    plan = run_refining(first, len(cases), jobs, power_up=lambda k: first(k, 1, True))

    def second(k: int, f: int, power_up: bool = False) -> Job:
        c, r = cases[k], plan[k]
        t = [r.measures[f"t_{n}"] - r.measures["t_start"] for n in c.nets[1:]]
        total = max(max(t), 1e-13)
        steps = [abs(x) for x in np.diff([0.0] + t) if abs(x) > 0]
        edge_t = max(min(steps) if steps else total, total / (4 * len(t)))
        ramp = c.slew / 0.8
        h = max(edge_t, 0.1 * ramp) / (STEPS_PER_STAGE * finer * f)
        return path_job(corner, c.start, c.end, c.edge, c.slew, list(c.nets[1:]), per[k], 4 * total + ramp, h,
                        f"{'/x%g' % finer if finer != 1 else ''}", power_up)
    out = []
    for c, r in zip(cases, run_refining(second, len(cases), jobs, power_up=lambda k: second(k, 1, True))):
        m = r.measures
        vdd = corner.vdd_v
        rails = [min(abs(v), abs(v - vdd)) for v in (m["vinit"], m["vfinal"])]
        if max(rails) > 0.05 * vdd or (m["vinit"] > vdd / 2) == (m["vfinal"] > vdd / 2):
            raise SimulationError(r.label, f"end point {c.end} from {m['vinit']:.4g} V to {m['vfinal']:.4g} V: no settled "
                                  "rail-to-rail transition (case values or window)", r.dir / "deck.sp", "")
        t = {n: m[f"t_{n}"] - m["t_start"] for n in c.nets[1:]}
        t.update({f"slew:{n}": abs(m[f"hi_{n}"] - m[f"lo_{n}"]) for n in c.nets[1:]})
        t["_end_edge"] = "rise" if m["vfinal"] > m["vinit"] else "fall"
        out.append(t)
    return out


def cases_from_sta(run: StaRun, slews_s: dict[str, float]) -> list[tuple[PathCase, list[StaPoint]]]:
    """Replay cases from OpenSTA's paths: nets of the path in order, end edge parity."""
    insts = {i.name: i for i in read_design()}
    out = []
    for (a, b, e, s), pts in run.paths.items():
        if not pts:
            continue
        nets = [a]
        for inst, _, po in stages(pts):
            nets.append(insts[inst].net(po.pin.split("/")[1]))
        if nets[-1] != b:
            raise ValueError(f"path {a}->{b}: OpenSTA's last stage drives {nets[-1]}, not {b}")
        out.append((PathCase(a, b, e, slews_s[s], tuple(nets)), pts))
    return out


# ------------------------------------------------------------------ rows
def compare(corner: Corner, run: StaRun, slews_s: dict[str, float], jobs: int | None = None) -> list[dict]:
    """paths.csv rows (CONTRACT columns) for one corner: every stage and `end`."""
    cases = cases_from_sta(run, slews_s)
    spice = replay_paths(corner, [c for c, _ in cases], jobs)
    rows = []
    for (c, pts), t in zip(cases, spice):
        if t["_end_edge"] != pts[-1].edge:
            run.problems.append(f"{c.start}->{c.end} {c.edge}: OpenSTA's end edge is {pts[-1].edge}, SPICE's {t['_end_edge']}")
        prev = 0.0
        for (inst, _, po), net in zip(stages(pts), c.nets[1:]):
            rows.append(_row(corner, c, inst, po.incr, t[net] - prev))
            prev = t[net]
        rows.append(_row(corner, c, "end", pts[-1].time, t[c.nets[-1]]))
    return rows


def diagnose(corner: Corner, run: StaRun, slews_s: dict[str, float], rows: list[dict], jobs: int | None = None
             ) -> dict | None:
    """Split the worst stage error (stage 2 or later) into parts, by replaying that stage from its input net:
    real waveform (the path replay) -> ideal ramp of SPICE's own 10-90 slew -> ideal ramp of OpenSTA's slew
    (loads stay the real gates) -> OpenSTA's table value (the Liberty pin capacitances as load)."""
    cases = cases_from_sta(run, slews_s)
    best = None
    for c, pts in cases:
        for k, (inst, pin, po) in enumerate(stages(pts)):
            if k == 0:
                continue
            row = next(r for r in rows if r["path"] == f"{c.start}->{c.end}" and r["edge"] == c.edge
                       and r["slew_ps"] == f"{c.slew * 1e12:.4g}" and r["stage"] == inst)
            if best is None or abs(float(row["rel_err"])) > abs(float(best[3]["rel_err"])):
                best = (c, pts, k, row)
    if best is None:
        return None
    c, pts, k, row = best
    full = replay_paths(corner, [c], jobs)[0]
    net_in = c.nets[k]
    _, pin, po = stages(pts)[k]
    sub = lambda slew: PathCase(net_in, c.end, pin.edge, slew, c.nets[k:])   # noqa: E731
    spice_slew = full[f"slew:{net_in}"]
    a, b = replay_paths(corner, [sub(spice_slew), sub(pin.slew)], jobs)
    n_out = c.nets[k + 1]
    return dict(stage=row["stage"], case=f"{c.start}->{c.end} {c.edge} {c.slew * 1e12:.4g} ps",
                real=full[n_out] - full[net_in], ramp_spice=a[n_out], ramp_sta=b[n_out], sta=po.incr,
                slew_spice=spice_slew, slew_sta=pin.slew)


def _row(corner: Corner, c: PathCase, stage: str, t_sta: float, t_spice: float) -> dict:
    return dict(corner=corner.name, path=f"{c.start}->{c.end}", edge=c.edge, slew_ps=f"{c.slew * 1e12:.4g}", stage=stage,
                t_sta_ps=f"{t_sta * 1e12:.4f}", t_spice_ps=f"{t_spice * 1e12:.4f}", rel_err=f"{t_sta / t_spice - 1:.5f}")


def input_slews(lib: Path, picks: tuple[int, ...] | None = None) -> tuple[list[str], dict[str, float]]:
    """Input slews (library units as written, and SI): points `picks` of the first path cell's slew index."""
    from .parser import read_liberty
    L = read_liberty(lib)
    ts = time_scale(L)
    first = next(i for i in read_design() if PATHS[0][0] in dict(i.pins).values())
    cell = L.get("cell", first.cell)
    g = next(t for p in cell.find("pin") for tm in p.find("timing") for t in tm.find("cell_rise"))
    idx = L.get("lu_table_template", g.name).complex["index_1"][0]
    vals = [v.strip() for v in ",".join(idx).split(",") if v.strip()]
    picked = list(dict.fromkeys(vals[min(k, len(vals) - 1)] for k in (picks or SLEW_PICKS)))
    return picked, {v: float(v) * ts for v in picked}


def load_lib_units(lib: Path) -> str:
    from .parser import read_liberty
    return f"{C_OUT / cap_scale(read_liberty(lib)):.6g}"
