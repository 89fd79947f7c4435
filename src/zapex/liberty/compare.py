"""ZAPEX Liberty against the shipped ASAP7 tables, at every Liberty corner that equals a shipped corner.

A Liberty corner is compared when it is exactly the corner a shipped library of its process was characterised
at (`shipped.shipped_corner`: tt_0p70v_25c, ss_0p63v_100c, ff_0p77v_0c); the shipped library of that process
is read for the comparison and for nothing else. Entries are matched by arc (pin, related_pin, `when`) and by
index value (slew and load), so a ZAPEX grid that differs from the shipped one is compared where they meet.

Measured decomposition at SS and FF (when the TT shipped corner is in the list too): for every entry,
    (1 + err_corner) = (1 + err_TT) * (1 + scaling_err),  scaling_err = (z_corner / z_TT) / (s_corner / s_TT) - 1,
i.e. the part of the error already present at TT (same netlists, drive waveform, parasitics) and the part
that comes from how the corner scales the table differently in ZAPEX's runs and in the shipped library.

Writes out/reports/liberty_vs_shipped.csv (contract columns + `corner`), reports/liberty_vs_shipped.md
(+ liberty_vs_shipped.png, liberty_vs_shipped_corners.png).
"""
from __future__ import annotations

import csv
from functools import lru_cache

import numpy as np

from .. import REPORTS_DIR
from ..cells.characterise import TABLES, CellResult
from ..cells.netlist import NETLIST_WORDS, current_netlists, load_cell, split_cell_name
from ..corners import Corner
from ..kit import find_kit, read_text
from ..sim.cache import out_dir
from .parser import Group, LibertyError, parse
from .shipped import GROUPS, _cut, shipped_corner

CSV_COLS = ("cell", "pin", "related_pin", "table", "slew_ps", "load_ff", "zapex", "shipped", "rel_err", "corner")
MD = "liberty_vs_shipped.md"


@lru_cache(maxsize=None)
def _text(group: str, flavour: str, process: str) -> str:
    return read_text(find_kit().shipped_liberty(group, flavour, process))


@lru_cache(maxsize=None)
def shipped_cell_of(cell: str, process: str) -> tuple[Group, Group]:
    """(library header, cell group) of the shipped library of `process` that holds `cell`."""
    _, flavour = split_cell_name(cell)
    for g in GROUPS:
        text = _cut(_text(g, flavour, process), cell)
        if text:
            lib = parse(text)
            return lib, lib.get("cell", cell)
    raise LibertyError(f"{cell} is in none of the shipped {process.upper()} {', '.join(GROUPS)} libraries")


def is_shipped_corner(corner: Corner) -> bool:
    """True when the corner is the one the shipped library of its process was characterised at."""
    s = shipped_corner(corner.process)
    return abs(s.vdd_v - corner.vdd_v) < 1e-9 and abs(s.temp_c - corner.temp_c) < 1e-9


def norm_when(when: str) -> frozenset[str]:
    """'(A2 * !B1 * B2)' -> {'A2', '!B1', 'B2'} (order-free comparison of `when`)."""
    return frozenset(t.strip() for t in when.replace("(", "").replace(")", "").split("*") if t.strip())


def _index(lib: Group, tab: Group, name: str) -> list[float]:
    if name in tab.complex:
        return tab.floats(name)
    return lib.get("lu_table_template", tab.name).floats(name)


