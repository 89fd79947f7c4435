"""Liberty writer: the only place where SI values become Liberty units (ps, fF, V).

Writes one plain NLDM library per cell and corner (`out/lib/<cell>__<corner>.lib`) and the merge
per corner (`out/lib/zapex_<corner>.lib`, library `zapex_<corner>`). Header conventions (units,
50% delay and 10/90% slew thresholds, slew_derate_from_library) and the per-cell index grids come
from the shipped library (`zapex.liberty.shipped`); every number in the tables is ZAPEX's own.
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..cells.characterise import TABLES, CellResult
from ..cells.function import function_string
from ..cells.netlist import CellNetlist, split_cell_name
from ..corners import Corner
from ..kit import find_kit
from ..sim.cache import out_dir
from ..sim.runner import ngspice_version
from .shipped import header

PS, FF = 1e-12, 1e-15       # Liberty time_unit 1ps, capacitive_load_unit (1,ff)
LEF_DIRS = ("{pdk}/asap7", "{flow}/platforms/asap7/lef")


def lib_dir() -> Path:
    d = out_dir() / "lib"
    d.mkdir(parents=True, exist_ok=True)
    return d


def cell_lib_path(cell: str, corner: Corner) -> Path:
    return lib_dir() / f"{cell}__{corner.name}.lib"


def merged_lib_path(corner: Corner) -> Path:
    return lib_dir() / f"zapex_{corner.name}.lib"


@lru_cache(maxsize=None)
def lef_file(flavour: str) -> Path | None:
    """The kit's 1x cell LEF for a flavour ($PDK_ROOT/asap7 first, then $FLOW_HOME/platforms/asap7/lef)."""
    kit = find_kit()
    for d in (kit.root, kit.liberty_dir.parent.parent / "lef"):
        hits = sorted(Path(d).rglob(f"asap7sc7p5t_28_{flavour}_1x_*.lef")) if Path(d).is_dir() else []
        if hits:
            return hits[-1]
    return None


