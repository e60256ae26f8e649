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

SPEC_READERS = {"spec", "_spec", "ns", "pf"}      # spec.spec and its unit helpers
SPEC_HELPERS = {"leak_temps": "leakage.temps_c"}  # spec.py's helpers that read a fixed key


def _key(arg: ast.expr) -> str | None:
    """The dotted key of a spec(...) argument; an f-string's fields become '*'."""
    if isinstance(arg, ast.Constant) and isinstance(arg.value, str):
        return arg.value
    if isinstance(arg, ast.JoinedStr):
        return "".join(v.value if isinstance(v, ast.Constant) else "*" for v in arg.values)
    return None


def closure(tree: ast.Module, functions: tuple[str, ...]) -> list[ast.stmt]:
    """The top-level statements defining the named functions, classes or names, and those
    of every module-level name they use, transitively, in the module's order."""
    defs: dict[str, list[ast.stmt]] = {}
    for st in tree.body:
        if isinstance(st, (ast.FunctionDef, ast.ClassDef)):
            defs.setdefault(st.name, []).append(st)
        elif isinstance(st, (ast.Assign, ast.AnnAssign)):
            targets = st.targets if isinstance(st, ast.Assign) else [st.target]
            for t in targets:
                for n in ast.walk(t):
                    if isinstance(n, ast.Name):
                        defs.setdefault(n.id, []).append(st)
    missing = [f for f in functions if f not in defs]
    if missing:
        raise ValueError(f"no top-level {', '.join(missing)} in the module")
    todo, seen, picked = list(functions), set(), set()
    while todo:
        name = todo.pop()
        if name in seen or name not in defs:
            continue
        seen.add(name)
        for st in defs[name]:
            picked.add(id(st))
            todo += [n.id for n in ast.walk(st) if isinstance(n, ast.Name)]
    return [st for st in tree.body if id(st) in picked]


def spec_reads(text: str, functions: tuple[str, ...] | None = None) -> set[str]:
    """The spec keys a module's source reads (spec("a.b"), ns(...), pf(...), the fixed key
    of a helper such as leak_temps()): all of
    them, or those of the named top-level functions and of every module-level function
    and name they use, transitively (fmt -> DIGITS = spec(...))."""
    tree = ast.parse(text)
    nodes: list[ast.AST] = [tree] if functions is None else closure(tree, functions)
    keys = set()
    for node in nodes:
        for n in ast.walk(node):
            if (isinstance(n, ast.Call) and isinstance(n.func, ast.Name) and n.func.id in SPEC_READERS
                    and n.args and (k := _key(n.args[0])) is not None):
                keys.add(k)
            elif isinstance(n, ast.Call) and isinstance(n.func, ast.Name) and n.func.id in SPEC_HELPERS:
                keys.add(SPEC_HELPERS[n.func.id])
    return keys


def unhashed_spec_reads(reads: set[str], hashed: set[str], corner: str) -> list[str]:
    """The keys read that no hashed key covers (a hashed key covers itself and every
    key below it; '*' in a read is the corner the hash is taken at)."""
    def covered(k: str) -> bool:
        k = k.replace("*", corner)
        return any(k == h or k.startswith(h + ".") for h in hashed)
    return sorted(k for k in reads if not covered(k))
