"""Liberty writer: the only place where SI values become Liberty units (ps, fF, V).

Writes candidates: one plain NLDM library per cell and corner (`out/lib/candidates/<cell>__<corner>.lib`) and
their merge per corner (`out/lib/candidates/zapex_<corner>.lib`, library `zapex_<corner>`). What is written for
use, `out/lib/zapex_<corner>.lib`, is the merge with every item a judge left out removed (`write_released`,
zapex.liberty.release); a corner with nothing left has no written library. Header conventions (units,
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
from ..cells.netlist import NETLIST_WORDS, CellNetlist, current_netlists, split_cell_name
from ..corners import Corner
from ..kit import find_kit
from ..sim.cache import out_dir
from ..sim.runner import ngspice_version
from .power_text import internal_power_text, leakage_text, power_template
from .shipped import header

PS, FF = 1e-12, 1e-15       # Liberty time_unit 1ps, capacitive_load_unit (1,ff)
LEF_DIRS = ("{pdk}/asap7", "{flow}/platforms/asap7/lef")


def lib_dir() -> Path:
    d = out_dir() / "lib"
    d.mkdir(parents=True, exist_ok=True)
    return d


def candidate_dir() -> Path:
    """out/lib/candidates/: every table ZAPEX measured, before the judges (the comparison reports read these)."""
    d = lib_dir() / "candidates"
    d.mkdir(parents=True, exist_ok=True)
    return d


def cell_lib_path(cell: str, corner: Corner) -> Path:
    """A candidate: one cell in a complete library."""
    return candidate_dir() / f"{cell}__{corner.name}.lib"


def candidate_lib_path(corner: Corner) -> Path:
    """The candidate merge of every cell of a corner."""
    return candidate_dir() / f"zapex_{corner.name}.lib"


def merged_lib_path(corner: Corner) -> Path:
    """The written library of a corner: only what passed its judges (absent when nothing did)."""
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


SHIPPED_SLEWS_PS = (5, 10, 20, 40, 80, 160, 320)   # the shipped slew index, kept at and above the nominal VDD


def template_name(loads_f: tuple[float, ...], slews_s: tuple[float, ...]) -> str:
    """Delay template per index grid, e.g. delay_template_7x9_l0p108_23p04; a slew index other than the
    shipped one (zapex.liberty.grid below the nominal VDD) adds its size and largest point (..._s9410)."""
    tag = lambda v: _num(v).replace(".", "p")   # noqa: E731
    std = tuple(round(s / PS, 9) for s in slews_s) == SHIPPED_SLEWS_PS
    name = f"delay_template_{len(slews_s)}x{len(loads_f)}_l{tag(loads_f[0] / FF)}_{tag(loads_f[-1] / FF)}"
    return name if std else f"{name}_s{tag(slews_s[-1] / PS)}"


def header_text(name: str, corner: Corner, ref_cell: str, grids: list[tuple],
                comment: str = "") -> str:
    """Library header, operating conditions and one lu_table_template per grid ((slews, loads[, note]))."""
    h = header(ref_cell)
    if h.get("time_unit", "").strip('"') != "1ps" or h.get("capacitive_load_unit") != "1,ff":
        raise ValueError(f"shipped header units {h.get('time_unit')}, {h.get('capacitive_load_unit')} "
                         "are not 1ps/1ff as this writer assumes")
    v, t = _num(corner.vdd_v), _num(corner.temp_c)
    oc = f"PVT_{corner.name.upper()}"
    extra = (f" extrapolated: {corner.temp_c:g} C lies below the kit's qualified -40 C (EXTRAPOLATED)."
             if corner.extrapolated else "")
    L = [f"library ({name}) {{",
         f"  /* ZAPEX: ngspice ({ngspice_version()}) transients of {NETLIST_WORDS[current_netlists()]}, corner "
         f"{corner.name}.{extra}",
         "     Inputs driven by linear ramps (10-90% = index slew); the shipped library used a driver waveform. */"]
    if comment:
        L.append(f"  /* {comment} */")
    from .grid import RULE
    L.append(f"  /* Index grids (zapex.liberty.grid.cell_grid): {RULE} Each template below says what was done for it. */")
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
    L += [f"  default_max_transition : {_num(max(g[0][-1] for g in grids) / PS)};", "  default_fanout_load : 1;", "  default_output_pin_cap : 0;",
          "  default_cell_leakage_power : 0;", "  default_inout_pin_cap : 1;", "  default_input_pin_cap : 1;",
          "  nom_process : 1;", f"  nom_temperature : {t};", f"  nom_voltage : {v};",
          f"  voltage_map (VDD, {v});", "  voltage_map (VSS, 0);",
          f"  operating_conditions ({oc}) {{", "    process : 1;", f"    temperature : {t};", f"    voltage : {v};",
          "  }", f"  default_operating_conditions : {oc};"]
    seen = set()
    for slews, loads, *note in grids:
        n = template_name(loads, slews)
        if n in seen:
            continue
        seen.add(n)
        if note and note[0]:
            L.append(f"  /* {n}: {note[0]} */")
        L += [f"  lu_table_template ({n}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 (\"{_row(s / PS for s in slews)}\");", f"    index_2 (\"{_row(c / FF for c in loads)}\");", "  }"]
        L += power_template(n, slews, loads)
    return "\n".join(L) + "\n"


def cell_text(res: CellResult, net: CellNetlist) -> str:
    """The `cell ( ) { }` group of one characterised cell."""
    area, _ = cell_area_um2(res.cell)
    tmpl = template_name(res.loads_f, res.slews_s)
    L = [f"  cell ({res.cell}) {{"]
    if res.corner.extrapolated:   # every cell below -40 C says so, not only the file header
        L.append(f"    /* extrapolated: {res.corner.name}, {res.corner.temp_c:g} C is below the kit's qualified -40 C */")
    L += [f"    area : {_num(area)};",
         "    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "      direction : input;", "    }",
         "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "      direction : input;", "    }"]
    L += leakage_text(res)
    for pin in net.inputs:
        c = res.pin_cap[pin]
        L += [f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VDD;",
              "      related_ground_pin : VSS;",
              f"      capacitance : {_num(max(c['rise'], c['fall']) / FF)};",
              f"      rise_capacitance : {_num(c['rise'] / FF)};", f"      fall_capacitance : {_num(c['fall'] / FF)};",
              f"      max_transition : {_num(res.slews_s[-1] / PS)};", "    }"]
    arcs = res.liberty_arcs(net)
    for out in net.outputs:   # every output pin, each with its own arcs
        L += [f"    pin ({out}) {{", "      direction : output;", f"      function : \"{function_string(net, out)}\";",
              "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
              f"      max_capacitance : {_num(res.loads_f[-1] / FF)};"]
        for arc, tabs in arcs:
            if arc.pin != out:
                continue
            L += ["      timing () {", f"        related_pin : \"{arc.related_pin}\";",
                  f"        timing_sense : {arc.timing_sense};", "        timing_type : combinational;"]
            if arc.when:
                L += [f"        when : \"{arc.when}\";", f"        sdf_cond : \"{arc.sdf_cond}\";"]
            for k in TABLES:
                rows = ", \\\n".join(f"            \"{_row(r / PS)}\"" for r in np.asarray(tabs[k]))
                L += [f"        {k} ({tmpl}) {{", f"          values ( \\\n{rows} \\\n          );", "        }"]
            L.append("      }")
        L += internal_power_text(res, net, out, tmpl)
        L.append("    }")
    L.append("  }")
    return "\n".join(L) + "\n"


def _write(path: Path, text: str) -> Path:
    """Write a library, then run the table sanity check on it (zapex.liberty.sanity; raises on a bad table)."""
    from .sanity import assert_sane
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    assert_sane(path)
    return path


def write_cell_lib(res: CellResult, net: CellNetlist) -> Path:
    """out/lib/<cell>__<corner>.lib: one cell in a complete library."""
    text = header_text(f"{res.cell}__{res.corner.name}", res.corner, res.cell, [(res.slews_s, res.loads_f, res.grid_note)])
    return _write(cell_lib_path(res.cell, res.corner), text + cell_text(res, net) + "}\n")


def write_merged_lib(results: list[tuple[CellResult, CellNetlist]], corner: Corner, others: list = ()) -> Path:
    """The candidate merge (out/lib/candidates/zapex_<corner>.lib) with every cell of the corner.

    `others`: cells of other kinds (e.g. writer_seq.FlopLibCell), each with `cell`, `grid` (slews, loads of
    its delay tables), `templates()` (name -> template group text) and `text()` (its cell group).
    """
    grids = [(r.slews_s, r.loads_f, r.grid_note) for r, _ in results] + [o.grid for o in others]
    ref = results[0][0].cell if results else others[0].cell
    text = header_text(f"zapex_{corner.name}", corner, ref, grids)
    text += "".join({k: v for o in others for k, v in o.templates().items()}.values())
    cells = "".join(cell_text(r, n) for r, n in results) + "".join(o.text() for o in others)
    return _write(candidate_lib_path(corner), text + cells + "}\n")


def write_released(corner: Corner, text: str) -> Path:
    """out/lib/zapex_<corner>.lib: the judged text (zapex.liberty.release), table sanity checked like every
    library ZAPEX writes."""
    return _write(merged_lib_path(corner), text)


def withdraw(corner: Corner) -> None:
    """Remove a corner's written library (its corner is left out)."""
    merged_lib_path(corner).unlink(missing_ok=True)
