"""Cell netlists from the kit: the CDL (plain: devices only) or the extracted netlist (the cell as laid out).

The kit's netlists name transistors `M...` and give `w=`, which the OSDI BSIM-CMG takes neither of: devices
become `N...` instances with `l` and `nfin`. The transistors always come from the CDL (the cell's function,
kinds and flop nodes are read from them); which netlist is simulated is the corner list's `netlists`
(`use_netlists`): the extracted one keeps every parasitic resistor and capacitor of the kit's file, with its
top subcircuit's ports put in the CDL's order so that every deck instantiates either netlist alike.
Generated netlists go under `out/netlists/` (never into the repository) and are hashed into
the cache key of every deck that includes them.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

from ..corners import NETLISTS
from ..kit import Kit, find_kit
from ..sim.cache import out_dir

_CELL_RE = re.compile(r"^([A-Za-z0-9]+)_ASAP7_75t_(R|L|SL)$")
MIN_R_OHM = 1e-3    # extracted resistors below this are raised to it: the kit's 1e-5 ohm resistors (on the clock
# inverter's output of DFFHQNx1, in BUFx4, FAx1 and about 60 other R cells) stall ngspice's operating point; at
# 1e-3 ohm every node voltage and table value moved by at most 0.1 % (the kit notes, "the kit's own extracted netlists")
_netlists = "plain"
NETLIST_WORDS = {"plain": "the kit's plain CDL netlists (devices only, no parasitics)",
                 "extracted": "the kit's extracted netlists (Calibre xACT 3D, RC corner typical_27: every parasitic "
                              f"R and C, resistors below {MIN_R_OHM:g} ohm raised to it)"}


class CellError(ValueError):
    """Unknown cell name or a subcircuit the kit does not hold."""


@dataclass(frozen=True)
class Transistor:
    name: str          # as in the CDL (e.g. MM0)
    drain: str
    gate: str
    source: str
    bulk: str
    model: str         # e.g. nmos_rvt
    l: str
    nfin: int

    @property
    def polarity(self) -> str:
        return self.model.split("_")[0]


@dataclass(frozen=True)
class CellNetlist:
    name: str
    flavour: str
    ports: tuple[str, ...]
    transistors: tuple[Transistor, ...] = field(default=())
    laid_out: str = ""      # the extracted netlist in ngspice form ("" for the plain CDL)

    @property
    def source(self) -> str:
        """Which of the kit's netlists this is: 'plain' (CDL) or 'extracted'."""
        return "extracted" if self.laid_out else "plain"

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(p for p in self.ports if p not in ("VDD", "VSS") and p not in self.outputs)

    @property
    def outputs(self) -> tuple[str, ...]:
        """Signal ports on a transistor channel (drain or source); the rest are gate-only inputs."""
        channel = {x for t in self.transistors for x in (t.drain, t.source)}
        return tuple(p for p in self.ports if p not in ("VDD", "VSS") and p in channel)

    def spice(self) -> str:
        """The subcircuit in ngspice/OSDI form (instances N..., no w=): the extracted one where read."""
        if self.laid_out:
            return self.laid_out
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for t in self.transistors:
            lines.append(f"N{t.name[1:] if t.name[:1].upper() == 'M' else t.name} {t.drain} {t.gate} {t.source} "
                         f"{t.bulk} {t.model} l={t.l} nfin={t.nfin}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def with_nfin(self, transistor: str, nfin: int) -> "CellNetlist":
        """A copy with one transistor's fin count changed (for planted-fault tests)."""
        if transistor not in {t.name for t in self.transistors}:
            raise CellError(f"{self.name} has no transistor {transistor}")
        ts = tuple(replace(t, nfin=nfin) if t.name == transistor else t for t in self.transistors)
        return replace(self, transistors=ts)


def split_cell_name(cell: str) -> tuple[str, str]:
    """'NAND2xp33_ASAP7_75t_L' -> ('NAND2xp33', 'L')."""
    m = _CELL_RE.match(cell)
    if not m:
        raise CellError(f"'{cell}' is not an ASAP7 7.5-track cell name like NAND2xp33_ASAP7_75t_L")
    return m.group(1), m.group(2)


def parse_cdl_subckt(text: str, cell: str) -> CellNetlist:
    """Extract one subcircuit from CDL text."""
    base, flavour = split_cell_name(cell)
    lines = text.splitlines()
    start = next((i for i, ln in enumerate(lines)
                  if ln.split()[:2] and ln.split()[0].upper() == ".SUBCKT" and ln.split()[1] == cell), None)
    if start is None:
        raise CellError(f"cell {cell} not found in the {flavour} CDL netlist (check the name)")
    ports = tuple(lines[start].split()[2:])
    ts = []
    for ln in lines[start + 1:]:
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].upper() == ".ENDS":
            break
        if w[0][:1].upper() != "M" or len(w) < 6:
            raise CellError(f"{cell}: unexpected line in CDL: '{ln.strip()}'")
        params = dict(p.split("=", 1) for p in w[6:] if "=" in p)
        ts.append(Transistor(w[0], w[1], w[2], w[3], w[4], w[5], params.get("l", "20n"), int(params.get("nfin", "1"))))
    return CellNetlist(cell, flavour, ports, tuple(ts))


