"""Stored results whose inputs changed: the checks that find them.

Every measured result is a record under results/ holding the terms of what set its
numbers (results.py); it is stale when the terms of this checkout differ. A hash is only
as good as its list of terms, so `unhashed_spec_reads` holds the spec keys a result's
code reads against those its terms take. The block flows keep their own stamp
(benches/block.flow_done, benches/kit_decoder).
"""
from __future__ import annotations

import ast
from pathlib import Path

from . import LIB


def stale_cells(corner: str, names: list[str] | None = None,
                netlists: dict[str, Path] | None = None, root: Path | None = None) -> list[str]:
    """The cells whose stored characterization record at `corner` is missing or not of
    this checkout's input hash (each needs `make`). netlists: an extracted netlist per
    cell other than build/pex/<cell>/<cell>.pex.spice."""
    from . import charlib, results
    from .library import select
    names = names or [s.name for s in select(None) if s.kind in charlib.CHARACTERIZED]
    nets = netlists or {}
    return [n for n in names
            if results.stored_hash("cells", n, corner, root) != charlib.input_hash(n, corner, nets.get(n))]


def macro_lib_path(corner: str) -> Path:
    from .sim import CORNERS
    return LIB / f"uvtspcslice_macros__{CORNERS[corner].liberty}.lib"


def stale_macros(corner: str, macros: list, netlists: dict[str, Path] | None = None,
                 root: Path | None = None) -> list[str]:
    """The macros whose stored record at `corner` is missing or not of this checkout's
    input hash (each needs `make`). netlists: an extracted netlist per macro name other
    than build/macro/<name>/pex/<name>.pex.spice."""
    from . import results
    from .macro_views import input_hash
    nets = netlists or {}
    return [ms.name for ms in macros
            if results.stored_hash("macros", ms.name, corner, root) != input_hash(ms, corner, nets.get(ms.name))]


# -- the spec keys a result reads, against the keys its hash takes ------------------------

from .astread import SPEC_HELPERS, SPEC_READERS, _key, closure, spec_reads  # noqa: F401 (read by tests)


def unhashed_spec_reads(reads: set[str], hashed: set[str], corner: str) -> list[str]:
    """The keys read that no hashed key covers (a hashed key covers itself and every
    key below it; '*' in a read is the corner the hash is taken at)."""
    def covered(k: str) -> bool:
        k = k.replace("*", corner)
        return any(k == h or k.startswith(h + ".") for h in hashed)
    return sorted(k for k in reads if not covered(k))
