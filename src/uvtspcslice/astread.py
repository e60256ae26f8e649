"""What a module's source reads of the spec, read from its syntax tree: the statements
a set of top-level functions needs (closure) and the spec keys they read (spec_reads).
A leaf module: the record code (results.py) and the stale listing (stale.py) both
read it, so neither imports the other for it."""
from __future__ import annotations

import ast
import functools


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
    and name they use, transitively (fmt -> DIGITS = spec(...)). Read once a process for
    each text and functions (a record's terms ask for the same modules again and again)."""
    return set(_spec_reads(text, None if functions is None else tuple(functions)))


@functools.lru_cache(maxsize=256)
def _spec_reads(text: str, functions: tuple[str, ...] | None) -> frozenset[str]:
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
    return frozenset(keys)