def _logical_lines(lines: list[str]) -> list[str]:
    """SPICE lines with `+` continuations joined and `$` annotations (coordinates, layers) dropped."""
    out: list[str] = []
    for ln in lines:
        ln = ln.split(" $", 1)[0].rstrip() if " $" in ln else ln.rstrip()
        if ln.startswith("+"):
            if out:
                out[-1] += " " + ln[1:].strip()
            continue
        out.append(ln)
    return [" ".join(w for w in ln.split() if not w.startswith("$")) for ln in out]


def parse_extracted(text: str, cell: str, ports: tuple[str, ...]) -> str:
    """One cell of the kit's extracted netlist in ngspice form: its per-net parasitic subcircuits (`PM_<cell>%<net>`)
    and its top subcircuit, devices as OSDI instances (N..., l, nfin; w dropped), resistors below MIN_R_OHM raised
    to it, the top subcircuit's ports in `ports`' order (the CDL's)."""
    _, flavour = split_cell_name(cell)
    lines = text.splitlines()
    heads = [i for i, ln in enumerate(lines) if ln[:7].lower() == ".subckt"]
    mine = [i for i in heads if lines[i].split()[1] == cell or lines[i].split()[1].startswith(f"PM_{cell}%")]
    if not any(lines[i].split()[1] == cell for i in mine):
        raise CellError(f"cell {cell} not found in the {flavour} extracted netlist (check the name)")
    out = []
    for i in mine:
        end = next(j for j in range(i + 1, len(lines)) if lines[j][:5].lower() == ".ends")
        block = _logical_lines(lines[i:end + 1])
        for ln in block:
            w = ln.split()
            if not w or w[0].startswith("*"):
                continue
            k = w[0][0].lower()
            if w[0].lower() == ".subckt" and w[1] == cell:
                if sorted(w[2:]) != sorted(ports):
                    raise CellError(f"{cell}: the extracted netlist's ports {' '.join(w[2:])} differ from the "
                                    f"CDL's {' '.join(ports)}")
                ln = f".subckt {cell} {' '.join(ports)}"
            elif k == "m":
                params = dict(p.split("=", 1) for p in w[6:] if "=" in p)
                params = {a.lower(): b for a, b in params.items()}
                ln = f"N{w[0][1:]} {' '.join(w[1:6])} l={params.get('l', '20n')} nfin={params.get('nfin', '1')}"
            elif k == "r":
                ln = f"{w[0]} {w[1]} {w[2]} {max(_value(w[3]), MIN_R_OHM):.6g}"
            elif k == "c" or k == "x" or w[0].lower() in (".subckt", ".ends"):
                ln = " ".join(w)
            else:
                raise CellError(f"{cell}: unexpected line in the extracted netlist: '{ln.strip()}'")
            out.append(ln)
    return "\n".join(out) + "\n"


