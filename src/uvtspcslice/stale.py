"""Stored results whose inputs changed: the checks that find them.

A cell's Liberty block and a macro's timing model record the hash of every input they
were characterized from (charlib.input_hash, macro_views.input_hash); they are stale when
the hash of this checkout differs. A hash is only as good as its list of terms, so
`unhashed_spec_reads` holds that list against the spec keys the code of the result reads.
The block flows keep their own stamp (benches/block.flow_done, benches/kit_decoder).
"""
from __future__ import annotations

import ast
from pathlib import Path

from . import LIB


def stale_cells(corner: str, names: list[str] | None = None,
                netlists: dict[str, Path] | None = None) -> list[str]:
    """The cells of the committed Liberty at `corner` whose recorded input hash is not
    the one of this checkout (each needs `make views`). netlists: an extracted netlist
    per cell other than build/pex/<cell>/<cell>.pex.spice."""
    from . import charlib
    from .library import select
    from .views.liberty import lib_path, recorded_hashes
    rec = recorded_hashes(lib_path(corner).read_text())
    names = names or [s.name for s in select(None) if s.kind in charlib.CHARACTERIZED]
    nets = netlists or {}
    return [n for n in names if rec.get(n) != charlib.input_hash(n, corner, nets.get(n))]


def macro_lib_path(corner: str) -> Path:
    from .sim import CORNERS
    return LIB / f"uvtspcslice_macros__{CORNERS[corner].liberty}.lib"


def stale_macros(corner: str, macros: list, netlists: dict[str, Path] | None = None) -> list[str]:
    """The macros whose recorded input hash in the committed macro Liberty at `corner`
    is not the one of this checkout (each needs `make macro`). netlists: an extracted
    netlist per macro name other than build/macro/<name>/pex/<name>.pex.spice."""
    from .macro_views import input_hash
    from .views.liberty import recorded_hashes
    rec = recorded_hashes(macro_lib_path(corner).read_text())
    nets = netlists or {}
    return [ms.name for ms in macros if rec.get(ms.name) != input_hash(ms, corner, nets.get(ms.name))]


# -- the spec keys a result reads, against the keys its hash takes ------------------------

SPEC_READERS = {"spec", "_spec", "ns", "pf"}      # spec.spec and its unit helpers


def _key(arg: ast.expr) -> str | None:
    """The dotted key of a spec(...) argument; an f-string's fields become '*'."""
    if isinstance(arg, ast.Constant) and isinstance(arg.value, str):
        return arg.value
    if isinstance(arg, ast.JoinedStr):
        return "".join(v.value if isinstance(v, ast.Constant) else "*" for v in arg.values)
    return None


def spec_reads(text: str, functions: tuple[str, ...] | None = None) -> set[str]:
    """The spec keys a module's source reads (spec("a.b"), ns(...), pf(...)): all of
    them, or those of the named top-level functions and of every module-level function
    and name they use, transitively (fmt -> DIGITS = spec(...))."""
    tree = ast.parse(text)
    nodes: list[ast.AST] = [tree]
    if functions is not None:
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
        todo, seen, nodes = list(functions), set(), []
        while todo:
            name = todo.pop()
            if name in seen or name not in defs:
                continue
            seen.add(name)
            for st in defs[name]:
                nodes.append(st)
                todo += [n.id for n in ast.walk(st) if isinstance(n, ast.Name)]
    keys = set()
    for node in nodes:
        for n in ast.walk(node):
            if (isinstance(n, ast.Call) and isinstance(n.func, ast.Name) and n.func.id in SPEC_READERS
                    and n.args and (k := _key(n.args[0])) is not None):
                keys.add(k)
    return keys


def unhashed_spec_reads(reads: set[str], hashed: set[str], corner: str) -> list[str]:
    """The keys read that no hashed key covers (a hashed key covers itself and every
    key below it; '*' in a read is the corner the hash is taken at)."""
    def covered(k: str) -> bool:
        k = k.replace("*", corner)
        return any(k == h or k.startswith(h + ".") for h in hashed)
    return sorted(k for k in reads if not covered(k))