def cell_area_um2(cell: str) -> tuple[float, str]:
    """(area in um^2, source) from the LEF macro's SIZE w BY h."""
    lef = lef_file(split_cell_name(cell)[1])
    if lef is None:
        raise FileNotFoundError(f"no cell LEF for {cell} under $PDK_ROOT/asap7 or $FLOW_HOME/platforms/asap7/lef")
    m = re.search(rf"^MACRO {re.escape(cell)}\b.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S | re.M)
    if not m:
        raise ValueError(f"{lef}: no SIZE for MACRO {cell}")
    return float(m.group(1)) * float(m.group(2)), str(lef)


def _num(v: float) -> str:
    return f"{v:.6g}"


def _row(vals) -> str:
    return ", ".join(_num(v) for v in vals)


def template_name(loads_f: tuple[float, ...]) -> str:
    """Delay template per load grid, e.g. delay_template_7x7_l0p72."""
    return f"delay_template_{7}x{len(loads_f)}_l{_num(loads_f[0] / FF).replace('.', 'p')}"


def header_text(name: str, corner: Corner, ref_cell: str, grids: list[tuple[tuple[float, ...], tuple[float, ...]]],
                comment: str = "") -> str:
    """Library header, operating conditions and one lu_table_template per grid."""
    h = header(ref_cell)
    if h.get("time_unit", "").strip('"') != "1ps" or h.get("capacitive_load_unit") != "1,ff":
        raise ValueError(f"shipped header units {h.get('time_unit')}, {h.get('capacitive_load_unit')} "
                         "are not 1ps/1ff as this writer assumes")
    v, t = _num(corner.vdd_v), _num(corner.temp_c)
    oc = f"PVT_{corner.name.upper()}"
    extra = (f" extrapolated: {corner.temp_c:g} C lies below the kit's qualified -40 C (EXTRAPOLATED)."
             if corner.extrapolated else "")
    L = [f"library ({name}) {{",
         f"  /* ZAPEX: ngspice ({ngspice_version()}) transients of the kit's plain CDL netlists, corner {corner.name}.{extra}",
         "     Inputs driven by linear ramps (10-90% = index slew); the shipped library used a driver waveform. */"]
    if comment:
        L.append(f"  /* {comment} */")
    L += ["  delay_model : table_lookup;",
          "  time_unit : \"1ps\";", "  voltage_unit : \"1V\";",
          f"  current_unit : \"{h.get('current_unit', '1mA').strip(chr(34))}\";",
          f"  leakage_power_unit : \"{h.get('leakage_power_unit', '1pW').strip(chr(34))}\";",
          f"  pulling_resistance_unit : \"{h.get('pulling_resistance_unit', '1kohm').strip(chr(34))}\";",
          "  capacitive_load_unit (1, ff);"]
    for k in ("input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
              "output_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
              "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_derate_from_library"):
        L.append(f"  {k} : {h[k]};")
    L += ["  default_max_transition : 320;", "  default_fanout_load : 1;", "  default_output_pin_cap : 0;",
          "  default_cell_leakage_power : 0;", "  default_inout_pin_cap : 1;", "  default_input_pin_cap : 1;",
          "  nom_process : 1;", f"  nom_temperature : {t};", f"  nom_voltage : {v};",
          f"  voltage_map (VDD, {v});", "  voltage_map (VSS, 0);",
          f"  operating_conditions ({oc}) {{", "    process : 1;", f"    temperature : {t};", f"    voltage : {v};",
          "  }", f"  default_operating_conditions : {oc};"]
    seen = set()
    for slews, loads in grids:
        n = template_name(loads)
        if n in seen:
            continue
        seen.add(n)
        L += [f"  lu_table_template ({n}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 (\"{_row(s / PS for s in slews)}\");", f"    index_2 (\"{_row(c / FF for c in loads)}\");", "  }"]
    return "\n".join(L) + "\n"


def cell_text(res: CellResult, net: CellNetlist) -> str:
    """The `cell ( ) { }` group of one characterised cell."""
    area, _ = cell_area_um2(res.cell)
    tmpl = template_name(res.loads_f)
    out = net.outputs[0]
    L = [f"  cell ({res.cell}) {{"]
    if res.corner.extrapolated:   # every cell below -40 C says so, not only the file header
        L.append(f"    /* extrapolated: {res.corner.name}, {res.corner.temp_c:g} C is below the kit's qualified -40 C */")
    L += [f"    area : {_num(area)};",
         "    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "      direction : input;", "    }",
         "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "      direction : input;", "    }"]
    for pin in net.inputs:
        c = res.pin_cap[pin]
        L += [f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VDD;",
              "      related_ground_pin : VSS;",
              f"      capacitance : {_num(max(c['rise'], c['fall']) / FF)};",
              f"      rise_capacitance : {_num(c['rise'] / FF)};", f"      fall_capacitance : {_num(c['fall'] / FF)};",
              f"      max_transition : {_num(res.slews_s[-1] / PS)};", "    }"]
    L += [f"    pin ({out}) {{", "      direction : output;", f"      function : \"{function_string(net, out)}\";",
          "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
          f"      max_capacitance : {_num(res.loads_f[-1] / FF)};"]
    for arc, tabs in res.liberty_arcs(net):
        L += ["      timing () {", f"        related_pin : \"{arc.related_pin}\";",
              f"        timing_sense : {arc.timing_sense};", "        timing_type : combinational;"]
        if arc.when:
            L += [f"        when : \"{arc.when}\";", f"        sdf_cond : \"{arc.sdf_cond}\";"]
        for k in TABLES:
            rows = ", \\\n".join(f"            \"{_row(r / PS)}\"" for r in np.asarray(tabs[k]))
            L += [f"        {k} ({tmpl}) {{", f"          values ( \\\n{rows} \\\n          );", "        }"]
        L.append("      }")
    L += ["    }", "  }"]
    return "\n".join(L) + "\n"


def _write(path: Path, text: str) -> Path:
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


def write_cell_lib(res: CellResult, net: CellNetlist) -> Path:
    """out/lib/<cell>__<corner>.lib: one cell in a complete library."""
    text = header_text(f"{res.cell}__{res.corner.name}", res.corner, res.cell, [(res.slews_s, res.loads_f)])
    return _write(cell_lib_path(res.cell, res.corner), text + cell_text(res, net) + "}\n")


def write_merged_lib(results: list[tuple[CellResult, CellNetlist]], corner: Corner) -> Path:
    """out/lib/zapex_<corner>.lib with every cell of the corner."""
    grids = [(r.slews_s, r.loads_f) for r, _ in results]
    text = header_text(f"zapex_{corner.name}", corner, results[0][0].cell, grids)
    return _write(merged_lib_path(corner), text + "".join(cell_text(r, n) for r, n in results) + "}\n")