@lru_cache(maxsize=None)
def parasitic_caps(net: CellNetlist) -> tuple[dict[tuple[str, str], float], float]:
    """The extracted netlist's capacitors collapsed onto the CDL's nets: every node of a net's parasitic subcircuit
    (`PM_<cell>%<net>`, its resistors shorted) is that net, `vss` is VSS. Returns {(net_a, net_b): C (F)} over pairs of
    different nets the CDL names (net_b = VSS for the capacitance to ground), and the capacitance left out because
    one end lies on a net the extraction numbers and the CDL names otherwise, where the pairing is not one to one
    (XOR2xp5's `5` and `9` against its four internal nets). Empty for a plain netlist. Used where the cell is rebuilt
    from its CDL transistors (the prediction's C-V decks): parsed once per cell, not once per deck, so the returned
    dict is shared: read it only."""
    if not net.laid_out:
        return {}, 0.0
    named = set(net.ports) | {x for t in net.transistors for x in (t.drain, t.gate, t.source)}
    where: dict[str, str] = {p.lower(): p for p in net.ports}     # top-level node -> net
    caps: list[tuple[str, str, float]] = []
    top: list[tuple[str, str, float]] = []
    sub, local = "", {}
    for ln in net.laid_out.splitlines():
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            sub = w[1]
            local = {}
            if "%" in sub:                       # PM_<cell>%<net> vss n1 n2 ...: every node but vss is <net>
                local = {"vss": "VSS", "0": "VSS"}
            continue
        if w[0].lower() == ".ends":
            sub = ""
            continue
        if "%" in sub and w[0][0].lower() == "c":
            own = sub.split("%", 1)[1]
            caps.append((local.get(w[1].lower(), own), local.get(w[2].lower(), own), _value(w[3])))
        elif "%" not in sub and w[0][0].lower() == "x" and "%" in w[-1]:
            own = w[-1].split("%", 1)[1]
            for node in w[2:-1]:                 # the first connection is vss
                where.setdefault(node.lower(), own)
        elif "%" not in sub and w[0][0].lower() == "c":
            top.append((w[1].lower(), w[2].lower(), _value(w[3])))
    # the top subcircuit's coupling capacitors, once every parasitic subcircuit's nodes are known (they come first)
    caps += [(where.get(a, "?" + a), where.get(b, "?" + b), c) for a, b, c in top]
    # one numbered net against one CDL internal net without a parasitic subcircuit: the same net (NAND2xp33's stack
    # node net16 is its `6`, BUFx4's AN its `4`); more on either side stay unnamed and are left out
    suffixes = set(re.findall(r"^\.subckt PM_\S+%(\S+)", net.laid_out, re.M))
    unnamed = sorted(x for x in suffixes if x not in named)
    unmatched = sorted(x for x in named - set(net.ports) if x not in suffixes)
    alias = {unnamed[0]: unmatched[0]} if len(unnamed) == 1 and len(unmatched) == 1 else {}
    out: dict[tuple[str, str], float] = {}
    left = 0.0
    for a, b, c in caps:
        a, b = alias.get(a, a), alias.get(b, b)
        a, b = ("VSS" if a.upper() == "VSS" else a), ("VSS" if b.upper() == "VSS" else b)
        if a == b:
            continue
        if a not in named or b not in named:
            left += c
            continue
        key = (a, b) if b == "VSS" or (a != "VSS" and a < b) else (b, a)
        out[key] = out.get(key, 0.0) + c
    return out, left


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _value(tok: str) -> float:
    """A SPICE number with an optional one-letter scale (1e-05, 0.0149941f, 2k)."""
    t = tok.lower()
    return float(t[:-1]) * _SCALE[t[-1]] if t[-1] in _SCALE else float(t)


def use_netlists(kind: str) -> str:
    """Which of the kit's netlists every later load_cell reads ('plain' or 'extracted'): the corner list's
    `netlists`, set for the length of a stage (zapex.cli restores the earlier one). Returns the earlier one."""
    global _netlists
    if kind not in NETLISTS:
        raise CellError(f"unknown netlists '{kind}' (expected one of {', '.join(NETLISTS)})")
    before, _netlists = _netlists, kind
    return before


def current_netlists() -> str:
    """The netlists load_cell reads now ('plain' or 'extracted'): what every cell simulation of this stage ran on."""
    return _netlists


@lru_cache(maxsize=None)
def _extracted(path: Path, cell: str, ports: tuple[str, ...]) -> str:
    """parse_extracted of the kit's file, once per cell (the file is 7 MB per flavour)."""
    return parse_extracted(path.read_text(), cell, ports)


def load_cell(cell: str, kit: Kit | None = None, netlists: str | None = None) -> CellNetlist:
    """Read a cell from the kit: its transistors from the CDL of its flavour, and where `netlists` (default: the
    one set by use_netlists) is 'extracted', the netlist to simulate from the kit's extracted netlist."""
    _, flavour = split_cell_name(cell)
    kit = kit or find_kit()
    net = parse_cdl_subckt(kit.cdl(flavour).read_text(), cell)
    if (netlists or _netlists) == "extracted":
        net = replace(net, laid_out=_extracted(kit.extracted(flavour), cell, net.ports))
    return net


def write_netlist(net: CellNetlist, tag: str = "") -> Path:
    """Write the ngspice form under out/netlists/ (content-addressed by name, netlist and tag); returns the path."""
    d = out_dir() / "netlists"
    d.mkdir(parents=True, exist_ok=True)
    kind = "__extracted" if net.laid_out else ""
    p = d / f"{net.name}{kind}{('__' + tag) if tag else ''}.sp"
    source = "extracted netlist" if net.laid_out else "CDL"
    text = f"* generated by zapex from the kit {source}: {net.name}\n" + net.spice()
    if not p.exists() or p.read_text() != text:
        tmp = p.with_suffix(".tmp")
        tmp.write_text(text)
        tmp.replace(p)
    return p
