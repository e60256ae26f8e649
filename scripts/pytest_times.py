"""A pytest plugin for scripts/bench_test_time.py (a benchmark, never loaded by `make test`):
the wall time and the busy CPU time of every fixture's set-up and of every test, written
as JSON to the file named by PYTEST_TIMES_OUT when the session ends.

Busy CPU time is read from /proc/stat for the CPUs this process is bound to (taskset), so
it counts every process on them, the test's children included: run nothing else on those
CPUs while it measures.
"""
from __future__ import annotations

import functools
import json
import os
import resource
import time

import pytest

_FIXTURES: list[dict] = []
_TESTS: list[dict] = []
_CPUS = sorted(os.sched_getaffinity(0))
_HZ = os.sysconf("SC_CLK_TCK")
_T0 = time.time()


def busy() -> float:
    """CPU seconds the bound CPUs have been busy since boot (idle and iowait left out)."""
    total = 0
    with open("/proc/stat") as f:
        for line in f:
            t = line.split()
            if t[0].startswith("cpu") and t[0] != "cpu" and int(t[0][3:]) in _CPUS:
                v = [int(x) for x in t[1:]]
                total += sum(v) - v[3] - v[4]
    return total / _HZ


_B0 = busy()
_JOBS_OUT = (os.environ.get("PYTEST_TIMES_OUT") or "") + ".jobs"


def _cpu_self_children() -> float:
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def _timed(key, fn, *args):
    """One background job (tests/background.py), its wall and CPU seconds (the worker's
    own and its waited-for children's) appended to PYTEST_TIMES_OUT.jobs as a JSON line."""
    t, c = time.time(), _cpu_self_children()
    try:
        return fn(*args)
    finally:
        with open(_JOBS_OUT, "a") as f:
            f.write(json.dumps({"key": key, "args": [str(a) for a in args], "start": t - _T0,
                                "s": time.time() - t, "cpu": _cpu_self_children() - c}) + "\n")


_WRAPPED: dict = {}


def pytest_configure(config):
    """Every background job goes through _timed: background.start hands the pool one
    wrapper a (key, function), the same each time, so a key started again still names
    the same work (nothing in the suite changes)."""
    try:
        from tests import background
    except ImportError:
        return
    submit = background.start

    def start(key, fn, jobs):
        return submit(key, _WRAPPED.setdefault((key, fn), functools.partial(_timed, key, fn)), jobs)
    background.start = start


@pytest.hookimpl(hookwrapper=True)
def pytest_fixture_setup(fixturedef, request):
    t, b = time.time(), busy()
    yield
    _FIXTURES.append({"fixture": fixturedef.argname, "scope": fixturedef.scope,
                      "node": getattr(request.node, "nodeid", ""), "start": t - _T0,
                      "s": time.time() - t, "cpu": busy() - b})


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    t, b = time.time(), busy()
    yield
    _TESTS.append({"nodeid": item.nodeid, "start": t - _T0, "s": time.time() - t, "cpu": busy() - b})


def pytest_sessionfinish(session, exitstatus):
    out = os.environ.get("PYTEST_TIMES_OUT")
    if out:
        with open(out, "w") as f:
            json.dump({"fixtures": _FIXTURES, "tests": _TESTS, "exit": int(exitstatus), "cpus": _CPUS,
                       "wall": time.time() - _T0, "cpu": busy() - _B0}, f)
