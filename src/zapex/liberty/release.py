"""Write only what passes: a ZAPEX library text with the items left out removed.

`make lib` writes candidates (out/lib/candidates/); the judges (the kit's tables at a shipped corner,
zapex.liberty.against_shipped.judge_cells; the arc and path replay, zapex.liberty.verify) name what misses as
`LeftOut` items (zapex.gates.judge); `release_text` removes each one from the candidate text, and the result is
the written library (out/lib/zapex_<corner>.lib). What an item's `what` says is what leaves:
  - WHAT_CELL: the whole cell group (its timing or pin capacitance missed: STA cannot time a cell without them);
  - WHAT_LEAKAGE: the cell's `cell_leakage_power` and `leakage_power` groups, timing kept;
  - WHAT_POWER: the cell's `internal_power` groups, timing kept;
  - `what_arc(pin, related_pin, timing_type)`: one timing group (a flop's constraint arc).
The text is ZAPEX's own writer's (one group header per line, braces only as group delimiters outside quotes and
comments), so a brace scan finds every group exactly.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from typing import Iterable

WHAT_CELL = "cell"
WHAT_LEAKAGE = "leakage_power groups"
WHAT_POWER = "internal_power groups"
WHAT_LIBRARY = "library"
_ARC = re.compile(r"timing arc (\S+) <- (\S+) (\S+)$")


def what_arc(pin: str, related_pin: str, timing_type: str) -> str:
    """The `what` of one timing group: 'timing arc D <- CLK setup_rising'."""
    return f"timing arc {pin} <- {related_pin} {timing_type}"


@dataclass
class _Node:
    kind: str
    name: str
    start: int                 # first character of the header line
    end: int                   # one past the closing brace's line end
    body: tuple[int, int]      # inside the braces
    children: list["_Node"] = field(default_factory=list)
    parent: "_Node | None" = None

    def attr(self, text: str, key: str) -> str:
        """A simple attribute written directly in this group (not in a child), unquoted; '' if absent."""
        a, b = self.body
        own, pos = [], a
        for c in self.children:
            own.append(text[pos:c.start])
            pos = c.end
        own.append(text[pos:b])
        m = re.search(rf"^\s*{re.escape(key)}\s*:\s*\"?([^\";]*)\"?\s*;", "".join(own), re.M)
        return m.group(1).strip() if m else ""


_SCAN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|\{|\}', re.S)
_HEAD = re.compile(r"([A-Za-z_][\w]*)\s*\(\s*([^)]*?)\s*\)\s*$")


def parse_tree(text: str) -> _Node:
    """The group tree of a library text (root: a pseudo-node over the whole text)."""
    root = _Node("", "", 0, len(text), (0, len(text)))
    stack = [root]
    for m in _SCAN.finditer(text):
        tok = m.group(0)
        if tok == "{":
            ls = text.rfind("\n", 0, m.start()) + 1
            h = _HEAD.search(text[ls:m.start()])
            if not h:
                raise ValueError(f"group header not understood at offset {m.start()}: {text[ls:m.start()]!r}")
            n = _Node(h.group(1), h.group(2).strip('"'), ls, -1, (m.end(), -1), parent=stack[-1])
            stack[-1].children.append(n)
            stack.append(n)
        elif tok == "}":
            if len(stack) == 1:
                raise ValueError(f"unbalanced '}}' at offset {m.start()}")
            n = stack.pop()
            nl = text.find("\n", m.end())
            n.end = len(text) if nl < 0 else nl + 1
            n.body = (n.body[0], m.start())
    if len(stack) != 1:
        raise ValueError(f"group '{stack[-1].kind} ({stack[-1].name})' is not closed")
    return root


def _library(root: _Node) -> _Node:
    libs = [c for c in root.children if c.kind == "library"]
    if len(libs) != 1:
        raise ValueError("not one library group")
    return libs[0]


def cells_of(text: str) -> list[str]:
    """The cell names of a library text, in order."""
    return [c.name for c in _library(parse_tree(text)).children if c.kind == "cell"]


def _spans(text: str, cell: _Node, what: str) -> list[tuple[int, int]]:
    """Character spans to delete from one cell for one left-out item."""
    if what == WHAT_CELL:
        return [(cell.start, cell.end)]
    if what == WHAT_LEAKAGE:
        out = [(c.start, c.end) for c in cell.children if c.kind == "leakage_power"]
        a, b = cell.body
        for m in re.finditer(r"^[ \t]*cell_leakage_power\s*:[^;]*;[ \t]*\n", text[a:b], re.M):
            if not any(c.start <= a + m.start() < c.end for c in cell.children):
                out.append((a + m.start(), a + m.end()))
        return out
    if what == WHAT_POWER:
        return [(g.start, g.end) for p in cell.children if p.kind == "pin" for g in p.children
                if g.kind == "internal_power"]
    m = _ARC.match(what)
    if m:
        pin, rel, tt = m.groups()
        return [(g.start, g.end) for p in cell.children if p.kind == "pin" and p.name == pin for g in p.children
                if g.kind == "timing" and g.attr(text, "related_pin") == rel and g.attr(text, "timing_type") == tt]
    raise ValueError(f"unknown left-out item kind {what!r} (zapex.liberty.release)")


def release_text(text: str, drops: Iterable[tuple[str, str]], note: Iterable[str] = ()) -> str:
    """The library text without each (cell, what) of `drops`; `note` lines go into a comment after the library
    header, so that a reader of the file sees what was left out. A drop naming a cell the text lacks is ignored
    (an earlier judge already removed it); a drop that finds nothing to remove in a present cell is an error."""
    lib = _library(parse_tree(text))
    cells = {c.name: c for c in lib.children if c.kind == "cell"}
    spans: list[tuple[int, int]] = []
    for cell, what in drops:
        if cell not in cells:
            continue
        s = _spans(text, cells[cell], what)
        if not s and what not in (WHAT_LEAKAGE, WHAT_POWER):
            raise ValueError(f"{cell}: nothing to leave out for {what!r}")
        spans += s
    out, pos = [], 0
    for a, b in sorted(set(spans)):
        if a < pos:          # inside a span already removed (a cell dropped and also one of its groups)
            continue
        out.append(text[pos:a])
        pos = b
    out.append(text[pos:])
    new = "".join(out)
    lines = list(note)
    if lines:
        head_end = new.index("\n", new.index("library")) + 1
        body = "\n".join(f"     {ln}" for ln in lines)
        new = new[:head_end] + f"  /* Left out of this library (reports/unmet.md):\n{body} */\n" + new[head_end:]
    return new
