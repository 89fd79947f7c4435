"""A second `make devices` with nothing changed starts no ngspice process and recomputes nothing."""
from __future__ import annotations

import os
import subprocess
import time

from zapex import REPO_ROOT

from conftest import starts

SMALL = """# one flavour, one temperature, two supplies: enough to run every device-stage step
process  = tt
flavours = R
temps_c  = 25
vdd_v    = 0.70 0.30
liberty  = tt_0p70v_25c
"""


def test_second_make_starts_no_ngspice(tmp_path, counting_ngspice):
    corners = tmp_path / "small.corners"
    corners.write_text(SMALL)
    env = dict(os.environ, ZAPEX_OUT=str(tmp_path / "out"), ZAPEX_REPORTS=str(tmp_path / "reports"))
    cmd = ["make", "-s", "-C", str(REPO_ROOT), "devices", f"CORNERS={corners}", "J=2"]
    first = subprocess.run(cmd, env=env, capture_output=True, text=True)
    assert first.returncode == 0, first.stderr[-3000:]
    n_first = starts(counting_ngspice)
    assert n_first > 10, "the first run must simulate"
    params = (tmp_path / "out" / "devices" / "params.csv").read_text()
    t0 = time.time()
    second = subprocess.run(cmd, env=env, capture_output=True, text=True)
    assert second.returncode == 0, second.stderr[-3000:]
    assert starts(counting_ngspice) == n_first, "the re-run started ngspice"
    assert "nothing to do" in second.stdout, "the stage result is cached by its inputs"
    assert time.time() - t0 < 15, "a cached stage takes seconds"
    assert (tmp_path / "out" / "devices" / "params.csv").read_text() == params
    assert (tmp_path / "reports" / "devices.md").is_file() and not (tmp_path / "reports" / "space_report.md").exists()
