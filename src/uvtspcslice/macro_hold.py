"""How long a decoder macro's clock may stop: the datasheets' section (issue 16).

benches/macro_leakage.py measures, for each macro, corner and temperature of
`hold_points()` and each clock level (stopped low after a falling edge, high after a
rising edge), the last instant after the clock stopped before a word line has left its
rail by tolerances.wl_glitch_frac x VDD (the run's last point within it), and writes the figures to
reports/macro_leakage.json (`make macro-leakage`, committed). This module writes each
macro datasheet's section "How long the clock may stop" (docs/macros/<macro>.md) from
that file alone: it imports no bench and runs none. A missing file, a missing figure, a
figure that is not a number, or figures measured against another criterion or other
points than the spec's now is an error naming its cause and its fix.

The points: each corner of macro_leakage.hold_corners at each temperature of
leakage.temps_c and at the corner's own temp_c. The word lines droop by leakage, which
grows with temperature, so a corner's shortest hold is expected at its hottest temperature:
ss at its own temp_c (hotter than leakage's), ff at leakage's hottest (its own temp_c is
the coldest, kept for a block timed there). A datasheet user needs the worst, so every
point is measured and the least taken whichever temperature gives it; the cooler figures
serve a block known to run cooler. Where a least is taken
(the clock levels of a point, the points of a corner, every point, the macros) it is the
least; a hold longer than the run (None in the data: no line left its rail within the
run's span) counts as longer than any measured one.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from . import REPORTS, ROOT
from .spec import spec

DATA = REPORTS / "macro_leakage.json"
HEADING = "## How long the clock may stop"
AFTER = "## Timing"                 # the section follows the timing table ...
BEFORE = "## Acceptance bench"      # ... and comes before the acceptance bench's
CLOCKS = ((0, "low"), (1, "high"))
REFRESH = "run `make macro-leakage` (python -m uvtspcslice macro-leakage) and commit reports/macro_leakage.json"


class HoldDataError(RuntimeError):
    pass


def _corners(data: dict | None = None) -> dict:
    return (data if data is not None else _spec())["corners"]


def _spec() -> dict:
    from .spec import load
    return load()


def hold_corners(data: dict | None = None) -> list[str]:
    """The corners the hold time is measured at: spec macro_leakage.hold_corners, each a
    corner of the spec, macro_leakage.corner among them (ValueError naming the fix)."""
    names = list(spec("macro_leakage.hold_corners", data))
    known = list(_corners(data))
    main = spec("macro_leakage.corner", data)
    unknown = [c for c in names if c not in known]
    if unknown or not names or main not in names or len(set(names)) != len(names):
        raise ValueError(f"spec macro_leakage.hold_corners = {names}: name each corner of [corners.*] "
                         f"({known}) at most once, macro_leakage.corner ({main}) among them"
                         + (f"; {unknown} are not corners of the spec" if unknown else ""))
    return names


def hold_temps(corner: str, data: dict | None = None) -> list[float]:
    """A corner's temperatures (C): leakage.temps_c and the corner's own temp_c, ascending."""
    own = float(spec(f"corners.{corner}.temp_c", data))
    return sorted({float(t) for t in spec("leakage.temps_c", data)} | {own})


def hold_points(data: dict | None = None) -> list[tuple[str, float]]:
    """Every (corner, temperature) the hold time is measured at, in the spec's corner order."""
    return [(c, t) for c in hold_corners(data) for t in hold_temps(c, data)]


def load_data(path: Path = DATA) -> dict:
    """reports/macro_leakage.json as written by `make macro-leakage`: {"run", "long_span_ns",
    "wl_glitch_frac", "runs": [...]}."""
    if not path.exists():
        raise HoldDataError(f"{path} missing: the datasheets' clock-stop section is written from it; {REFRESH}")
    try:
        d = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise HoldDataError(f"{path} is not JSON ({e}); {REFRESH}") from None
    missing = [k for k in ("run", "long_span_ns", "wl_glitch_frac", "runs") if not isinstance(d, dict) or k not in d]
    if missing:
        raise HoldDataError(f"{path}: no {', '.join(missing)} (written by an older bench?); {REFRESH}")
    return d


