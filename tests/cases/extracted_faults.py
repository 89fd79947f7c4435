"""Planted faults in a copy of a cell's extracted netlist (ngspice form): one element's value scaled.

A fault is a patch on the text of a copy, never a switch in the product: the tests build a CellNetlist from
the patched text (`faulty`) and characterise it under its own tag.
"""
from __future__ import annotations

from dataclasses import replace

from zapex.cells.netlist import CellNetlist


def _value(tok: str) -> float:
    return float(tok[:-1]) * 1e-15 if tok.endswith("f") else float(tok)


def _lines_of(text: str, subckt: str, element: str) -> list[int]:
    """Line numbers of `element` inside subcircuit `subckt`."""
    hits, inside = [], False
    for k, ln in enumerate(text.splitlines()):
        w = ln.split()
        if w and w[0].lower() == ".subckt":
            inside = w[1] == subckt
        elif w and inside and w[0] == element:
            hits.append(k)
    return hits


def element_value(text: str, subckt: str, element: str) -> float:
    """An element's value (SI) in a subcircuit of the netlist text."""
    (k,) = _lines_of(text, subckt, element)
    return _value(text.splitlines()[k].split()[3])


def scale_element(text: str, subckt: str, element: str, factor: float) -> str:
    """The netlist text with `element` (e.g. 'cc_2', 'r11') of subcircuit `subckt` multiplied by `factor`."""
    hits = _lines_of(text, subckt, element)
    if len(hits) != 1:
        raise ValueError(f"{element} found {len(hits)} times in {subckt}")
    lines = text.splitlines()
    w = lines[hits[0]].split()
    w[3] = f"{_value(w[3]) * factor:.6g}"
    lines[hits[0]] = " ".join(w)
    return "\n".join(lines) + "\n"


def faulty(net: CellNetlist, subckt: str, element: str, factor: float) -> CellNetlist:
    """A copy of an extracted cell netlist with one parasitic element scaled."""
    if not net.laid_out:
        raise ValueError(f"{net.name}: not an extracted netlist")
    return replace(net, laid_out=scale_element(net.laid_out, subckt, element, factor))
