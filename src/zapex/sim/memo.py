"""Results of pure Python computations cached by their inputs, like the deck cache for ngspice runs.

Two uses, one mechanism (a key = sha256 over named inputs, file contents and source code):
- `memo(name, key_parts, compute)`: a value (pickled) under `out/cache/py/`, e.g. one cell's tables.
- `Stage`: a whole stage (`make devices`, `make predict`, ...) whose outputs are files. The stamp
  `out/cache/stages/<stage>.json` records the key and the digest of every file the stage wrote; a
  later run with the same key and those files unchanged does nothing. The key covers the corner
  list, the source of the whole package, decks and Tcl, the kit files, the ngspice binary and the
  outputs of the stages it reads.
"""
from __future__ import annotations

import hashlib
import json
import os
import pickle
import shutil
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable

from .. import DECKS_DIR, REPO_ROOT, REPORTS_DIR
from .cache import cache_root, file_digest, out_dir

PACKAGE_DIR = Path(__file__).resolve().parents[1]
CODE_DIRS = (PACKAGE_DIR, DECKS_DIR, REPO_ROOT / "sta", REPO_ROOT / "models")


def tree_digest(dirs: Iterable[Path], suffixes: tuple[str, ...] = (".py", ".sp", ".tcl", ".v", ".va")) -> str:
    """sha256 over the relative names and contents of the source files under `dirs`."""
    h = hashlib.sha256()
    for d in dirs:
        d = Path(d)
        files = sorted(p for p in d.rglob("*") if p.is_file() and p.suffix in suffixes
                       and "__pycache__" not in p.parts) if d.is_dir() else ([d] if d.is_file() else [])
        for p in files:
            h.update(str(p.relative_to(d.parent)).encode() + b"\0" + file_digest(p).encode() + b"\0")
    return h.hexdigest()


def code_digest() -> str:
    """Digest of the package source, deck templates and Tcl: any edit invalidates every stage result."""
    return tree_digest(CODE_DIRS)


def ngspice_stamp() -> str:
    """The ngspice binary by path, size and mtime (no process is started to ask its version)."""
    from .runner import ngspice_bin
    p = shutil.which(ngspice_bin())
    if not p:
        return f"missing:{ngspice_bin()}"
    st = Path(p).stat()
    return f"{p}:{st.st_size}:{st.st_mtime_ns}"


def kit_stamp() -> str:
    """Every kit file ZAPEX reads (models, OSDI, CDL, shipped Liberty, LEF) by name, size and mtime."""
    from ..kit import find_kit
    kit = find_kit()
    parts = []
    for d in (kit.root / "models", kit.root / "netlist", kit.liberty_dir, kit.liberty_dir.parent.parent / "lef"):
        if d.is_dir():
            for p in sorted(d.rglob("*")):
                if p.is_file():
                    st = p.stat()
                    parts.append(f"{p}:{st.st_size}:{st.st_mtime_ns}")
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def make_key(*parts: object) -> str:
    """sha256 over the repr of the parts (dataclasses, tuples, strings: anything with a stable repr)."""
    return hashlib.sha256("\0".join(repr(p) for p in parts).encode()).hexdigest()


# ------------------------------------------------------------------------------------------ values
def memo_path(name: str, key: str) -> Path:
    return cache_root() / "py" / name / f"{key}.pkl"


def memo(name: str, key: str, compute: Callable[[], object]) -> object:
    """The value stored under (name, key), or compute it, store it (atomically) and return it."""
    p = memo_path(name, key)
    if p.is_file():
        try:
            with p.open("rb") as fh:
                return pickle.load(fh)
        except Exception:   # a truncated or stale pickle is recomputed, never trusted
            pass
    value = compute()
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(f".{os.getpid()}.tmp")
    with tmp.open("wb") as fh:
        pickle.dump(value, fh)
    os.replace(tmp, p)
    return value


# ------------------------------------------------------------------------------------------ stages
_SKIP = ("cache", "failed", "netlists")


def _snapshot(roots: Iterable[Path]) -> dict[str, tuple[int, int]]:
    snap = {}
    for root in roots:
        if not root.is_dir():
            continue
        for dirpath, dirnames, filenames in os.walk(root):
            if Path(dirpath) == out_dir():
                # the caches, and files at the top of out/ (logs a user redirects there), are no stage's output
                dirnames[:] = [d for d in dirnames if d not in _SKIP]
                filenames = []
            for f in filenames:
                p = os.path.join(dirpath, f)
                try:
                    st = os.stat(p)
                except FileNotFoundError:
                    continue
                snap[p] = (st.st_mtime_ns, st.st_size)
    return snap


@dataclass
class Stage:
    """A stage run cached by its inputs; `upstream` names the stages whose outputs it reads."""

    name: str
    upstream: tuple[str, ...] = ()

    @property
    def stamp_path(self) -> Path:
        return cache_root() / "stages" / f"{self.name}.json"

    @staticmethod
    def _stamp(name: str) -> dict | None:
        p = cache_root() / "stages" / f"{name}.json"
        try:
            return json.loads(p.read_text())
        except (FileNotFoundError, json.JSONDecodeError):
            return None

    def key(self, corners) -> str | None:
        """The stage's input key, or None when an upstream stage has no valid stamp (then: run)."""
        ups = []
        for u in self.upstream:
            st = self._stamp(u)
            if st is None or not self._outputs_intact(st):
                return None
            ups.append((u, st["key"], sorted(st["outputs"].items())))
        return make_key(self.name, corners, code_digest(), kit_stamp(), ngspice_stamp(), str(out_dir()),
                        str(REPORTS_DIR), ups)

    @staticmethod
    def _outputs_intact(stamp: dict) -> bool:
        return all(Path(p).is_file() and file_digest(Path(p)) == d for p, d in stamp["outputs"].items())

    def run(self, corners, compute: Callable[[], None]) -> bool:
        """Run `compute` unless a stamp with this key and intact outputs exists; True if it ran."""
        key = self.key(corners)
        st = self._stamp(self.name)
        if key is not None and st is not None and st.get("key") == key and self._outputs_intact(st):
            return False
        self.stamp_path.unlink(missing_ok=True)
        roots = (out_dir(), REPORTS_DIR)
        before = _snapshot(roots)
        compute()
        after = _snapshot(roots)
        written = sorted(p for p, v in after.items() if before.get(p) != v)
        key = self.key(corners)   # upstream stamps may have been refreshed meanwhile
        if key is None:
            return True
        self.stamp_path.parent.mkdir(parents=True, exist_ok=True)
        tmp = self.stamp_path.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_text(json.dumps({"key": key, "outputs": {p: file_digest(Path(p)) for p in written}}, indent=0))
        os.replace(tmp, self.stamp_path)
        return True