def compare_rows(res: CellResult) -> list[dict]:
    """Entry-wise comparison of one characterised cell with the shipped cell of its corner's process."""
    net = load_cell(res.cell)
    lib, sc = shipped_cell_of(res.cell, res.corner.process)
    shipped = {}
    for pin in sc.find("pin"):
        for t in pin.find("timing"):
            shipped[(pin.name, t.attrs["related_pin"].strip('"'), norm_when(t.attrs.get("when", "").strip('"')))] = t
    rows = []
    for arc, tabs in res.liberty_arcs(net):
        st = shipped.get((arc.pin, arc.related_pin, norm_when(arc.when)))
        if st is None:
            continue
        for k in TABLES:
            g = st.find(k)[0]
            ref = np.array(g.table())
            i1, i2 = _index(lib, g, "index_1"), _index(lib, g, "index_2")   # ps, fF (shipped units)
            for i, s in enumerate(res.slews_s):
                for j, c in enumerate(res.loads_f):
                    a = [m for m, v in enumerate(i1) if abs(v - s * 1e12) < 1e-6 * max(1.0, v)]
                    b = [m for m, v in enumerate(i2) if abs(v - c * 1e15) < 1e-6 * max(1.0, v)]
                    if not a or not b:
                        continue
                    z, r = tabs[k][i, j] * 1e12, float(ref[a[0], b[0]])
                    rows.append(dict(cell=res.cell, pin=arc.pin,
                                     related_pin=arc.related_pin + (f" when {arc.when}" if arc.when else ""),
                                     table=k, slew_ps=f"{s * 1e12:g}", load_ff=f"{c * 1e15:g}", zapex=f"{z:.4f}",
                                     shipped=f"{r:.4f}", rel_err=f"{z / r - 1:.5f}", corner=res.corner.name))
    return rows


def pin_cap_rows(res: CellResult) -> list[str]:
    """Markdown rows: ZAPEX input pin capacitance against the shipped one (fF) at the corner."""
    _, sc = shipped_cell_of(res.cell, res.corner.process)
    out = []
    for pin, c in res.pin_cap.items():
        sp = sc.get("pin", pin).attrs
        out.append(f"| {res.corner.name} | {res.cell} | {pin} | {c['rise'] * 1e15:.4f} | {sp.get('rise_capacitance')} | "
                   f"{c['fall'] * 1e15:.4f} | {sp.get('fall_capacitance')} |")
    return out


def scaling(rows: list[dict], tt_rows: list[dict]) -> list[dict]:
    """Per entry of a non-TT corner: the TT error of the same entry and the corner-scaling error (see module doc)."""
    key = lambda r: (r["cell"], r["pin"], r["related_pin"], r["table"], r["slew_ps"], r["load_ff"])
    tt = {key(r): r for r in tt_rows}
    out = []
    for r in rows:
        t = tt.get(key(r))
        if t is None:
            continue
        zr = float(r["zapex"]) / float(t["zapex"])
        sr = float(r["shipped"]) / float(t["shipped"])
        out.append(dict(r, err_tt=float(t["rel_err"]), scaling_err=zr / sr - 1, zapex_ratio=zr, shipped_ratio=sr))
    return out


def _abs_stats(v) -> tuple[int, float, float, float]:
    a = np.abs(np.asarray(v, float)) * 100
    return len(a), float(np.median(a)), float(a.max()), float(100 * np.median(v))


def _hist_text(vals) -> str:
    a = np.abs(np.array(vals, float)) * 100
    return " / ".join(str(c) for c in np.histogram(a, bins=[0, 2, 5, 10, 15, 25, 50, 1e9])[0])


def _group_lines(rows: list[dict], sc: list[dict] | None) -> list[str]:
    """Median and worst |error| per table kind, per cell and per cell x table kind (+ the TT/scaling split)."""
    cells = list(dict.fromkeys(r["cell"] for r in rows))
    groups = [(k, lambda r, k=k: r["table"] == k) for k in TABLES]
    groups += [(c, lambda r, c=c: r["cell"] == c) for c in cells]
    groups += [(f"{c.split('_')[0]} {k}", lambda r, c=c, k=k: r["cell"] == c and r["table"] == k)
               for c in cells for k in TABLES]
    head = "| group | entries | median abs % | worst abs % | median signed % | histogram abs % (0-2/2-5/5-10/10-15/15-25/25-50/>50) |"
    sep = "| --- | --- | --- | --- | --- | --- |"
    if sc is not None:
        head += " median abs TT error of the same entries % | median abs scaling error % | worst abs scaling error % |"
        sep += " --- | --- | --- |"
    L = [head, sep]
    for name, f in groups:
        v = [float(r["rel_err"]) for r in rows if f(r)]
        if not v:
            continue
        n, med, worst, sgn = _abs_stats(v)
        line = f"| {name} | {n} | {med:.1f} | {worst:.1f} | {sgn:+.1f} | {_hist_text(v)} |"
        if sc is not None:
            s = [x for x in sc if f(x)]
            if s:
                line += (f" {100 * np.median(np.abs([x['err_tt'] for x in s])):.1f} | "
                         f"{100 * np.median(np.abs([x['scaling_err'] for x in s])):.1f} | "
                         f"{100 * np.max(np.abs([x['scaling_err'] for x in s])):.1f} |")
            else:
                line += " - | - | - |"
        L.append(line)
    return L


