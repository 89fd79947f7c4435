"""Committed Liberty samples of the new cell kinds: multi-output cells with every output, arc and power.

They are candidates (`make lib`'s tables before any judge), committed to show the format; the judged library of
the corner is `out/lib/zapex_<corner>.lib` (zapex.liberty.verify).

`python -m zapex.liberty.samples [-j N]` characterises SAMPLE_CELLS on their full shipped grid exactly
as `make lib` does (tt_0p70v_25c, the table step rule, leakage, the default corner list's netlists), writes
reports/lib/samples/zapex_samples_<corner>.lib
and reads it back with OpenSTA (read_liberty, a netlist using every sample cell, report_power): any
warning fails. The full libraries stay under out/ (never committed).
"""
from __future__ import annotations

import argparse
import re
import subprocess
import tempfile
from pathlib import Path

from .. import REPORTS_DIR
from ..cells.characterise import characterise_cell
from ..cells.netlist import load_cell, use_netlists
from ..cells.power import leakage
from ..corners import load_corners, parse_corner_name
from ..sim.runner import default_jobs
from .parser import read_liberty
from .writer import cell_text, header_text

SAMPLE_CELLS = ("FAx1_ASAP7_75t_R", "HAxp5_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R")
# the buffer and the NAND2: with an inverter, a buffer and a third class ABC maps onto the samples too (Yosys maps
# with any library written; without them its mapper stops, `zapex.liberty.tools.abc_hazards`)
CORNER = "tt_0p70v_25c"


def sample_netlist(cells: tuple[str, ...]) -> str:
    """A Verilog netlist with one instance of each cell, every pin on a top-level port."""
    ports, insts = [], []
    for k, cell in enumerate(cells):
        net = load_cell(cell)
        conn = [f".{p}({p.lower()}_{k})" for p in net.inputs + net.outputs]
        ports += [("input", f"{p.lower()}_{k}") for p in net.inputs] + [("output", f"{p.lower()}_{k}") for p in net.outputs]
        insts.append(f"  {cell} u{k} ({', '.join(conn)});")
    decl = [f"  {d} {n};" for d, n in ports]
    return f"module samples ({', '.join(n for _, n in ports)});\n" + "\n".join(decl + insts) + "\nendmodule\n"


def check_with_opensta(lib: Path, cells: tuple[str, ...]) -> str:
    """OpenSTA log of read_liberty + link + report_power; raises on any Warning/Error line."""
    with tempfile.TemporaryDirectory() as d:
        v = Path(d) / "samples.v"
        v.write_text(sample_netlist(cells))
        tcl = Path(d) / "p.tcl"
        tcl.write_text(f"read_liberty {lib}\nread_verilog {v}\nlink_design samples\n"
                       "create_clock -name vclk -period 1000\nset_input_delay 0 -clock vclk [all_inputs]\n"
                       "set_output_delay 0 -clock vclk [all_outputs]\nset_input_transition 20 [all_inputs]\n"
                       "set_load 1.44 [all_outputs]\nset_power_activity -input -activity 0.1 -duty 0.5\n"
                       "report_power\nreport_power -instances [get_cells *]\nexit\n")
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    bad = re.findall(r"^.*\b(?:Warning|Error)\b.*$", log, re.M)
    if p.returncode != 0 or bad or not re.search(r"^Total\s", log, re.M):
        raise RuntimeError(f"OpenSTA on {lib}: status {p.returncode}; " + "; ".join(bad[:5]) + "\n" + log[-2000:])
    return log


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zapex.liberty.samples", description=__doc__)
    ap.add_argument("-j", "--jobs", type=int, default=None)
    args = ap.parse_args(argv)
    use_netlists(load_corners().netlists)
    corner = parse_corner_name(CORNER)
    parts = []
    for cell in SAMPLE_CELLS:
        net = load_cell(cell)
        res = characterise_cell(cell, corner, args.jobs or default_jobs())
        res.leakage = leakage(net, corner, args.jobs or default_jobs())
        parts.append((res, net))
    d = REPORTS_DIR / "lib" / "samples"
    d.mkdir(parents=True, exist_ok=True)
    lib = d / f"zapex_samples_{CORNER}.lib"
    text = header_text(f"zapex_samples_{CORNER}", corner, SAMPLE_CELLS[0], [(r.slews_s, r.loads_f) for r, _ in parts],
                       "Samples: multi-output cells (every output, every arc) with leakage and internal power. "
                       "Candidate tables, shown for the format: not judged, not a library to time with (what ZAPEX "
                       "writes at this corner, and what it leaves out, is in out/lib/ and reports/unmet.md).")
    lib.write_text(text + "".join(cell_text(r, n) for r, n in parts) + "}\n")
    read_liberty(lib)
    log = check_with_opensta(lib, SAMPLE_CELLS)
    (d / "opensta_report_power.txt").write_text(
        "Regenerate: .venv/bin/python -m zapex.liberty.samples\n" + log[log.find("Group"):])
    print(f"samples: {lib} (OpenSTA read it and reported power with no warning)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
