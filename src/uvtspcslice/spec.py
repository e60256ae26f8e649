"""The project's spec: spec/uvtspcslice.toml, the one file that holds every number
the flow, the benches and the views are held to.

    from uvtspcslice.spec import spec
    spec("clocks.macro_period_ns")        # 2.0
    spec("tolerances.arc_vs_table_frac")  # 0.1

A missing key raises KeyError naming the key and the file, so a typo cannot fall
back to a default. `load(path)` reads another copy (the planted-copy tests).

Every leaf (a value that is not a table) the code takes is recorded: `reads()` gives
the dotted keys read in this process, and when the environment names a file in
UVTSPCSLICE_SPEC_READS each process appends each key the first time it reads it (so
reads in child processes count). A leaf counts as read when its value is taken by
key: `spec("a.b")`, `lookup(...)`, `section["b"]` or `section.get("b")` on a table the
spec returned. Taking a whole table (to hash it or print it), iterating over a table,
or `in` marks nothing. uvtspcslice.spec_leaves judges the record at the end of a full
test session: a leaf that nothing read fails it.
"""
from __future__ import annotations

import os
import tomllib
from functools import lru_cache
from pathlib import Path

from . import ROOT

SPEC_FILE = ROOT / "spec" / "uvtspcslice.toml"
READS_ENV = "UVTSPCSLICE_SPEC_READS"
_READ: set[str] = set()


class SpecError(KeyError):
    pass


def _record(key: str) -> None:
    if key in _READ:
        return
    _READ.add(key)
    path = os.environ.get(READS_ENV)
    if path:
        with open(path, "a") as f:
            f.write(key + "\n")


def reads() -> set[str]:
    """The leaves (dotted keys) read in this process so far."""
    return set(_READ)


class Section(dict):
    """A table of the spec that records a leaf as read when its value is taken by key
    (`[]`, `get`). It prints, compares, copies and pickles as the plain dict it is: its
    repr (hashed into stored results) is the plain dict's."""

    def __init__(self, items=(), path: str = ""):
        super().__init__(items)
        self._path = path

    def __getitem__(self, key):
        v = dict.__getitem__(self, key)
        if not isinstance(v, dict):
            _record(f"{self._path}{key}")
        return v

    def get(self, key, default=None):
        return self[key] if key in self else default


def _sections(d: dict, path: str = "") -> Section:
    return Section({k: _sections(v, f"{path}{k}.") if isinstance(v, dict) else v for k, v in d.items()}, path)


def leaves(data: dict, path: str = "") -> list[str]:
    """Every leaf of a spec (or of a copy) as a dotted key."""
    out = []
    for k, v in dict.items(data):
        if isinstance(v, dict):
            out += leaves(v, f"{path}{k}.")
        else:
            out.append(f"{path}{k}")
    return out


@lru_cache(maxsize=None)
def _load_cached(path: str) -> dict:
    p = Path(path)
    if not p.exists():
        raise SpecError(f"spec file {p} missing (the repository's spec/uvtspcslice.toml)")
    with open(p, "rb") as f:
        return _sections(tomllib.load(f))


def load(path: Path | None = None) -> dict:
    return _load_cached(str(path or SPEC_FILE))


def lookup(data: dict, key: str):
    cur = data
    for part in key.split("."):
        if not isinstance(cur, dict) or part not in cur:
            raise SpecError(f"spec key '{key}' not found in {SPEC_FILE.relative_to(ROOT)}")
        cur = cur[part]
    return cur


def spec(key: str, data: dict | None = None):
    """The value at a dotted key of the spec."""
    return lookup(data if data is not None else load(), key)


def ns(key: str) -> float:
    """A time in seconds from a key given in ns."""
    return float(spec(key)) * 1e-9


def pf(key: str) -> float:
    """A capacitance in farads from a key given in pF."""
    return float(spec(key)) * 1e-12


def leak_temps() -> list[str]:
    """The temperatures (C) idle leakage is reported at, as the keys the benches use."""
    return [f"{t:g}" for t in spec("leakage.temps_c")]
