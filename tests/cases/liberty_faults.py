"""Planted Liberty and netlist faults (issue 11), generated at test time on copies, never committed.

Each function takes the text of a ZAPEX merged Liberty (or of the kit's CDL) and returns a copy with
exactly one fault; tests/cases/test_fault_liberty.py plants them and checks that the arc replay
(zapex.liberty.replay) catches each by a value outside its tolerance on the right arc.
"""
from __future__ import annotations

import re


def _group_end(text: str, open_brace: int) -> int:
    """Index just past the '}' closing the group whose '{' is at open_brace."""
    depth = 0
    for i in range(open_brace, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return i + 1
    raise ValueError("unbalanced braces")


def timing_span(text: str, cell: str, related_pin: str, when: str = "") -> tuple[int, int]:
    """(start, end) of the timing group of `cell` with that related_pin and `when` ('' = default arc)."""
    m = re.search(rf"^\s*cell\s*\(\s*{re.escape(cell)}\s*\)\s*\{{", text, re.M)
    if not m:
        raise ValueError(f"no cell {cell}")
    c0, c1 = m.start(), _group_end(text, m.end() - 1)
    for t in re.finditer(r"timing\s*\(\s*\)\s*\{", text[c0:c1]):
        s = c0 + t.start()
        e = _group_end(text, c0 + t.end() - 1)
        body = text[s:e]
        rp = re.search(r'related_pin\s*:\s*"?(\w+)"?\s*;', body)
        wh = re.search(r'when\s*:\s*"([^"]*)"\s*;', body)
        if rp and rp.group(1) == related_pin and (wh.group(1) if wh else "") == when:
            return s, e
    raise ValueError(f"{cell}: no timing group for related_pin {related_pin} when '{when}'")


def swap_tables(text: str, cell: str, related_pin: str, a: str = "cell_rise", b: str = "cell_fall", when: str = "") -> str:
    """Fault (a): the tables `a` and `b` of one arc exchanged (their group names swapped)."""
    s, e = timing_span(text, cell, related_pin, when)
    body = re.sub(rf"\b({a}|{b})(\s*\()", lambda m: (b if m.group(1) == a else a) + m.group(2), text[s:e])
    return text[:s] + body + text[e:]


def flip_sense(text: str, cell: str, related_pin: str, when: str = "") -> str:
    """Fault (c): timing_sense of one unate arc flipped (negative <-> positive)."""
    s, e = timing_span(text, cell, related_pin, when)
    body = text[s:e]
    flip = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}
    m = re.search(r"timing_sense\s*:\s*(\w+)\s*;", body)
    if not m or m.group(1) not in flip:
        raise ValueError(f"{cell} {related_pin}: not a unate arc")
    return text[:s] + body[:m.start(1)] + flip[m.group(1)] + body[m.end(1):] + text[e:]


def cap_unit_pf(text: str) -> str:
    """Fault (b): capacitive_load_unit (1, ff) -> (1, pf): every load index (and pin capacitance) 1000x."""
    new, n = re.subn(r"capacitive_load_unit\s*\(\s*1\s*,\s*ff\s*\)", "capacitive_load_unit (1, pf)", text)
    if n != 1:
        raise ValueError("library has no capacitive_load_unit (1, ff)")
    return new


def cdl_length_doubled(cdl: str, cell: str, transistor: str) -> str:
    """Fault (d): one transistor's channel length doubled in one cell of a CDL netlist."""
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b.*?^\.ENDS", cdl, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no subcircuit {cell}")
    sub = m.group(0)
    line = re.search(rf"^{re.escape(transistor)}\s.*$", sub, re.M)
    if not line:
        raise ValueError(f"{cell} has no transistor {transistor}")
    ln = line.group(0)
    lm = re.search(r"\bl=([\d.]+)n\b", ln)
    new_ln = ln[:lm.start(1)] + f"{2 * float(lm.group(1)):g}" + ln[lm.end(1):]
    sub2 = sub.replace(ln, new_ln, 1)
    return cdl[:m.start()] + sub2 + cdl[m.end():]
