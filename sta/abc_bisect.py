"""Bisect which construct of the shipped ASAP7 SIMPLE library makes `abc -liberty` segfault.

Usage: .venv/bin/python sta/abc_bisect.py   (works on copies under a fresh /tmp directory only)
1. ddmin over the library's top-level groups (cells, templates, header attributes) keeping the crash;
2. ddmin over the remaining cells' statements and pins' statements;
3. confirmation on the whole library: add the INVBUF library's INVx1 and/or BUFx2 and re-run.
Prints the minimal crashing library and the confirmation table (reports/sta.md quotes it).
"""
from __future__ import annotations

import re
import shutil
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from zapex.kit import find_kit, read_text  # noqa: E402
from zapex.liberty.tools import run_yosys  # noqa: E402

WORK = Path(tempfile.mkdtemp(prefix="abcbis", dir="/tmp"))


def split_stmts(body: str) -> list[str]:
    """Top-level statements (attributes ending in ';' or whole groups) of a group body."""
    items, depth, start, i, in_str = [], 0, 0, 0, False
    while i < len(body):
        c = body[i]
        if in_str:
            in_str = c != '"'
        elif c == '"':
            in_str = True
        elif c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                items.append(body[start:i + 1])
                start = i + 1
        elif c == ";" and depth == 0:
            items.append(body[start:i + 1])
            start = i + 1
        i += 1
    return [x for x in items if x.strip()]


def crashes(text: str) -> bool:
    """True if Yosys's abc -liberty dies with 'ABC failed with status B' on this library."""
    d = Path(tempfile.mkdtemp(dir=WORK))
    (d / "t.lib").write_text(text)
    run, _ = run_yosys(d / "t.lib", d)
    shutil.rmtree(d, ignore_errors=True)
    return "ABC failed with status B" in run.log


def ddmin(items: list, test) -> list:
    """Zeller's delta debugging: a 1-minimal sublist for which test() still holds."""
    n = 2
    while len(items) >= 2:
        chunk = max(1, len(items) // n)
        for s in range(0, len(items), chunk):
            rest = items[:s] + items[s + chunk:]
            if test(rest):
                items, n = rest, max(n - 1, 2)
                break
        else:
            if n >= len(items):
                break
            n = min(len(items), 2 * n)
    return items


def split_group(text: str) -> tuple[str, list[str]]:
    a, b = text.index("{"), text.rindex("}")
    return text[:a + 1], split_stmts(text[a + 1:b])


def main() -> None:
    kit = find_kit()
    simple = re.sub(r"/\*.*?\*/", "", read_text(kit.liberty_dir / "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"), flags=re.S)
    invbuf = re.sub(r"/\*.*?\*/", "", read_text(kit.liberty_dir / "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"), flags=re.S)
    head, items = split_group(simple)
    assert crashes(simple), "the shipped SIMPLE library no longer crashes abc"
    build = lambda its: head + "\n".join(its) + "\n}\n"  # noqa: E731
    items = ddmin(items, lambda its: crashes(build(its)))
    # inside each remaining group, then inside pins
    for k, it in enumerate(items):
        if "{" not in it:
            continue
        gh, ch = split_group(it)
        for j, sub in enumerate(ch):
            if "{" in sub:
                ph, pch = split_group(sub)
                def t_pin(c, j=j, ph=ph, ch=ch, gh=gh, k=k):
                    c2 = list(ch)
                    c2[j] = ph + "".join(c) + "}"
                    its = list(items)
                    its[k] = gh + "".join(c2) + "}"
                    return crashes(build(its))
                ch[j] = ph + "".join(ddmin(pch, t_pin)) + "}"
        def t_grp(c, k=k, gh=gh):
            its = list(items)
            its[k] = gh + "".join(c) + "}"
            return crashes(build(its))
        items[k] = gh + "".join(ddmin(ch, t_grp)) + "}"
    mini = build(items)
    print("minimal crashing library (groups kept, with their functions):")
    for m in re.finditer(r"^\s*(cell|lu_table_template|pin)\s*\((\S+)\)|function\s*:\s*(\"[^\"]*\")", mini, re.M):
        print("  " + (f"{m.group(1)} ({m.group(2)})" if m.group(1) else f"    function : {m.group(3)}"))
    _, ib = split_group(invbuf)
    cell = {m.group(1): x for x in ib if (m := re.match(r"\s*cell\s*\((\S+)\)", x))}
    tmpl = "".join(x for x in ib if x.strip().startswith("lu_table_template") and x.split("{")[0].strip() not in simple)
    base = simple[:simple.rindex("}")]
    for name, add in (("SIMPLE as shipped", []), ("+ INVx1", ["INVx1_ASAP7_75t_R"]), ("+ BUFx2", ["BUFx2_ASAP7_75t_R"]),
                      ("+ INVx1 + BUFx2", ["INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"])):
        text = base + tmpl + "".join(cell[c] for c in add) + "\n}\n"
        print(f"{name:22s}: {'ABC failed with status B' if crashes(text) else 'maps'}")
    shutil.rmtree(WORK, ignore_errors=True)


if __name__ == "__main__":
    main()
