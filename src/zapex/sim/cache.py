"""Deck-hash cache: a run is keyed by the deck text plus the content of every file it loads.

Entries are written to a temporary directory and renamed into place, so an interrupted run
never leaves an entry that reads as valid.
"""
from __future__ import annotations

import hashlib
import json
import os
import shutil
import tempfile
from functools import lru_cache
from pathlib import Path

from .. import OUT_DIR

ENTRY_FILES = ("deck.sp", "ngspice.log", "meas.json")


def out_dir() -> Path:
    """Root of bulk outputs (`out/`, or $ZAPEX_OUT), absolute: decks include files under it from their own run
    folders (a relative $ZAPEX_OUT made every include miss)."""
    return Path(os.environ.get("ZAPEX_OUT", OUT_DIR)).resolve()


def cache_root() -> Path:
    return out_dir() / "cache"


@lru_cache(maxsize=256)
def _file_digest(path: str, mtime_ns: int, size: int) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as fh:
        for chunk in iter(lambda: fh.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def file_digest(path: Path) -> str:
    """sha256 of a file's content (memoised on path, mtime and size)."""
    st = path.stat()
    return _file_digest(str(path), st.st_mtime_ns, st.st_size)


def deck_key(deck: str, includes: list[Path], extra: str = "") -> str:
    """Cache key: sha256 over deck text, the content of each included file and `extra`."""
    h = hashlib.sha256(deck.encode())
    for p in sorted(includes, key=str):
        h.update(b"\0" + str(p).encode() + b"\0" + file_digest(Path(p)).encode())
    h.update(b"\0" + extra.encode())
    return h.hexdigest()


def entry_dir(key: str) -> Path:
    return cache_root() / key[:2] / key


def lookup(key: str) -> Path | None:
    """Path of a complete cache entry, or None."""
    d = entry_dir(key)
    return d if (d / "meas.json").is_file() else None


def new_workdir() -> Path:
    """A scratch directory on the same filesystem as the cache (for an atomic rename)."""
    tmp = cache_root() / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(dir=tmp))


def commit(workdir: Path, key: str, measures: dict[str, float]) -> Path:
    """Write meas.json last, then rename the work directory into the cache."""
    (workdir / "meas.json").write_text(json.dumps(measures, sort_keys=True))
    dest = entry_dir(key)
    dest.parent.mkdir(parents=True, exist_ok=True)
    try:
        os.rename(workdir, dest)
    except OSError:  # another process committed the same key first: keep theirs
        shutil.rmtree(workdir, ignore_errors=True)
    return dest


def failure_path(key: str) -> Path:
    return cache_root() / key[:2] / f"{key}.failed.json"


def commit_failure(key: str, info: dict) -> None:
    """Remember a reproducible failure of a deck (written atomically beside the entries)."""
    p = failure_path(key)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(json.dumps(info, sort_keys=True))
    os.replace(tmp, p)


def lookup_failure(key: str) -> dict | None:
    """The remembered failure of a deck, or None."""
    p = failure_path(key)
    return json.loads(p.read_text()) if p.is_file() else None
