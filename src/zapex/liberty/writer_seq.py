"""Liberty text of a characterised flop (SI -> ps, fF here only): `ff` group, clock pin with
`clock : true` and `min_pulse_width`, data pin with `setup_*` / `hold_*`, output with the
`rising_edge` / `falling_edge` clock-to-output tables.

A flop goes into the merged library through `writer.write_merged_lib(..., others=[FlopLibCell])`; its
own library is `out/lib/<cell>__<corner>.lib` like every cell's.
"""
from __future__ import annotations

import hashlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells.sequential import CLK2Q_TABLES, PUSHOUT, TOL_ABS, TOL_REL, FlopResult, ramp
from .writer import FF, PS, _num, _row, _write, cell_area_um2, cell_lib_path, header_text, template_name


def criterion_text(res: FlopResult) -> str:
    """The constraint criterion and which rule bounds how many entries (Liberty comment and report)."""
    b = res.bounds()
    counts = ", ".join(f"{k or 'none'}: {v}" for k, v in sorted(b.items()))
    return (f"setup/hold/min_pulse_width: smallest skew at which {res.func.data} is captured and clock-to-"
            f"{res.func.output} stays within +{100 * PUSHOUT:.0f}% of its relaxed-data value; bisection to "
            f"max({TOL_ABS * 1e12:g} ps, {100 * TOL_REL:g}% of the value), bracket checked at both ends; the value is "
            f"the passing end. Entries bounded by (capture = no capture at the failing end, pushout = >+{100 * PUSHOUT:.0f}% "
            f"delay; slew-limited = the shortest full-swing pulse, ramp = slew/0.8, already passes): {counts}.")


def _digest(vals) -> str:
    return hashlib.sha1(",".join(f"{v:.6g}" for v in vals).encode()).hexdigest()[:6]


def constraint_template(res: FlopResult) -> str:
    g = res.cgrid
    return f"constraint_template_{len(g.d_slews_s)}x{len(g.clk_slews_s)}_{_digest(g.d_slews_s + g.clk_slews_s)}"


def mpw_template(res: FlopResult) -> str:
    return f"mpw_constraint_template_{len(res.cgrid.mpw_slews_s)}_{_digest(res.cgrid.mpw_slews_s)}"


def templates_text(res: FlopResult) -> dict[str, str]:
    """Template groups a flop's tables use (name -> text), beside the delay templates of the header."""
    g = res.cgrid
    return {
        constraint_template(res): "\n".join([
            f"  lu_table_template ({constraint_template(res)}) {{", "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;", f"    index_1 (\"{_row(s / PS for s in g.d_slews_s)}\");",
            f"    index_2 (\"{_row(s / PS for s in g.clk_slews_s)}\");", "  }"]) + "\n",
        mpw_template(res): "\n".join([
            f"  lu_table_template ({mpw_template(res)}) {{", "    variable_1 : constrained_pin_transition;",
            f"    index_1 (\"{_row(s / PS for s in g.mpw_slews_s)}\");", "  }"]) + "\n"}


def _table(kind: str, tmpl: str, rows: np.ndarray, indent: str = "        ") -> list[str]:
    body = ", \\\n".join(f"{indent}    \"{_row(r / PS)}\"" for r in np.atleast_2d(rows))
    return [f"{indent}{kind} ({tmpl}) {{", f"{indent}  values ( \\\n{body} \\\n{indent}  );", f"{indent}}}"]


def _pin_caps(c: dict[str, float], max_tr: float) -> list[str]:
    return [f"      capacitance : {_num(max(c['rise'], c['fall']) / FF)};",
            f"      rise_capacitance : {_num(c['rise'] / FF)};", f"      fall_capacitance : {_num(c['fall'] / FF)};",
            f"      rise_capacitance_range ({_num(c['rise_min'] / FF)}, {_num(c['rise_max'] / FF)});",
            f"      fall_capacitance_range ({_num(c['fall_min'] / FF)}, {_num(c['fall_max'] / FF)});",
            f"      max_transition : {_num(max_tr / PS)};"]


