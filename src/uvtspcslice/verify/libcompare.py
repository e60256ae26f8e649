"""Two Liberty texts of the library compared entry by entry, each within the tolerance
of its kind (spec [tolerances] regen_*): delays and transitions within regen_rel_frac
or regen_time_ns, whichever is larger; energies within regen_rel_frac or
regen_energy_pj; capacitances within regen_rel_frac or regen_cap_pf; leakage within
regen_rel_frac; setup, hold, recovery and removal within regen_constraint_ns (the
search resolution). Every other attribute, index and template must be equal, and both
texts must hold the same cells, pins, timing groups and tables.

Used to hold a characterizer change to the results it replaces (`make views-check`
compares a fresh characterization of the whole library with a reference Liberty;
tests/test_libcompare.py the committed Liberty with the one before the change).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..spec import spec
from ..views.libparse import Group, parse

CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling",
                    "recovery_rising", "removal_rising")


@dataclass(frozen=True)
class Entry:
    """One number of a Liberty text: where it is, its kind and its value."""
    where: str
    kind: str        # time | constraint | energy | cap | leakage | exact
    value: float


@dataclass(frozen=True)
class Difference:
    where: str
    old: float | str | None
    new: float | str | None
    limit: float | None       # the tolerance it is past (None: not comparable at all)

    def __str__(self) -> str:
        if self.limit is None:
            return f"{self.where}: {self.old!r} vs {self.new!r}"
        return f"{self.where}: {self.old:g} -> {self.new:g} (|diff| {abs(self.new - self.old):.3g} > {self.limit:.3g})"


def tolerance(kind: str, old: float) -> float:
    rel = float(spec("tolerances.regen_rel_frac")) * abs(old)
    if kind == "time":
        return max(rel, float(spec("tolerances.regen_time_ns")))
    if kind == "energy":
        return max(rel, float(spec("tolerances.regen_energy_pj")))
    if kind == "cap":
        return max(rel, float(spec("tolerances.regen_cap_pf")))
    if kind == "leakage":
        return rel
    if kind == "constraint":
        return float(spec("tolerances.regen_constraint_ns"))
    return 0.0


def _num(s: str) -> float | None:
    try:
        return float(s)
    except ValueError:
        return None


def _table_kind(table: str, timing_type: str | None) -> str:
    if table in ("rise_constraint", "fall_constraint"):
        return "constraint" if timing_type in CONSTRAINT_TYPES else "exact"
    if table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        return "time"
    if table in ("rise_power", "fall_power"):
        return "energy"
    return "exact"


ATTR_KIND = {"capacitance": "cap", "rise_capacitance": "cap", "fall_capacitance": "cap",
             "value": "leakage", "cell_leakage_power": "leakage"}


def entries(text: str) -> tuple[dict[str, Entry], dict[str, str]]:
    """Every number of every cell ({where: Entry}) and every other attribute, index and
    complex attribute ({where: text}) of a Liberty text, keyed by a readable path."""
    if text.count("{") != text.count("}"):
        raise ValueError("Liberty text cut short or garbled: its braces do not balance")
    lib = parse(text)
    nums: dict[str, Entry] = {}
    other: dict[str, str] = {}

    def walk(g: Group, path: str, timing_type: str | None):
        tt = g.attrs.get("timing_type", timing_type)
        for k, v in g.attrs.items():
            where = f"{path}.{k}"
            kind = ATTR_KIND.get(k)
            if kind and _num(v) is not None:
                nums[where] = Entry(where, kind, float(v))
            else:
                other[where] = v
        for k, args in g.complex.items():
            if k == "values":
                kind = _table_kind(g.kind, tt)
                rows = [r.strip('"') for r in args]
                for i, r in enumerate(rows):
                    for j, x in enumerate(r.split(",")):
                        where = f"{path}[{i}][{j}]"
                        if kind == "exact":
                            other[where] = x.strip()
                        elif _num(x) is None:
                            raise ValueError(f"unparsed table entry {x!r} at {where}")
                        else:
                            nums[where] = Entry(where, kind, float(x))
            else:
                other[f"{path}.{k}"] = " ".join(args)
        seen: dict[str, int] = {}
        for sub in g.groups:
            key = sub.kind + "(" + ",".join(sub.args) + ")"
            if sub.kind == "timing":
                key = f"timing({sub.attrs.get('related_pin', '')},{sub.attrs.get('timing_type', '')})"
            elif sub.kind in ("leakage_power", "internal_power"):
                key = f"{sub.kind}({sub.attrs.get('when', '')},{sub.attrs.get('related_pin', '')})"
            n = seen.get(key, 0)
            seen[key] = n + 1
            walk(sub, f"{path}/{key}" + (f"#{n}" if n else ""), tt)

    for c in lib.find("cell"):
        walk(c, f"cell({c.args[0]})", None)
    return nums, other


def compare(old_text: str, new_text: str) -> list[Difference]:
    """The entries of new_text past their tolerance from old_text, and every structural
    difference (an entry, attribute or index in one text only, or unequal)."""
    on, oo = entries(old_text)
    nn, no = entries(new_text)
    out: list[Difference] = []
    for where in sorted(set(on) | set(nn)):
        a, b = on.get(where), nn.get(where)
        if a is None or b is None:
            out.append(Difference(where, a and a.value, b and b.value, None))
            continue
        lim = tolerance(a.kind, a.value)
        if abs(b.value - a.value) > lim:
            out.append(Difference(where, a.value, b.value, lim))
    for where in sorted(set(oo) | set(no)):
        if oo.get(where) != no.get(where):
            out.append(Difference(where, oo.get(where), no.get(where), None))
    return out


def corrupt_tables(text: str) -> list[str]:
    """Delay and transition tables over (input slew, output load) with a transition at
    or below 0, or an entry below the one at the next smaller load (a bench whose output
    edge did not lie inside its measuring window gives such entries; a delay may be
    negative where a slow input edge reaches the switching point before its 50 %)."""
    import re
    nums, _ = entries(text)
    rows: dict[tuple[str, int], dict[int, float]] = {}
    for where, e in nums.items():
        m = re.match(r"(.*/(cell_rise|cell_fall|rise_transition|fall_transition)\([^)/]*\))\[(\d+)\]\[(\d+)\]$",
                     where)
        if m:
            rows.setdefault((m.group(1), int(m.group(3))), {})[int(m.group(4))] = e.value
    out = []
    for (table, i), row in sorted(rows.items()):
        vals = [row[j] for j in sorted(row)]
        for j, x in enumerate(vals):
            if "transition" in table and x <= 0:
                out.append(f"{table}[{i}][{j}] = {x:g}: a transition at or below 0")
            elif j and x < vals[j - 1]:
                out.append(f"{table}[{i}][{j}] = {x:g}: below {vals[j - 1]:g} at the smaller load")
    return out


# --- the reference a characterizer change is held to ----------------------------------

def reference_dir():
    """The Liberty of every corner before the characterizer of issue 24 (gzip), and the
    entries that change on purpose (changes.toml: corner, where, old, new, reason)."""
    from .. import ROOT
    return ROOT / "tests" / "cases" / "liberty_f9721f8"


def reference(corner: str, folder=None) -> str:
    import gzip
    from ..views.liberty import lib_path
    folder = folder or reference_dir()
    return gzip.decompress((folder / (lib_path(corner).name + ".gz")).read_bytes()).decode()


def listed_changes(folder=None) -> dict:
    """(corner, where) -> (old, new, reason) of changes.toml."""
    import tomllib
    folder = folder or reference_dir()
    data = tomllib.loads((folder / "changes.toml").read_text())
    return {(c["corner"], c["where"]): (c["old"], c["new"], c["reason"]) for c in data.get("change", [])}


def against_reference(corner: str, text: str, folder=None) -> tuple[list[Difference], list[str]]:
    """The differences of a Liberty text from the reference that changes.toml does not
    list, and the listed changes the text does not make as listed."""
    listed = {w: v for (c, w), v in listed_changes(folder).items() if c == corner}
    diffs = compare(reference(corner, folder), text)
    got = {d.where: d for d in diffs}
    extra = [d for d in diffs if d.where not in listed]
    wrong = [w for w, (old, new, _) in listed.items()
             if w not in got or (got[w].old, got[w].new) != (old, new)]
    return extra, wrong
