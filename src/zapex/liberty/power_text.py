"""Liberty text of power: `power_lut_template`, `leakage_power` / `cell_leakage_power`, `internal_power`.

Units: leakage in the library's leakage_power_unit (1pW), internal energy in capacitive_load_unit x
voltage_unit^2 (fF x V^2 = fJ), as Liberty defines it. Written only when the characterisation
carries the measurements (a result without them writes no power group, never a zero).
"""
from __future__ import annotations

import numpy as np

from ..cells.power import POWER_TABLES, arc_power, cell_leakage_w, has_power

PW, FJ, PS, FF = 1e-12, 1e-15, 1e-12, 1e-15


def _num(v: float) -> str:
    return f"{v:.6g}"


def _row(vals) -> str:
    return ", ".join(_num(v) for v in vals)


def power_template_name(delay_template: str) -> str:
    return delay_template.replace("delay_template", "power_template", 1)


def power_template(delay_template: str, slews, loads) -> list[str]:
    """The power_lut_template beside a delay template (same grid)."""
    return [f"  power_lut_template ({power_template_name(delay_template)}) {{",
            "    variable_1 : input_transition_time;", "    variable_2 : total_output_net_capacitance;",
            f"    index_1 (\"{_row(s / PS for s in slews)}\");", f"    index_2 (\"{_row(c / FF for c in loads)}\");", "  }"]


def leakage_text(res) -> list[str]:
    """cell_leakage_power (mean over input vectors) and one leakage_power group per vector."""
    if not res.leakage:
        return []
    L = [f"    cell_leakage_power : {_num(cell_leakage_w(res.leakage) / PW)};"]
    for s in res.leakage:
        L += ["    leakage_power () {", f"      value : {_num(s.power_w / PW)};", f"      when : \"{s.when}\";",
              "      related_pg_pin : VDD;", "    }"]
    return L


def internal_power_text(res, net, out: str, delay_template: str) -> list[str]:
    """internal_power groups of output `out`, one per written arc (related_pin and `when` as the timing)."""
    if not res.arcs or not has_power(res):
        return []
    tmpl = power_template_name(delay_template)
    L = []
    for arc, tabs in arc_power(res, net):
        if arc.pin != out:
            continue
        L += ["      internal_power () {", f"        related_pin : \"{arc.related_pin}\";", "        related_pg_pin : VDD;"]
        if arc.when:
            L.append(f"        when : \"{arc.when}\";")
        for k in POWER_TABLES:
            rows = ", \\\n".join(f"            \"{_row(r / FJ)}\"" for r in np.asarray(tabs[k]))
            L += [f"        {k} ({tmpl}) {{", f"          values ( \\\n{rows} \\\n          );", "        }"]
        L.append("      }")
    return L
