"""Every Liberty file committed under reports/ (written libraries and samples): OpenSTA reads it with no warning or
error, and Yosys maps the small design (sta/small_rtl.v) onto it with no warning (the CI check: "OpenSTA reads every
Liberty ... written; Yosys maps a small design with any cell library written"). Planted: a copy with a broken
group is refused by both."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from zapex.liberty import tools

ROOT = Path(__file__).resolve().parents[1]
LIBS = sorted(p for p in (ROOT / "reports").rglob("*.lib"))
_BAD = re.compile(r"^(Warning|Error).*$", re.M | re.I)


def sta_read(lib: Path) -> list[str]:
    """OpenSTA's warnings and errors on reading one Liberty file."""
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit"], input=f"read_liberty {lib}\nputs ZAPEX-READ\n",
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    out = [m.group(0) for m in _BAD.finditer(log)]
    return out + ([] if "ZAPEX-READ" in log and p.returncode == 0 else [f"OpenSTA status {p.returncode}"])


def test_the_committed_libraries_are_found():
    names = {p.name for p in LIBS}
    assert "zapex_tt_0p30v_25c.lib" in names and "zapex_samples_tt_0p70v_25c.lib" in names and len(LIBS) >= 3


def _unmet_yosys() -> str:
    """The unmet list's row of the clause `ci.yosys` ('' when it has none)."""
    m = re.search(r"^\| `ci\.yosys`.*$", (ROOT / "reports" / "unmet.md").read_text(), re.M)
    return m.group(0) if m else ""


@pytest.mark.parametrize("lib", LIBS, ids=[str(p.relative_to(ROOT)) for p in LIBS])
def test_opensta_reads_and_yosys_maps(lib, tmp_path):
    """OpenSTA reads every one; Yosys maps onto every one that ABC can take, and one that ABC cannot (no buffer, one
    cell class: `tools.abc_hazards`) stands by name on the unmet list's row `ci.yosys`."""
    assert sta_read(lib) == []
    hazards = tools.abc_hazards(lib.read_text())
    if hazards:
        assert lib.name in _unmet_yosys(), (lib.name, hazards)
        return
    run, mapped = tools.run_yosys(lib, tmp_path)
    assert run.problems == [] and mapped.is_file(), run.problems


def test_a_broken_copy_is_refused(tmp_path):
    lib = ROOT / "reports" / "lib" / "zapex_tt_0p30v_25c.lib"
    bad = tmp_path / "broken.lib"
    bad.write_text(lib.read_text().replace("cell_rise (", "cell_rise  ((", 1))
    assert sta_read(bad) != []
    run, _ = tools.run_yosys(bad, tmp_path)
    assert run.problems != []
