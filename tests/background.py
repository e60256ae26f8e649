"""The long fixtures' work, started first and run in the background (issue 48).

A test module that needs long, independent runs (ngspice benches, kit DRC and LVS, the
block's flow) names them in a module-level function

    def background_jobs() -> list[tuple[str, callable, list[tuple], str]]:
        return [("macro benches", _bench, [(args...), ...], "benches"), ...]

each entry a key, a module-level function, its argument tuples (one process each, its
own run folder) and its reader: the fixture (or the test) that asks for the results; a
list starts only when a collected test reads it. Once the session has collected its tests, tests/conftest.py builds the
library's GDS and extracts every netlist the records name (the `built` and
`extracted_records` fixtures, so every job finds them), then hands every collected
module's jobs to one pool of util.cpus() worker processes, in a fixed order: the longest
first (ORDER). The pool is forked then, before any test has run or patched anything.
The tests run meanwhile, the modules whose results come from the pool last
(conftest.pytest_collection_modifyitems), so that neither core waits while the other
works alone. A fixture asks for its results with `results(key, fn, jobs)`: the same
jobs, in order, waited for; a key nobody started (a module run alone, or selected by -k)
is started then. A job that raises raises in the fixture that asks for it, as it would
have run there.
"""
from __future__ import annotations

import multiprocessing
from concurrent.futures import Future, ProcessPoolExecutor

# the job lists in the order they start, the longest first, so that the pool's last
# minutes hold short jobs on both workers (a key missing here starts after these, in the
# order the test files are collected); the block's flow first, as "block checks" waits
# on its lock (in the run of 7276a98 the flow, second here, started after 31 min and its
# chain ended near the session's end)
ORDER = ("block flow", "macro benches", "flop holds", "flop benches", "remeasured", "function benches",
         "macro leakage fine", "macro leakage own", "block checks", "diode sizing", "library drc", "macro drc",
         "macro lvs", "macro driver contact", "lvs cells", "planted drc", "arcs")

_POOL: ProcessPoolExecutor | None = None
_FUTURES: dict[str, list[Future]] = {}
_JOBS: dict[str, tuple] = {}


def _pool() -> ProcessPoolExecutor:
    global _POOL
    if _POOL is None:
        from uvtspcslice.util import cpus
        _POOL = ProcessPoolExecutor(max_workers=cpus(), mp_context=multiprocessing.get_context("fork"))
    return _POOL


def _same(jobs_a: list, jobs_b: list) -> bool:
    return [tuple(map(str, j)) for j in jobs_a] == [tuple(map(str, j)) for j in jobs_b]


def start(key: str, fn, jobs: list) -> list[Future]:
    """Hand a key's jobs to the pool (once: a key started again must name the same jobs)."""
    jobs = [tuple(j) for j in jobs]
    if key in _FUTURES:
        if _JOBS[key][0] is not fn or not _same(_JOBS[key][1], jobs):
            raise RuntimeError(f"background jobs {key!r} started twice with other work (give each list its "
                               f"own key)")
        return _FUTURES[key]
    _JOBS[key] = (fn, jobs)
    _FUTURES[key] = [_pool().submit(fn, *j) for j in jobs]
    return _FUTURES[key]


def results(key: str, fn, jobs: list) -> list:
    """fn(*job) for every job, in job order: from the pool if the key was started, else
    started now (and waited for)."""
    return [f.result() for f in start(key, fn, jobs)]


def started() -> list[str]:
    return list(_FUTURES)


def order(keys: list[str]) -> list[str]:
    """Keys in the order they are started: ORDER's first, then the rest as given."""
    return sorted(keys, key=lambda k: (ORDER.index(k) if k in ORDER else len(ORDER), keys.index(k)))


def shutdown() -> None:
    global _POOL
    if _POOL is not None:
        _POOL.shutdown(wait=True, cancel_futures=True)
        _POOL = None
    _FUTURES.clear()
    _JOBS.clear()
