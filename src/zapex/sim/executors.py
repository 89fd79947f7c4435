"""Where decks run: a local thread pool (default) or any `concurrent.futures.Executor` named by URL.

`dask://host:port` connects to a running dask distributed scheduler and uses its client's executor
(`Client.get_executor()`); its workers run `zapex.sim.runner.run_one` on each deck. The workers must
see the same kit, the same deck include paths (out/netlists) and the same cache folder ($ZAPEX_OUT on
a shared file system), and run the same ngspice: then their results land in the one cache and a
later local run finds them there. See README, "Running decks on several machines".
"""
from __future__ import annotations

from concurrent.futures import Executor
from urllib.parse import urlparse


class ExecutorError(ValueError):
    """An --executor URL that names no known engine, or a scheduler that cannot be reached."""


def make_executor(url: str, timeout_s: float = 20.0) -> tuple[Executor, object]:
    """(executor, handle to close) for an --executor URL; only dask://host:port is known."""
    u = urlparse(url)
    if u.scheme != "dask" or not u.hostname or not u.port:
        raise ExecutorError(f"--executor {url}: expected dask://host:port (a dask distributed scheduler)")
    try:
        from dask.distributed import Client
    except ImportError:
        raise ExecutorError("--executor dask://...: dask distributed is not installed "
                            "(pip install -e '.[dask]')") from None
    try:
        client = Client(f"tcp://{u.hostname}:{u.port}", timeout=f"{timeout_s}s")
    except OSError as exc:
        raise ExecutorError(f"--executor {url}: no dask scheduler reachable ({exc}); start one with "
                            f"`dask scheduler --port {u.port}` and workers with `dask worker {u.hostname}:{u.port}`") from None
    return client.get_executor(), client
