"""A small Liberty parser: groups, simple attributes (`a : v;`) and complex attributes (`a (x, y);`).

Used to read the shipped library's header, templates and per-cell index grids, and to read back
ZAPEX's own libraries (arcs, indices, values). Handles `.lib.gz` through `zapex.kit.read_text`.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import read_text


class LibertyError(ValueError):
    """The text is not Liberty syntax this parser understands (names line and reason)."""


@dataclass
class Group:
    """One Liberty group: `kind (name) { ... }`."""

    kind: str
    name: str
    attrs: dict[str, str] = field(default_factory=dict)            # simple attributes, unquoted
    complex: dict[str, list[list[str]]] = field(default_factory=dict)  # every occurrence's arguments
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        """Direct child groups of a kind (and name)."""
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def get(self, kind: str, name: str) -> "Group":
        hits = self.find(kind, name)
        if not hits:
            raise LibertyError(f"{self.kind} ({self.name}) has no {kind} ({name})")
        return hits[0]

    def floats(self, attr: str) -> list[float]:
        """A complex attribute of one comma-separated string (index_1) as floats."""
        return [float(v) for v in ",".join(self.complex[attr][0]).replace("\\", "").split(",") if v.strip()]

    def table(self) -> list[list[float]]:
        """`values ("..", "..")` as rows of floats."""
        return [[float(v) for v in row.split(",") if v.strip()] for row in self.complex["values"][0]]


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _tokens(text: str) -> list[tuple[str, int]]:
    out, line, pos = [], 1, 0
    for m in _TOKEN.finditer(text):
        if m.start() != pos:
            raise LibertyError(f"line {line}: cannot read '{text[pos:m.start()][:20]}'")
        tok = m.group(0)
        pos = m.end()
        if not (tok.isspace() or tok.startswith("/*") or tok.startswith("//") or tok == "\\\n"):
            out.append((tok, line))
        line += tok.count("\n")
    if pos != len(text):
        raise LibertyError(f"line {line}: unreadable text at end")
    return out


def _unq(tok: str) -> str:
    return tok[1:-1] if tok.startswith('"') and tok.endswith('"') else tok


def parse(text: str) -> Group:
    """Parse Liberty text; returns the top-level `library` group."""
    toks = _tokens(text)
    i = 0

    def expect(t: str) -> None:
        nonlocal i
        if i >= len(toks) or toks[i][0] != t:
            got, ln = toks[i] if i < len(toks) else ("end of file", toks[-1][1])
            raise LibertyError(f"line {ln}: expected '{t}', got '{got}'")
        i += 1

    def body(g: Group) -> None:
        nonlocal i
        while i < len(toks) and toks[i][0] != "}":
            name, ln = toks[i]
            i += 1
            if i >= len(toks):
                raise LibertyError(f"line {ln}: '{name}' at end of file")
            if toks[i][0] == ":":
                i += 1
                val = []
                # a simple attribute ends at ';' or, as some shipped files have it, at the line end
                while i < len(toks) and toks[i][0] not in (";", "}") and (not val or toks[i][1] == ln):
                    val.append(_unq(toks[i][0]))
                    i += 1
                if i < len(toks) and toks[i][0] == ";":
                    i += 1
                g.attrs[name] = " ".join(val)
            elif toks[i][0] == "(":
                i += 1
                args: list[str] = []
                while i < len(toks) and toks[i][0] != ")":
                    if toks[i][0] != ",":
                        args.append(_unq(toks[i][0]))
                    i += 1
                expect(")")
                if i < len(toks) and toks[i][0] == "{":
                    i += 1
                    child = Group(name, ", ".join(args))
                    body(child)
                    expect("}")
                    g.groups.append(child)
                else:
                    if i < len(toks) and toks[i][0] == ";":
                        i += 1
                    g.complex.setdefault(name, []).append(args)
            else:
                raise LibertyError(f"line {ln}: after '{name}' expected ':' or '(', got '{toks[i][0]}'")

    root = Group("root", "")
    body(root)
    if i != len(toks):
        raise LibertyError(f"line {toks[i][1]}: unbalanced '}}'")
    libs = root.find("library")
    if len(libs) != 1:
        raise LibertyError(f"expected one library group, found {len(libs)}")
    return libs[0]


def read_liberty(path: Path) -> Group:
    """Parse a Liberty file (plain or .gz)."""
    try:
        return parse(read_text(Path(path)))
    except LibertyError as exc:
        raise LibertyError(f"{path}: {exc}") from None
