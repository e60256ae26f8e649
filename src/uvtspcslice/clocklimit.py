"""The CLK max_transition of each clocked cell at each corner (issue 29).

A TSPC cell races under a slow clock edge; the chain bench (benches/chain.py, `make
chain`) finds, per chain of cells, corner and clock skew, the lowest clock slew at which
a shift register of them stops shifting correctly, and records it in reports/chain.json.
A cell's CLK max_transition at a corner is the spec's limits.max_transition_clock_ns
(the largest CLK slew of the tables), or chain.margin_frac times the lowest failing slew
of any chain the cell is in at that corner, without clock skew, if that is lower; where
no such chain of the cell failed, the margin applies to the highest slew that passed. A
failing chain speaks for the cells of its stages up to the first that took a wrong bit
(implicated): in a chain of mixed kinds the cells after it are not what failed, and each
has a chain of its own.
Rounded down to 1 ps. A chain that fails only with skew between neighbours fails on
hold, whatever the slew: that is for the hold check with the clock tree's skew (the
bench runs OpenSTA with the same skew beside it), not for the slew limit. A cell in no
chain (the domino gates, whose CLK is not a sampling clock) keeps the spec's limit."""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

from . import REPORTS
from .spec import spec

RESULTS = REPORTS / "chain.json"


class ChainResultsError(RuntimeError):
    pass


def results(path: Path | None = None) -> dict:
    path = path or RESULTS
    if not path.exists():
        raise ChainResultsError(f"{path} is missing: the CLK max_transition of the clocked cells is "
                                f"derived from it; run `make chain` (benches/chain.py)")
    data = json.loads(path.read_text())
    if not isinstance(data.get("chains"), dict) or not data["chains"]:
        raise ChainResultsError(f"{path} holds no chains; run `make chain` again")
    return data


def implicated(ch: dict, r: dict) -> set[str]:
    """The cells a chain's result at one corner and skew speaks for: every cell of a
    chain that did not fail; of a failing one, the cells of the stages up to the one
    whose output was wrong first at the failing slew (its launch flops and itself: an
    early CLK->Q of the stages before it is part of the race). Reads the bench's
    'stage <k> after edge <n>: ...' of the failing run."""
    if r["fail"] is None:
        return set(ch["cells"])
    run = [p for p in r["runs"] if p["slew"] == r["fail"]]
    m = re.match(r"stage (\d+) after edge", run[0]["first"]) if run else None
    if not m:
        raise ChainResultsError(f"reports/chain.json: a failing result without its first wrong stage "
                                f"({r}); run `make chain`")
    return {s.split(".")[0] for s in ch["stages"][:int(m.group(1)) + 1]}


def bound(cell: str, corner: str, data: dict | None = None) -> tuple[float | None, str]:
    """The slew the margin applies to: the lowest failing slew of the chains holding the
    cell at the corner without skew, else the least of their highest passing ones; and how
    it was found (chain, 'fails' or 'passes'). (None, '') for a cell in no chain."""
    data = data or results()
    best, how = None, ""
    fails = []
    passes = []
    for name, ch in data["chains"].items():
        if cell not in ch["cells"]:
            continue
        runs = ch["results"].get(corner)
        if not runs:
            raise ChainResultsError(f"reports/chain.json: chain {name} has no result at corner {corner}; "
                                    f"run `make chain`")
        for r in runs:
            if r["skew"] != 0.0 or cell not in implicated(ch, r):
                continue
            if r["fail"] is not None:
                fails.append((r["fail"], f"{name} fails"))
            elif r["pass"] is not None:
                passes.append((r["pass"], f"{name} passes"))
            else:
                raise ChainResultsError(f"reports/chain.json: chain {name} at {corner} has neither a "
                                        f"failing nor a passing slew")
    if fails:
        best, how = min(fails)
    elif passes:
        best, how = min(passes)
    elif any(cell in ch["cells"] for ch in data["chains"].values()):
        raise ChainResultsError(f"reports/chain.json: no result without skew that speaks for {cell} at "
                                f"{corner} (every chain of it failed first at another cell, or ran only with "
                                f"skew); run `make chain`")
    return best, how


def clock_limit(cell: str, corner: str, data: dict | None = None, spec_data: dict | None = None) -> float:
    """CLK max_transition (ns) of a clocked cell at a corner (spec_data: a spec copy to
    read the limit and the margin from)."""
    from .spec import lookup
    val = (lambda key: float(lookup(spec_data, key))) if spec_data is not None else (lambda key: float(spec(key)))
    top = val("limits.max_transition_clock_ns")
    b, _ = bound(cell, corner, data)
    if b is None:
        return top
    return min(top, math.floor(val("chain.margin_frac") * b * 1000 + 1e-9) / 1000)
