"""`make sta`: OpenSTA and Yosys read every merged ZAPEX Liberty and time / map small designs.

For each Liberty corner: OpenSTA (`sta`, Tcl in `sta/sta.tcl`) times `sta/zapex_netlist.v` (all
seven cells) with every input and output on a virtual clock; Yosys (`sta/yosys_map.tcl`) reads
the library with `read_liberty -lib` and maps `sta/small_rtl.v` with `abc -liberty`, and OpenSTA
then times the mapped netlist too. Any Liberty warning or error, any unconstrained path, any
Yosys warning, an ABC failure, or an ABC hazard (see `abc_hazards`) fails the corner.
Results go to `out/reports/sta_<corner>.txt`.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from .. import REPO_ROOT
from ..cells.function import eval_liberty_function
from ..sim.cache import out_dir

STA_DIR = REPO_ROOT / "sta"
STA_TCL = STA_DIR / "sta.tcl"
YOSYS_TCL = STA_DIR / "yosys_map.tcl"
NETLIST = STA_DIR / "zapex_netlist.v"
NETLIST_TOP = "zapex_top"
RTL = STA_DIR / "small_rtl.v"
RTL_TOP = "zapex_rtl"


def netlist_cells(netlist: Path) -> tuple[str, ...]:
    """Cell types instantiated in a gate-level Verilog netlist (sorted, no repeats), instances under escaped names too
    (the flow's registers in gcd: `\\dpath.a_reg.out[0]$_DFFE_PP_`)."""
    return tuple(sorted(set(re.findall(r"^\s*(\w+_ASAP7_75t_\w+)\s+\S+\s*\(", netlist.read_text(), re.M))))


class ToolCheckError(RuntimeError):
    """OpenSTA or Yosys rejected, warned about, or could not fully time a ZAPEX library."""


# ---------------------------------------------------------------- Liberty Boolean functions
def eval_function(expr: str, values: dict[str, bool]) -> bool:
    """Value of a Liberty function for given pin values (one evaluator: zapex.cells.function)."""
    return bool(eval_liberty_function(expr, {k: int(v) for k, v in values.items()}))


def truth_table(expr: str, inputs: tuple[str, ...]) -> tuple[bool, ...]:
    """Output for every input combination (first input is the most significant bit)."""
    return tuple(eval_function(expr, dict(zip(inputs, bits))) for bits in product((False, True), repeat=len(inputs)))


@dataclass(frozen=True)
class CellFunction:
    cell: str
    inputs: tuple[str, ...]
    output: str
    function: str

    @property
    def table(self) -> tuple[bool, ...]:
        return truth_table(self.function, self.inputs)


def cell_functions(lib_text: str) -> list[CellFunction]:
    """(cell, input pins, output pin, function) for every single-output combinational cell of a Liberty text."""
    from .parser import parse   # the project's Liberty parser
    lib = parse(lib_text)
    out = []
    for cell in lib.find("cell"):
        if cell.find("ff") or cell.find("latch"):     # state cells: their output function names state variables
            continue
        pins = cell.find("pin")
        ins = tuple(p.name for p in pins if p.attrs.get("direction") == "input")
        outs = [p for p in pins if p.attrs.get("direction") == "output" and "function" in p.attrs]
        if len(outs) == 1:
            out.append(CellFunction(cell.name, ins, outs[0].name, outs[0].attrs["function"]))
    return out


def abc_hazards(lib_text: str) -> list[str]:
    """Constructs that make this Yosys's `abc -liberty` crash or refuse the library (empty = none).

    Found by bisecting the shipped SIMPLE library (reports/sta.md): ABC's `&nf` mapper segfaults
    ("ABC failed with status B") when the library has no inverter cell or no buffer cell, and
    ABC refuses a library with fewer than 3 cell classes (distinct functions).
    """
    funcs = cell_functions(lib_text)
    inverters = [f.cell for f in funcs if len(f.inputs) == 1 and f.table == (True, False)]
    buffers = [f.cell for f in funcs if len(f.inputs) == 1 and f.table == (False, True)]
    classes = {(len(f.inputs), f.table) for f in funcs if f.inputs}
    hazards = []
    if not inverters:
        hazards.append("no inverter cell (function !A): ABC's &nf mapper segfaults ('ABC failed with status B')")
    if not buffers:
        hazards.append("no buffer cell (function A): ABC's &nf mapper segfaults ('ABC failed with status B')")
    if len(classes) < 3:
        hazards.append(f"only {len(classes)} cell classes: ABC refuses the library ('Library with only "
                       f"{len(classes)} cell classes cannot be used')")
    return hazards


# ---------------------------------------------------------------- running the tools
@dataclass
class ToolRun:
    """One tool invocation: command, log, and the problems that fail the check."""

    name: str
    log: str
    problems: list[str] = field(default_factory=list)


_STA_BAD = re.compile(r"^.*\b(Warning|Error)\b.*$", re.M)


def power_held(lib_text: str, cells: tuple[str, ...] | None = None) -> tuple[bool, bool]:
    """(internal, leakage): whether the library's `cells` (default: all) hold internal_power and leakage groups (what
    the accuracy rule left out of a written library is not there for report_power to find)."""
    from .parser import parse
    groups = [c for c in parse(lib_text).find("cell") if cells is None or c.name in cells]
    internal = any(t for c in groups for p in c.find("pin") for t in p.find("internal_power"))
    leak = any(c.find("leakage_power") or "cell_leakage_power" in c.attrs for c in groups)
    return internal, leak


def sta_problems(log: str, cells_expected: tuple[str, ...] = (), power: tuple[bool, bool] = (True, True)) -> list[str]:
    """Reasons an OpenSTA log fails: warnings/errors, unconstrained endpoints or cell pins, missing cells, no power
    where the library holds power groups (`power`: internal, leakage)."""
    probs = [f"OpenSTA: {m.group(0).strip()}" for m in _STA_BAD.finditer(log)]
    if re.search(r"group unconstrained|\(unconstrained\)", log):
        probs.append("OpenSTA: unconstrained paths reported by report_checks -unconstrained")
    pins = re.findall(r"^PIN (\S+) (\S+) (.*)$", log, re.M)
    for pin, cell, rest in pins:
        if "INF" in rest:
            probs.append(f"OpenSTA: {pin} ({cell}) lies on no constrained path ({rest})")
    if "ZAPEX-END paths" not in log:
        probs.append("OpenSTA: the Tcl script did not reach its end")
    tot = re.search(r"ZAPEX-BEGIN power.*?^Total\s+(\S+)\s+(\S+)\s+(\S+)", log, re.S | re.M)
    if "ZAPEX-BEGIN power" in log and any(power) and (not tot or (power[0] and float(tot.group(1)) <= 0)
                                                      or (power[1] and float(tot.group(3)) <= 0)):
        probs.append("OpenSTA: report_power shows no internal or no leakage power (power groups not read)")
    timed = {cell for _, cell, _ in pins}
    probs += [f"OpenSTA: cell {c} not timed" for c in cells_expected if c not in timed]
    return probs


def run_sta(lib: Path, netlist: Path, top: str, cells_expected: tuple[str, ...] = (), tcl: Path = STA_TCL) -> ToolRun:
    """Run sta/sta.tcl (or another Tcl with the same protocol) on one library and netlist."""
    env = dict(os.environ, ZAPEX_LIB=str(lib), ZAPEX_NETLIST=str(netlist), ZAPEX_TOP=top)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    probs = sta_problems(log, cells_expected, power_held(lib.read_text(), netlist_cells(netlist)))
    if p.returncode != 0:
        probs.append(f"OpenSTA exited with status {p.returncode}")
    return ToolRun(f"sta {netlist.name}", log, probs)


_YOSYS_BAD = re.compile(r"^(Warning:.*|ERROR:.*|ABC:.*(cannot detect|cell classes|Error).*)$", re.M | re.I)


def run_yosys(lib: Path, workdir: Path) -> tuple[ToolRun, Path]:
    """Map sta/small_rtl.v onto `lib` with `abc -liberty`; returns the run and the mapped netlist."""
    tmp = Path(tempfile.mkdtemp(prefix="zy", dir="/tmp"))   # abc needs a short TMPDIR
    mapped = workdir / f"mapped_{lib.stem}.v"
    env = dict(os.environ, TERM=os.environ.get("TERM") or "xterm", TMPDIR=str(tmp), ZAPEX_LIB=str(lib),
               ZAPEX_RTL=str(RTL), ZAPEX_MAPPED=str(mapped))
    try:
        p = subprocess.run(["yosys", "-c", str(YOSYS_TCL)], env=env, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    log = p.stdout + p.stderr
    probs = [f"Yosys: {m.group(0).strip()}" for m in _YOSYS_BAD.finditer(log)]
    if p.returncode != 0:
        probs.append(f"Yosys exited with status {p.returncode}")
    if p.returncode == 0 and not mapped.is_file():
        probs.append("Yosys wrote no mapped netlist")
    return ToolRun("yosys abc -liberty", log, probs), mapped


def mapped_cells(log: str) -> dict[str, int]:
    """Cell counts from the last `stat -liberty` block of a Yosys log."""
    block = log.rsplit("=== zapex_rtl ===", 1)[-1]
    return {m.group(2): int(m.group(1)) for m in re.finditer(r"^\s+(\d+)\s+[\d.]+\s+(\w+_ASAP7_75t_\w+)\s*$", block, re.M)}


@dataclass
class LibraryCheck:
    lib: Path
    hazards: list[str]
    runs: list[ToolRun]
    mapped: dict[str, int]

    @property
    def problems(self) -> list[str]:
        return [f"abc hazard: {h}" for h in self.hazards] + [p for r in self.runs for p in r.problems]

    @property
    def ok(self) -> bool:
        return not self.problems


def check_library(lib: Path, workdir: Path) -> LibraryCheck:
    """Every tool check of one merged library (OpenSTA on both netlists, Yosys mapping)."""
    workdir.mkdir(parents=True, exist_ok=True)
    hazards = abc_hazards(lib.read_text())
    runs = [run_sta(lib, NETLIST, NETLIST_TOP, netlist_cells(NETLIST))]
    yrun, mapped = run_yosys(lib, workdir)
    runs.append(yrun)
    counts = mapped_cells(yrun.log) if not yrun.problems else {}
    if not yrun.problems:
        srun = run_sta(lib, mapped, RTL_TOP)
        srun.name = "sta yosys-mapped netlist"
        runs.append(srun)
    return LibraryCheck(lib, hazards, runs, counts)


def section(log: str, name: str) -> str | None:
    """The text a Tcl script printed between ZAPEX-BEGIN <name> and ZAPEX-END <name> (None when it printed none)."""
    m = re.search(rf"ZAPEX-BEGIN {name}\n(.*?)ZAPEX-END {name}", log, re.S)
    return m.group(1) if m else None


def _section(log: str, name: str) -> str:
    text = section(log, name)
    return text.rstrip() if text is not None else "(missing)"


def report_text(corner_name: str, chk: LibraryCheck) -> str:
    """Plain-text report `out/reports/sta_<corner>.txt`."""
    lines = [f"ZAPEX tool check, corner {corner_name}", f"library: {chk.lib}",
             f"verdict: {'PASS' if chk.ok else 'FAIL'}", "regenerate: make sta", ""]
    lines += ["problems:"] + [f"  {p}" for p in chk.problems or ["none"]] + [""]
    lines += ["abc hazards (see reports/sta.md): " + ("; ".join(chk.hazards) or "none"), ""]
    sta = chk.runs[0].log
    for sec in ("check_setup", "unconstrained", "pins", "paths", "max", "min", "power"):
        lines += [f"--- OpenSTA {sec} ({NETLIST.name}) ---", _section(sta, sec), ""]
    lines += ["--- Yosys abc -liberty mapping of sta/small_rtl.v ---"]
    lines += [f"  {n} x {c}" for c, n in sorted(chk.mapped.items())] or ["  (no mapping)"]
    if len(chk.runs) > 2:
        lines += ["", "--- OpenSTA on the Yosys-mapped netlist: paths ---", _section(chk.runs[2].log, "paths")]
    return "\n".join(lines) + "\n"


def library_path(corner_name: str) -> Path:
    return out_dir() / "lib" / f"zapex_{corner_name}.lib"


def run(corners, jobs: int) -> None:
    """`make sta`: check every Liberty corner's written library; exit non-zero on any problem. A corner whose
    library was left out (`make verify`), or whose library lacks a cell the timed netlist needs, is left out of
    the check by name (zapex.gates.judge), not failed on empty input."""
    from ..gates.core import record
    from ..gates.judge import needs, record_left_out, recorded_left_out
    rep = out_dir() / "reports"
    rep.mkdir(parents=True, exist_ok=True)
    failed, seq_checks, left = [], {}, []
    withdrawn = {r["scope"].split()[0] for r in recorded_left_out(corners, ["verify"]) if r["what"] == "library"}
    for c in corners.liberty:
        lib = library_path(c.name)
        if not lib.is_file():
            if c.name in withdrawn:
                left.append(needs("OpenSTA and Yosys checks", c.name, "tool check", [lib.name], "make sta"))
                (rep / f"sta_{c.name}.txt").write_text(f"ZAPEX tool check, corner {c.name}\n{left[-1].line()}\n")
                print(f"sta {c.name}: {left[-1].line()}")
            else:
                failed.append(f"{c.name}: {lib} missing (run `make lib` and `make verify` first)")
            continue
        from .release import cells_of
        missing = set(netlist_cells(NETLIST)) - set(cells_of(lib.read_text()))
        if missing:
            left.append(needs("OpenSTA and Yosys checks", c.name, "tool check", missing, "make sta"))
            (rep / f"sta_{c.name}.txt").write_text(f"ZAPEX tool check, corner {c.name}\n{left[-1].line()}\n")
            print(f"sta {c.name}: {left[-1].line()}")
            continue
        chk = check_library(lib, out_dir() / "sta" / c.name)
        text, problems = report_text(c.name, chk), list(chk.problems)
        from .tools_seq import check_sequential, lib_flops, report_text as seq_text
        if lib_flops(lib.read_text()):    # registers: register-to-register timing, dfflibmap (tools_seq)
            sc = seq_checks[c.name] = check_sequential(lib, out_dir() / "sta" / c.name / "seq", c.vdd_v)
            text, problems = text + seq_text(sc), problems + sc.problems
        path = rep / f"sta_{c.name}.txt"
        path.write_text(text)
        print(f"sta {c.name}: {'PASS' if not problems else 'FAIL'} -> {path}")
        if problems:
            failed.append(f"{c.name}: " + "; ".join(problems[:5]))
    from ..cells.kind import COMBINATIONAL, cell_kind
    if seq_checks or any(cell_kind(x) != COMBINATIONAL for x in corners.cells):   # the list's flops: where they are
        from .tools_seq import write_report
        write_report(seq_checks)
    record_left_out("sta", corners, left)
    record("sta", corners, [])    # the tool checks fail the stage themselves; no bound is measured here
    if failed:
        raise SystemExit("zapex sta: FAIL\n  " + "\n  ".join(failed))
