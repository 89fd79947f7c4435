"""A second `make devices` with nothing changed starts no ngspice process and recomputes nothing."""
from __future__ import annotations

import os
import subprocess

from zapex import REPO_ROOT

from conftest import starts

SMALL = """# one flavour, one temperature, two supplies: enough to run every device-stage step
process  = tt
flavours = R
temps_c  = 25
vdd_v    = 0.70 0.30
liberty  = tt_0p70v_25c
"""


def _ran(p: subprocess.CompletedProcess) -> None:
    """The stage ran to its end: exit 0, or 3 when its gates found a miss that a one-flavour, one-temperature list
    cannot have in reports/unmet.md (its figures are labelled @small); never a crash."""
    assert p.returncode in (0, 2 if "Error 3" in p.stderr else 0), p.stderr[-3000:]
    assert p.returncode == 0 or all("UNLISTED MISS" in ln and "@small" in ln for ln in p.stderr.splitlines()
                                    if "gate:" in ln), p.stderr[-3000:]


def test_second_make_starts_no_ngspice(tmp_path, counting_ngspice):
    corners = tmp_path / "small.corners"
    corners.write_text(SMALL)
    env = dict(os.environ, ZAPEX_OUT=str(tmp_path / "out"), ZAPEX_REPORTS=str(tmp_path / "reports"))
    cmd = ["make", "-s", "-C", str(REPO_ROOT), "devices", f"CORNERS={corners}", "J=2"]
    first = subprocess.run(cmd, env=env, capture_output=True, text=True)
    _ran(first)
    n_first = starts(counting_ngspice)
    assert n_first > 10, "the first run must simulate"
    params = (tmp_path / "out" / "devices" / "params.csv").read_text()
    second = subprocess.run(cmd, env=env, capture_output=True, text=True)
    _ran(second)
    assert second.returncode == first.returncode and second.stderr == first.stderr, "the same gate verdict"
    assert starts(counting_ngspice) == n_first, "the re-run started ngspice"
    assert "nothing to do" in second.stdout, "the stage result is cached by its inputs"
    assert (tmp_path / "out" / "devices" / "params.csv").read_text() == params
    assert (tmp_path / "reports" / "devices.md").is_file() and not (tmp_path / "reports" / "space_report.md").exists()
