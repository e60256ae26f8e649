#!/usr/bin/env python3
"""Write tests/cases/liberty_f9721f8/changes.toml: the entries of the committed Liberty
files that lie past their tolerance of the reference (the Liberty before issue 24's
characterizer, verify/libcompare.py), each with its old and new value and its reason.

The reasons accepted:
  * a delay point the characterization ran again with a longer clock period because its
    output had not settled before an edge it measures (recorded in
    results/cells/<cell>/<corner>.json, `stretch`): the former entry was measured on an
    edge that started off its rail (issue 24);
  * a flip-flop's hold_rising entry that grew (or stayed within the search resolution):
    the hold is now the worst of the non-toggling case and the toggling one
    (characterize_ff.toggles), so it cannot fall (issue 29);
  * a clocked cell's CLK max_transition equal to the chain bench's limit
    (clocklimit.clock_limit, reports/chain.json; issue 29).
Any other difference is printed and the script exits 1 without writing: it is a change
the characterizer must not make.

Usage: .venv/bin/python scripts/list_liberty_changes.py   (after `make views`)
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from uvtspcslice.characterize import SETTLED, Char  # noqa: E402
from uvtspcslice.library import get  # noqa: E402
from uvtspcslice.sim import CORNERS  # noqa: E402
from uvtspcslice.util import atomic_write  # noqa: E402
from uvtspcslice.verify import libcompare  # noqa: E402
from uvtspcslice.views import liberty  # noqa: E402

HOLD = re.compile(r"cell\((\w+)\)/pin\((\w+)\)/timing\(\w+,hold_rising\)/(rise|fall)_constraint\([^)]*\)\[\d+\]\[\d+\]$")
CLK_TRAN = re.compile(r"cell\((\w+)\)/pin\(CLK\)\.max_transition$")
PATH = re.compile(r"cell\((\w+)\)/pin\((\w+)\)/(timing|internal_power)\(([^)]*)\)/(\w+)\([^)]*\)\[(\d+)\]\[(\d+)\]$")


def delay_point(where: str) -> tuple[str, str, str] | None:
    """(cell, delay-point tag, what) of an entry the delay bench of a point measures:
    the CLK arc's tables and the output's energies at [slew i][load j], or the CLK
    pin's energies at slew i (read at the smallest load)."""
    m = PATH.match(where)
    if not m:
        return None
    cell, pin, group, args, table, i, j = m.groups()
    spec = get(cell)
    if pin == spec.clock and table in ("rise_power", "fall_power"):
        out, i, j = spec.outputs[0], j, "0"                 # a 1-D table over the CLK slew
    elif pin in spec.outputs and (group == "internal_power" or args.startswith(f"{spec.clock},")):
        out = pin
    else:
        return None
    k = spec.outputs.index(out)
    return cell, ("" if k == 0 or spec.kind == "ff" else f"o{k}_") + f"d{i}_{j}", f"{pin} {table}"


def issue29(d, corner: str) -> str | None:
    """The reason of an issue-29 change, None for any other difference."""
    m = HOLD.match(d.where)
    if m and get(m.group(1)).kind == "ff" and isinstance(d.new, float) and d.limit is not None \
            and d.new >= d.old - d.limit:
        return ("issue 29: a flip-flop's hold is now the worst of the non-toggling case and the "
                "toggling one (Q switches at the edge and must take the next value on time), so it "
                "can only grow")
    m = CLK_TRAN.match(d.where)
    if m:
        from uvtspcslice.clocklimit import clock_limit
        try:
            new = float(d.new)
        except (TypeError, ValueError):
            return None
        if abs(new - clock_limit(m.group(1), corner)) < 1e-9:
            return ("issue 29: the CLK max_transition is the chain bench's limit with the spec's "
                    "margin (reports/chain.json, clocklimit.py)")
    return None


def main() -> int:
    rows, bad = [], []
    for corner in CORNERS:
        text = liberty.lib_path(corner).read_text()
        for d in libcompare.compare(libcompare.reference(corner), text):
            why = issue29(d, corner)
            if why:
                rows.append((corner, d.where, d.old, d.new, why))
                continue
            dp = delay_point(d.where)
            stretch = 0
            if dp and d.limit is not None:
                from uvtspcslice import results
                ch = Char(**results.read("cells", dp[0], corner)["data"])
                stretch = ch.stretch.get(dp[1], 0)
            if not stretch:
                bad.append(f"{corner} {d}")
                continue
            rows.append((corner, d.where, d.old, d.new,
                         f"corrupt before: the output of delay point {dp[1]} had not settled within "
                         f"{SETTLED:.0%} of VDD of its rail before an edge the point measures; "
                         f"measured now with the clock period x{2 ** stretch}"))
    if bad:
        print("differences past their tolerance that no accepted reason explains:", file=sys.stderr)
        for b in bad:
            print(f"  {b}", file=sys.stderr)
        return 1
    lines = ["# Entries of the committed Liberty past their tolerance of the reference (the Liberty",
             "# before issue 24's characterizer), each with its reason (issue 24's longer periods,",
             "# issue 29's toggling hold case and chain limit), written by scripts/list_liberty_changes.py;",
             "# tests/test_libcompare.py holds the Liberty files to it.", ""]
    for corner, where, old, new, why in rows:
        lines += ["[[change]]", f'corner = "{corner}"', f'where = "{where}"', f"old = {old!r}",
                  f"new = {new!r}", f'reason = "{why}"', ""]
    out = libcompare.reference_dir() / "changes.toml"
    atomic_write(out, "\n".join(lines))
    print(f"{out}: {len(rows)} changes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