def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def holds(d: dict, macro: str, data: dict | None = None, path: Path = DATA) -> dict[tuple[str, float, int], float | None]:
    """{(corner, temp, clock): hold (ns), None for longer than the run} of a macro, one for
    every point of hold_points() and clock level; a missing figure, one that is not a
    positive number, or data measured with another criterion or span than the spec's is
    a HoldDataError naming it and the fix."""
    frac = float(spec("tolerances.wl_glitch_frac", data))
    span = float(spec("macro_leakage.long_span_ns", data))
    if d["wl_glitch_frac"] != frac or d["long_span_ns"] != span:
        raise HoldDataError(f"{path}: measured with a word line off its rail by {d['wl_glitch_frac']!r} of VDD "
                            f"over {d['long_span_ns']!r} ns, the spec now says {frac!r} and {span!r} ns; {REFRESH}")
    got = {}
    for r in d["runs"]:
        if r.get("macro") == macro:
            got[(r.get("corner"), float(r.get("temp", math.nan)), r.get("clock"))] = r
    out, bad = {}, []
    for c, t in hold_points(data):
        for ck, level in CLOCKS:
            r = got.get((c, t, ck))
            what = f"{macro} at {c}, {t:g} C, clock stopped {level}"
            if r is None:
                bad.append(f"{what}: no record")
            elif "hold_ns" not in r:
                bad.append(f"{what}: no hold_ns")
            elif r["hold_ns"] is not None and not (_number(r["hold_ns"]) and r["hold_ns"] > 0):
                bad.append(f"{what}: hold_ns {r['hold_ns']!r} is not a positive number")
            else:
                out[(c, t, ck)] = r["hold_ns"]
    if bad:
        raise HoldDataError(f"{path}: {len(bad)} hold figure(s) missing or not measured: {'; '.join(bad[:6])}; "
                            f"{REFRESH}")
    return out


def _key(h: float | None) -> float:
    return math.inf if h is None else h


def least(items: dict) -> tuple[object, float | None]:
    """(key, hold) of the shortest hold among {key: hold ns or None}; None (longer than the
    run) is longer than any measured hold; a tie goes to the first key in order."""
    if not items:
        raise ValueError("no hold figures to take the least of")
    k = min(items, key=lambda x: _key(items[x]))
    return k, items[k]


def fmt(h: float | None, span_ns: float) -> str:
    """A hold as the datasheet states it: rounded down to 0.1 us (1 ns under 1 us), '> span'
    for one longer than the run."""
    if h is None:
        return f"> {span_ns / 1000:g} us"
    if h >= 1000:
        return f"{math.floor(h / 100) / 10:.1f} us"
    return f"{math.floor(h):.0f} ns"