def cell_text(res: FlopResult) -> str:
    """The `cell ( ) { }` group of one characterised flop."""
    f = res.func
    area, _ = cell_area_um2(res.cell)
    slew_lim = ", ".join(f"{_num(s / PS)} ps -> {_num(ramp(s) / PS)} ps" for s in res.cgrid.mpw_slews_s)
    extra = " EXTRAPOLATED: below the kit's qualified -40 C." if res.corner.extrapolated else ""
    L = [f"  cell ({res.cell}) {{",
         f"    /* ZAPEX flop: function from the netlist (switch-level sequences); tables from ngspice.{extra} */",
         f"    /* {criterion_text(res)} */",
         f"    /* Constraint decks load {f.output} with {_num(res.loads_f[0] / FF)} fF; clock-to-{f.output} decks hold the data "
         f"relaxed. Slew-limited pulse widths equal the full-swing ramp ({slew_lim}). */",
         f"    area : {_num(area)};",
         "    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "      direction : input;", "    }",
         "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "      direction : input;", "    }",
         "    ff (IQ, IQN) {", f"      clocked_on : \"{f.clocked_on}\";", f"      next_state : \"{f.data}\";", "    }"]
    # clock pin: capacitance and pulse widths (rise_constraint = high pulse, fall_constraint = low pulse)
    L += [f"    pin ({f.clock}) {{", "      direction : input;", "      clock : true;", "      related_power_pin : VDD;",
          "      related_ground_pin : VSS;"] + _pin_caps(res.pin_cap[f.clock], res.slews_s[-1])
    L += ["      timing () {", f"        related_pin : \"{f.clock}\";", "        timing_type : min_pulse_width;"]
    L += _table("rise_constraint", mpw_template(res), res.mpw_values("high"))
    L += _table("fall_constraint", mpw_template(res), res.mpw_values("low"))
    L += ["      }", "    }"]
    # data pin: setup and hold against the capturing edge
    L += [f"    pin ({f.data}) {{", "      direction : input;", "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
    L += _pin_caps(res.pin_cap[f.data], res.cgrid.d_slews_s[-1])
    for test in ("setup", "hold"):
        L += ["      timing () {", f"        related_pin : \"{f.clock}\";", f"        timing_type : {test}_{f.edge};"]
        for e in ("rise", "fall"):
            L += _table(f"{e}_constraint", constraint_template(res), res.table(test, e))
        L.append("      }")
    L.append("    }")
    # output
    L += [f"    pin ({f.output}) {{", "      direction : output;", f"      function : \"{f.output_function}\";",
          "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
          f"      max_capacitance : {_num(res.loads_f[-1] / FF)};",
          "      timing () {", f"        related_pin : \"{f.clock}\";", "        timing_sense : non_unate;",
          f"        timing_type : {f.edge}_edge;"]
    for k in CLK2Q_TABLES:
        L += _table(k, template_name(res.loads_f, res.slews_s), res.clk2q[k])
    L += ["      }", "    }", "  }"]
    return "\n".join(L) + "\n"


@dataclass
class FlopLibCell:
    """A flop as the merged-library writer takes cells of other kinds: grid, templates, text."""

    res: FlopResult

    @property
    def cell(self) -> str:
        return self.res.cell

    @property
    def grid(self) -> tuple[tuple[float, ...], tuple[float, ...]]:
        return (self.res.slews_s, self.res.loads_f)

    def templates(self) -> dict[str, str]:
        return templates_text(self.res)

    def text(self) -> str:
        return cell_text(self.res)


def write_flop_lib(res: FlopResult) -> Path:
    """out/lib/<cell>__<corner>.lib: one flop in a complete library."""
    text = header_text(f"{res.cell}__{res.corner.name}", res.corner, res.cell, [(res.slews_s, res.loads_f)])
    text += "".join(templates_text(res).values())
    return _write(cell_lib_path(res.cell, res.corner), text + cell_text(res) + "}\n")


def write_flop_keys(res: FlopResult) -> Path:
    """out/lib/<cell>__<corner>.keys.csv: the ngspice run behind every entry (constraints: the passing trial)."""
    import csv
    p = cell_lib_path(res.cell, res.corner).with_suffix(".keys.csv")
    with p.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["arc", "index_1_ps", "index_2", "key"])
        for k in res.probe_keys:
            w.writerow(["probe", "", "", k])
        for i, s in enumerate(res.slews_s):
            for j, c in enumerate(res.loads_f):
                w.writerow([f"{res.func.edge}_edge", f"{s / PS:g}", f"{c / FF:g}fF", res.clk2q_keys[i][j]])
        for (test, e), lst in res.constraints.items():
            for b in lst:
                key = next(t.key for t in reversed(b.trials) if t.skew == b.value)
                w.writerow([f"{test}_{res.func.edge} {e}_constraint", f"{b.point.d_slew / PS:g}", f"{b.point.clk_slew / PS:g}ps", key])
        for level, lst in res.mpw.items():
            for b in lst:
                key = next(t.key for t in reversed(b.trials) if t.skew == b.value)
                w.writerow([f"min_pulse_width {level}", f"{b.point.clk_slew / PS:g}", "", key])
    return p
