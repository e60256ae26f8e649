"""Boolean functions in Liberty syntax (! & | ^, parentheses): evaluation and the
input assignments that make an output depend on one input (for benches)."""
from __future__ import annotations

import itertools
import re
from functools import lru_cache

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()]|[01])")


@lru_cache(maxsize=None)
def _compile(func: str):
    out = []
    pos = 0
    s = func.strip()
    while pos < len(s):
        m = _TOKEN.match(s, pos)
        if not m:
            raise ValueError(f"bad character in function '{func}' at {pos}")
        t = m.group(1)
        pos = m.end()
        out.append({"!": " not ", "&": " and ", "|": " or ", "^": " != "}.get(t, t if t in "()01" else f"v['{t}']"))
    return compile("".join(out), func, "eval")


def evaluate(func: str, vals: dict[str, int]) -> int:
    """Value (0/1) of a Liberty function for pin values vals."""
    return int(bool(eval(_compile(func), {}, {"v": vals})))


def sensitize(func: str, inputs: tuple[str, ...], pin: str) -> list[tuple[dict[str, int], bool]]:
    """Every assignment of the other inputs under which func follows `pin`, with its
    polarity (False: the output equals the pin; True: it equals the pin's inverse),
    in binary order of the other inputs (all low first)."""
    others = [p for p in inputs if p != pin]
    res = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        a = dict(zip(others, bits))
        f0 = evaluate(func, {**a, pin: 0})
        f1 = evaluate(func, {**a, pin: 1})
        if f0 != f1:
            res.append((a, bool(f0)))
    return res


def sensitization(funcs: dict[str, str], inputs: tuple[str, ...], pin: str, neg: bool):
    """The first (output, assignment) in output order under which `pin` steers an
    output with the given polarity; None if there is none."""
    for out, f in funcs.items():
        for a, n in sensitize(f, inputs, pin):
            if n == neg:
                return out, a
    return None