NEAR_ZERO = 0.05   # a delay entry below this fraction of the input ramp is "near zero" (stated, never dropped)


def near_zero(r: dict) -> bool:
    """A cell_rise/cell_fall entry whose shipped delay is below NEAR_ZERO of the input ramp (slew/0.8)."""
    return r["table"].startswith("cell_") and abs(float(r["shipped"])) < NEAR_ZERO * float(r["slew_ps"]) / 0.8


def _worst_line(rows: list[dict]) -> str:
    w = max(rows, key=lambda r: abs(float(r["rel_err"])))
    return (f"worst entry {100 * float(w['rel_err']):+.1f} %: {w['cell']} {w['pin']}<-{w['related_pin']} {w['table']} "
            f"at slew {w['slew_ps']} ps, load {w['load_ff']} fF (ZAPEX {w['zapex']} ps, shipped {w['shipped']} ps)")


def _png(by_corner: dict[str, list[dict]], path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(by_corner), figsize=(3.6 * len(by_corner), 3.0), dpi=75, squeeze=False)
    bins = np.linspace(-60, 60, 49)
    for ax, (name, rows) in zip(axes[0], by_corner.items()):
        for k in TABLES:
            e = [100 * float(r["rel_err"]) for r in rows if r["table"] == k]
            ax.hist(np.clip(e, -60, 60), bins=bins, histtype="step", label=k)
        ax.set_title(name, fontsize=9)
        ax.set_xlabel("ZAPEX / shipped - 1 (%)", fontsize=8)
        ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def corner_section(name: str, rows: list[dict], sc: list[dict] | None, pins: list[str]) -> list[str]:
    """The markdown section of one non-TT shipped corner."""
    allv = [float(r["rel_err"]) for r in rows]
    n, med, worst, sgn = _abs_stats(allv)
    near = [r for r in rows if near_zero(r)]
    rest = [r for r in rows if not near_zero(r)]
    L = [f"## {name} against the shipped {name.split('_')[0].upper()} library", "",
         f"{n} entries: median |error| **{med:.1f} %**, worst {worst:.1f} %, median signed {sgn:+.1f} %; "
         f"{_worst_line(rows)}."]
    if near and rest:
        L[-1] += (f" {len(near)} entries are near-zero delays (|shipped| < {100 * NEAR_ZERO:g} % of the input ramp "
                  "slew/0.8: the output crosses 50 % while the slow input is itself near 50 %, so a small shift of the "
                  "switching point is a large fraction of the delay and the relative error says little); over the other "
                  f"{len(rest)} the {_worst_line(rest)}.")
    L.append("")
    if sc:
        e_tt = np.median(np.abs([x["err_tt"] for x in sc]))
        e_sc = np.median(np.abs([x["scaling_err"] for x in sc]))
        sgn_sc = np.median([x["scaling_err"] for x in sc])
        L += [f"Measured split (all {len(sc)} entries that also exist at tt_0p70v_25c): the same entries miss the shipped "
              f"TT table by median {100 * e_tt:.1f} %; the corner scaling (ZAPEX {name}/TT ratio against the shipped "
              f"ratio) differs by median {100 * e_sc:.1f} % (signed {100 * sgn_sc:+.1f} %). "
              + ("Most of the error is already there at TT, i.e. it has the TT causes below ("
                 + ("plain netlists without parasitics" if current_netlists() == "plain" else "the model version")
                 + ", ramp against driver waveform), not a process-card cause." if e_tt >= e_sc else
                 "The corner scaling is the larger part: ZAPEX's runs on the kit's "
                 f"7nm_{name.split('_')[0].upper()}.pm card move the tables from TT to this corner differently from "
                 "the shipped library (its own characterisation of the corner)."), ""]
    L += _group_lines(rows, sc)
    L += ["", "Input pin capacitance (fF):", "",
          "| corner | cell | pin | rise zapex | rise shipped | fall zapex | fall shipped |",
          "| --- | --- | --- | --- | --- | --- | --- |"] + pins + [""]
    return L