def section_lines(d: dict, macro: str, data: dict | None = None, path: Path = DATA) -> list[str]:
    """The datasheet section of a macro from the data (load_data's dict)."""
    from .runstamp import line
    h = holds(d, macro, data, path)
    span = float(d["long_span_ns"])
    frac = float(d["wl_glitch_frac"])
    corners = _corners(data)
    f = lambda x: fmt(x, span)
    L = [HEADING, "",
         "How long the clock may stay stopped, low (stopped after a falling edge) or high (after a rising "
         f"edge), before a word line leaves its rail by {frac * 100:g} % of VDD (spec tolerances.wl_glitch_frac): "
         "the selected line falling or an unselected one rising. Nothing holds the row gates' outputs or the "
         "dynamic nodes while the clock is stopped: they drift by leakage, faster the hotter the die. Measured on "
         "the extracted macro in the state `make bench` leaves at the end of its ordered vector set (one word "
         f"line selected, EN high), simulated to {span / 1000:g} us after the clock stopped, at each corner's "
         "process and supply (reports/macro_leakage.md); each figure is the last simulated instant before a word line is off "
         f"its rail, rounded down; \"> {span / 1000:g} us\": no line left its rail within the run.", "",
         "| corner | temperature | clock stopped low | clock stopped high | the shorter of the two |",
         "|---|---|---|---|---|"]
    for c, t in hold_points(data):
        lo, hi = h[(c, t, 0)], h[(c, t, 1)]
        own = " (the corner's)" if t == float(corners[c]["temp_c"]) else ""
        L.append(f"| {c} ({corners[c]['model']}, {float(corners[c]['vdd_v']):.2f} V) | {t:g} C{own} | "
                 f"{f(lo)} | {f(hi)} | {f(least({'low': lo, 'high': hi})[1])} |")
    per_corner = []
    for c in hold_corners(data):
        (_, t, ck), x = least({k: v for k, v in h.items() if k[0] == c})
        per_corner.append(f"{c} {f(x)} ({t:g} C, clock stopped {dict(CLOCKS)[ck]})")
    (c0, t0, ck0), x0 = least(h)
    L += ["", "The shortest at each corner: " + "; ".join(per_corner) + ". The shortest of all: "
          f"{f(x0)} ({c0}, {t0:g} C, clock stopped {dict(CLOCKS)[ck0]}).", "",
          "A block that stops this macro's clock for longer than that must stop it only where no word line is "
          "read, and restart it with a reset (RN low) or a full clock cycle before the word lines are used "
          "again: past the limit a word line may have left its rail, and the gates whose inputs have drifted "
          "conduct from VDD to VSS, so the idle current rises (reports/macro_leakage.md; docs/macro.md, \"Idle "
          "supply current and how long the clock may stop\").", "",
          line(d["run"], "(the hold times, reports/macro_leakage.json)")]
    return L


def section(macro: str, path: Path = DATA, data: dict | None = None) -> str:
    """The section's text, from its heading to the blank line before the next section."""
    return "\n".join(section_lines(load_data(path), macro, data, path)) + "\n\n"


def _span(text: str, name: str) -> tuple[int, int]:
    """Where a page's section lies: its heading to the next '## ' heading; absent, an
    empty span where it belongs (before the acceptance bench's section, after the
    timing table's)."""
    a = text.find(HEADING + "\n")
    if a >= 0:
        b = text.find("\n## ", a + len(HEADING))
        return a, (len(text) if b < 0 else b + 1)
    t = text.find(AFTER)
    b = text.find("\n" + BEFORE, t) if t >= 0 else -1
    if t < 0 or b < 0:
        raise ValueError(f"docs/macros/{name}.md has no '{AFTER}' section followed by '{BEFORE}': "
                         "run `make bench` to write the page whole")
    return b + 1, b + 1


def pages(root: Path = ROOT) -> dict[str, Path]:
    from .macro_views import MACROS
    return {ms.name: root / "docs" / "macros" / f"{ms.name}.md" for ms in MACROS}


def refresh(path: Path = DATA, root: Path = ROOT) -> list[Path]:
    """Each macro datasheet with its section written again from the data file (`make`,
    `make macro-leakage`); a page not written yet is left to `make bench`."""
    from .util import atomic_write
    out = []
    for name, page in pages(root).items():
        if not page.exists():
            continue
        text = page.read_text()
        a, b = _span(text, name)
        out.append(atomic_write(page, text[:a] + section(name, path) + text[b:]))
    return out


def section_diffs(path: Path = DATA, root: Path = ROOT) -> list[str]:
    """Where each committed macro datasheet's section differs from the one written from the
    data file now (a missing page or section: a line too)."""
    from .util import text_diff
    out = []
    for name, page in pages(root).items():
        if not page.exists():
            out.append(f"{page} missing: run `make bench`")
            continue
        text = page.read_text()
        a, b = _span(text, name)
        if a == b:
            out.append(f"docs/macros/{name}.md: no '{HEADING}' section: run `make macro-leakage`")
            continue
        out += [f"docs/macros/{name}.md: {x}" for x in text_diff(text[a:b], section(name, path))[:5]]
    return out
