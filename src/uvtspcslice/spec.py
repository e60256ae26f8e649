"""The project's spec: spec/uvtspcslice.toml, the one file that holds every number
the flow, the benches and the views are held to.

    from uvtspcslice.spec import spec
    spec("clocks.macro_period_ns")        # 2.0
    spec("tolerances.arc_vs_table_frac")  # 0.1

A missing key raises KeyError naming the key and the file, so a typo cannot fall
back to a default. `load(path)` reads another copy (the planted-copy tests).
"""
from __future__ import annotations

import tomllib
from functools import lru_cache
from pathlib import Path

from . import ROOT

SPEC_FILE = ROOT / "spec" / "uvtspcslice.toml"


class SpecError(KeyError):
    pass


@lru_cache(maxsize=None)
def _load_cached(path: str) -> dict:
    p = Path(path)
    if not p.exists():
        raise SpecError(f"spec file {p} missing (the repository's spec/uvtspcslice.toml)")
    with open(p, "rb") as f:
        return tomllib.load(f)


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