def compare_all(all_res: dict[str, list[CellResult]]) -> dict[str, list[dict]]:
    """Compare every Liberty corner that equals a shipped corner; write the CSV and the report.

    The TT section keeps the first-round text (stage.compare_report); SS and FF follow with their own rows.
    Returns {corner name: rows}.
    """
    from .stage import compare_report, pin_cap_rows as tt_pin_rows
    done = {n: r for n, r in all_res.items() if r and is_shipped_corner(r[0].corner)}
    by_corner = {n: [x for res in r for x in compare_rows(res)] for n, r in done.items()}
    tt_name = shipped_corner("tt").name
    if tt_name in done:
        compare_report(done[tt_name], [r for x in done[tt_name] for r in tt_pin_rows(x)])
        L = (REPORTS_DIR / MD).read_text().splitlines()
    else:
        L = ["# ZAPEX Liberty against the shipped ASAP7 tables", "",
             "Regenerate: `make lib`. (tt_0p70v_25c is not in the corner list: no TT section.)", ""]
    others = [n for n in by_corner if n != tt_name]
    if others:
        L[0] = "# ZAPEX Liberty against the shipped ASAP7 tables (" + ", ".join(by_corner) + ")"
        summ = ["", "## Every shipped corner in the list", "",
                f"Same rules at every corner: {NETLIST_WORDS[current_netlists()]}, linear input ramps, the kit's card of the "
                "corner's process (7nm_TT/SS/FF.pm) at the shipped library's own nom_voltage and nom_temperature, read "
                "from its header; nothing tuned toward the shipped numbers. Per-entry data (with `corner`): "
                "`out/reports/liberty_vs_shipped.csv`.", "",
                "| corner | entries | median abs % | worst abs % | median signed % | near-zero delay entries | worst abs % of the others |",
                "| --- | --- | --- | --- | --- | --- | --- |"]
        for n, rows in by_corner.items():
            k, med, worst, sgn = _abs_stats([float(r["rel_err"]) for r in rows])
            rest = [float(r["rel_err"]) for r in rows if not near_zero(r)]
            summ.append(f"| {n} | {k} | {med:.1f} | {worst:.1f} | {sgn:+.1f} | {k - len(rest)} | "
                        f"{100 * np.max(np.abs(rest)):.1f} |" if rest else f"| {n} | {k} | {med:.1f} | {worst:.1f} | {sgn:+.1f} | {k} | - |")
        summ += ["", f"Near-zero delay entries: |shipped cell_rise/cell_fall| < {100 * NEAR_ZERO:g} % of the input ramp "
                 "(slew/0.8); they stay in every statistic, the last column only shows what the worst is without them."]
        summ += ["", "![error histograms per corner](liberty_vs_shipped_corners.png)", ""]
        _png(by_corner, REPORTS_DIR / "liberty_vs_shipped_corners.png")
        blanks = [i for i, x in enumerate(L) if x == ""]
        at = blanks[1] + 1 if len(blanks) > 1 else len(L)
        head = [f"## {tt_name} against the shipped TT library", ""] if tt_name in by_corner else []
        L = L[:at] + summ[1:] + head + L[at:]
        for n in others:
            sc = scaling(by_corner[n], by_corner[tt_name]) if tt_name in by_corner else None
            L += [""] + corner_section(n, by_corner[n], sc, [x for res in done[n] for x in pin_cap_rows(res)])
        (REPORTS_DIR / MD).write_text("\n".join(L) + "\n")
    d = out_dir() / "reports"
    d.mkdir(parents=True, exist_ok=True)
    with (d / "liberty_vs_shipped.csv").open("w", newline="") as fh:
        w = csv.DictWriter(fh, CSV_COLS)
        w.writeheader()
        for rows in by_corner.values():
            w.writerows(rows)
    return by_corner
