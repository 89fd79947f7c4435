"""ZAPEX: ASAP7 device and standard-cell characterisation from the project's own ngspice runs.

Unit convention: SI everywhere inside (V, A, F, s, K or C where named `temp_c`);
Liberty units (ps, fF, ...) appear only in `zapex.liberty.writer`.
"""
import os
from pathlib import Path

# One BLAS/OpenMP thread per process: the stages parallelise over processes (and ngspice runs), and
# multithreaded BLAS in every worker oversubscribed the shared cores (least-squares fits ran 3x slower).
for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

REPO_ROOT = Path(__file__).resolve().parents[2]
DECKS_DIR = REPO_ROOT / "decks"
OUT_DIR = REPO_ROOT / "out"
# committed short reports (`reports/`); $ZAPEX_REPORTS redirects them, e.g. for tests on small corner lists
REPORTS_DIR = Path(os.environ.get("ZAPEX_REPORTS", REPO_ROOT / "reports"))
