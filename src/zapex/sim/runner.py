"""ngspice runner: batch runs with a binary raw file, failure diagnosis, cache and a pool.

Every failure (non-convergence, missing model, failed `.measure`, no raw data) raises a
SimulationError naming the deck, the corner label and the tail of ngspice's log; the deck and
log are kept under `out/failed/`. No default value ever stands in for a failed run.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from concurrent.futures import Executor, ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import cache
from .rawfile import RawFile, read_raw

_FAIL_PATTERNS = [
    (re.compile(r"timestep too small", re.I), "non-convergence: timestep too small"),
    (re.compile(r"no convergence in|transient op failed|op failed|iteration limit reached|doAnalyses", re.I),
     "non-convergence"),
    (re.compile(r"simulation\(s\) aborted", re.I), "simulation aborted"),
    (re.compile(r"could not find a valid modelname|unknown model|model .* not found|can't find model", re.I),
     "missing model"),
    (re.compile(r"unable to find definition of model|unknown subckt|unknown device", re.I), "missing model or subcircuit"),
    (re.compile(r"(osdi|could not load).*(fail|error|cannot)", re.I), "OSDI model did not load"),
    (re.compile(r"could not open include|can't open|no such file", re.I), "missing include file"),
]
_MEAS_RE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)
_MEAS_FAIL_RE = re.compile(r"(?:^|\s)([A-Za-z_][\w]*)\s*=?\s*failed|measure\s+([A-Za-z_]\w*)\s*:?\s*failed", re.I)


class SimulationError(RuntimeError):
    """An ngspice run failed; the message names deck, corner and reason."""

    def __init__(self, label: str, reason: str, deck_path: Path | None, log_tail: str):
        self.label, self.reason, self.deck_path, self.log_tail = label, reason, deck_path, log_tail
        super().__init__(f"ngspice run '{label}' failed: {reason}\n  deck: {deck_path}\n"
                         f"  last lines of ngspice log:\n{log_tail}")


def run_timeout_s() -> float:
    """Longest one ngspice run may take ($ZAPEX_RUN_TIMEOUT, default 3600 s)."""
    return float(os.environ.get("ZAPEX_RUN_TIMEOUT", "3600"))


def ngspice_bin() -> str:
    return os.environ.get("ZAPEX_NGSPICE", "ngspice")


@lru_cache(maxsize=None)
def ngspice_version() -> str:
    """e.g. 'ngspice-45'; part of every cache key and every file header."""
    try:
        out = subprocess.run([ngspice_bin(), "-v"], stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=30).stdout
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise SimulationError("ngspice -v", f"ngspice not runnable ({exc}); install ngspice 45 or set $ZAPEX_NGSPICE",
                              None, "") from None
    m = re.search(r"ngspice-\S+", out)
    return m.group(0) if m else out.strip().splitlines()[0] if out.strip() else "ngspice-unknown"


@dataclass(frozen=True)
class Job:
    """One deck to run. `includes` lists every file the deck loads (hashed into the key)."""

    deck: str
    includes: tuple[Path, ...]
    label: str
    osdi: Path | None = None
    measures: tuple[str, ...] = ()   # .measure names that must come back with a number
    keep_raw: bool = True   # False for .measure-only decks (no raw file is written or read)
    meas_digits: int | None = None   # digits after the point of .measure results (ngspice prints 5 unless
    # NGSPICE_MEAS_PRECISION says otherwise): a power-up deck measures edges ~100 ns into the run, where 5 digits
    # are 1 ps; part of the key when set
    dc_only: bool = False   # an operating point from Newton, gmin and source stepping only: no transient
    # operating point (ngspice's `optran`, its last resort), which is no DC solution when it stops early and, when it
    # does not, can run without end (OR4x1_R extracted, A=B=C=1 D=0, tt_0p70v_25c, abstol 1e-16: over an hour; stopped
    # at 10 ns instead of 10 us it "finished successfully" at 2.8e-7 A against the DC 6.1e-11 A)

    def __post_init__(self) -> None:
        if self.keep_raw and self.measures and ".control" not in self.deck:
            raise ValueError(f"{self.label}: ngspice runs no .measure in batch mode with -r; "
                             "set keep_raw=False or write the raw file from a .control block")

    def spiceinit(self) -> str:
        lines = ["set num_threads=1"]
        if self.osdi:
            lines.append(f"osdi {self.osdi}")
        if self.dc_only:
            lines.append("optran 1 1 1 0 0 0")
        return "\n".join(lines) + "\n"

    @property
    def key(self) -> str:
        inc = list(self.includes) + ([self.osdi] if self.osdi else [])
        return cache.deck_key(self.deck, inc, self.spiceinit() + ngspice_version() + str(self.keep_raw)
                              + (f"meas_digits={self.meas_digits}" if self.meas_digits else ""))


@dataclass
class RunResult:
    key: str
    label: str
    dir: Path
    measures: dict[str, float]
    cached: bool
    _raw: RawFile | None = field(default=None, repr=False)

    @property
    def raw(self) -> RawFile:
        if self._raw is None:
            self._raw = read_raw(self.dir / "out.raw")
        return self._raw

    @property
    def log(self) -> str:
        return (self.dir / "ngspice.log").read_text(errors="replace")


def _tail(text: str, n: int = 15) -> str:
    return "\n".join("    " + ln for ln in text.strip().splitlines()[-n:])


def parse_measures(log: str) -> tuple[dict[str, float], set[str]]:
    """Values and failures of `.measure` lines in an ngspice batch log."""
    vals = {m.group(1).lower(): float(m.group(2)) for m in _MEAS_RE.finditer(log)}
    failed = {(m.group(1) or m.group(2)).lower() for m in _MEAS_FAIL_RE.finditer(log)}
    return vals, failed


# Failures that the same deck, includes and ngspice reproduce exactly: remembered in the cache, so a
# re-run reports them again without starting ngspice (a time-out or a missing binary is not remembered).
DETERMINISTIC_FAILURES = ("non-convergence", "simulation aborted", ".measure failed", "no raw data written")


def _fail(job: Job, workdir: Path, reason: str, log: str) -> SimulationError:
    dest = cache.out_dir() / "failed" / job.key[:16]
    if dest.exists():
        shutil.rmtree(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    shutil.move(str(workdir), dest)
    (dest / "reason.txt").write_text(f"{job.label}\n{reason}\n")
    err = SimulationError(job.label, reason, dest / "deck.sp", _tail(log))
    if reason.startswith(DETERMINISTIC_FAILURES):
        cache.commit_failure(job.key, {"label": job.label, "reason": reason, "deck": str(dest / "deck.sp"),
                                       "log_tail": err.log_tail})
    return err


def run_job(job: Job, use_cache: bool = True) -> RunResult:
    """Run one deck (or take it from the cache); raise SimulationError on any failure."""
    key = job.key
    if use_cache and (hit := cache.lookup(key)):
        return RunResult(key, job.label, hit, json.loads((hit / "meas.json").read_text()), True)
    if use_cache and (known := cache.lookup_failure(key)):
        raise SimulationError(job.label, known["reason"] + " (remembered failure; the deck is unchanged)",
                              Path(known["deck"]), known["log_tail"])
    wd = cache.new_workdir()
    (wd / "deck.sp").write_text(job.deck)
    (wd / ".spiceinit").write_text(job.spiceinit())
    # ngspice runs no .measure in batch mode when -r is given, and decks with a .control
    # block write out.raw themselves: only plain raw-producing decks get -r.
    plain_raw = job.keep_raw and ".control" not in job.deck
    cmd = [ngspice_bin(), "-b", "-r", "out.raw", "deck.sp"] if plain_raw else [ngspice_bin(), "-b", "deck.sp"]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    env.pop("NGSPICE_MEAS_PRECISION", None)      # only the job says how many digits its measures carry
    if job.meas_digits:
        env["NGSPICE_MEAS_PRECISION"] = str(job.meas_digits)
    try:
        proc = subprocess.run(cmd, cwd=wd, stdin=subprocess.DEVNULL, capture_output=True, text=True, env=env,
                              timeout=run_timeout_s())
        log = proc.stdout + proc.stderr
        rc = proc.returncode
    except subprocess.TimeoutExpired as exc:
        log, rc = (exc.stdout or "") if isinstance(exc.stdout, str) else "", -1
        (wd / "ngspice.log").write_text(log)
        raise _fail(job, wd, f"ngspice did not finish within {run_timeout_s():g} s", log) from None
    (wd / "ngspice.log").write_text(log)
    for pat, reason in _FAIL_PATTERNS:
        if pat.search(log):
            raise _fail(job, wd, reason, log)
    if rc != 0:
        raise _fail(job, wd, f"ngspice exited with status {rc}", log)
    vals, failed = parse_measures(log)
    want = {m.lower() for m in job.measures}
    bad = sorted((want & failed) | (want - vals.keys()))
    if bad:
        raise _fail(job, wd, f".measure failed: {', '.join(bad)}", log)
    rawfile = None
    if job.keep_raw:
        raw = wd / "out.raw"
        if not raw.is_file() or raw.stat().st_size == 0:
            raise _fail(job, wd, "no raw data written (analysis did not run)", log)
        try:
            rawfile = read_raw(raw)
        except Exception as exc:  # corrupt output is a failed run, not data
            raise _fail(job, wd, f"unreadable raw file: {exc}", log) from None
    measures = {k: v for k, v in vals.items() if k in want} if want else vals
    d = cache.commit(wd, key, measures)
    return RunResult(key, job.label, d, measures, False, rawfile)


def default_jobs() -> int:
    env = os.environ.get("ZAPEX_JOBS")
    return int(env) if env else (os.cpu_count() or 1)


_EXECUTOR: Executor | None = None   # set by `use_executor`; None = a local pool per call


def use_executor(executor: Executor | None) -> None:
    """Run every later `run_jobs` batch on `executor` (any concurrent.futures.Executor), or locally if None."""
    global _EXECUTOR
    _EXECUTOR = executor


def run_one(job: Job) -> RunResult | SimulationError:
    """One job with its failure returned, not raised (module-level, so remote executors can pickle it)."""
    try:
        return run_job(job)
    except SimulationError as exc:
        return exc


def run_jobs(jobs: list[Job], n_jobs: int | None = None, strict: bool = True
             ) -> list[RunResult | SimulationError]:
    """Run decks in parallel (one ngspice thread each), results in input order.

    Jobs go to the executor set by `use_executor`, else to a local pool of `n_jobs` threads, each
    waiting on one ngspice process. With strict=True the first failure is raised after every other
    job has finished and been cached, so nothing already computed is lost; otherwise failures are
    returned in place.
    """
    n = max(1, n_jobs or default_jobs())
    if _EXECUTOR is not None and len(jobs) > 1:
        results = list(_EXECUTOR.map(run_one, jobs))
    elif n == 1 or len(jobs) <= 1:
        results = [run_one(j) for j in jobs]
    else:
        with ThreadPoolExecutor(max_workers=n) as pool:
            results = list(pool.map(run_one, jobs))
    if strict:
        errs = [r for r in results if isinstance(r, SimulationError)]
        if errs:
            if len(errs) > 1:
                raise SimulationError(errs[0].label, f"{errs[0].reason} (and {len(errs) - 1} more failed runs, "
                                      f"see {cache.out_dir() / 'failed'})", errs[0].deck_path, errs[0].log_tail)
            raise errs[0]
    return results
