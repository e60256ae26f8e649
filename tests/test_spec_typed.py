"""Nothing but the spec types the numbers the checks hold the library to.

The scan reads every Python file of the package and of the tests (the layout
generators excepted: they draw geometry in um, of which the spec holds none) and
finds a spec number typed as:
  * a value with a unit of its own: seconds or farads (2e-9, 50e-12, 25e-15) or an
    ngspice value (50p, 25f);
  * a named constant or a default argument (module or class level, `SAMPLE = 0.04`,
    `def f(period=2.0)`) equal to a spec value of a time, a load, a fraction, a
    voltage, a temperature, a percentage or a ratio;
  * a fraction of the supply (`0.7 * v`, `v / 2`): every threshold is the spec's;
  * a temperature in a deck (`.temp 125`, `temp=25`) or a supply in a source (`DC 1.2`).
What the scan cannot see (a bench's edge typed inline, `+ 0.05`) is held by checks of
what the bench writes: the arc re-simulation's data edge is the spec's input
transition (test_arc_deck_edges_are_the_spec_values)."""
from __future__ import annotations

import ast
import re
import sys
import types
from pathlib import Path

from uvtspcslice import ROOT
from uvtspcslice.library import get
from uvtspcslice.spec import load, spec

# layout generators (um geometry) and this file (its planted lines are data)
GEOMETRY = ("src/uvtspcslice/cells/", "src/uvtspcslice/slice.py", "src/uvtspcslice/layout.py",
            "src/uvtspcslice/macro.py", "src/uvtspcslice/render.py", "tests/cases/damage.py",
            "tests/cases/layouts.py")
SELF = "tests/test_spec_typed.py"
UNITS = ("_ns", "_pf", "_frac", "_v", "_c", "_pct", "_a")
SUPPLY_NAMES = {"v", "vdd", "VDD"}
UNIT_NAMES = {"PS", "NS", "US", "FS", "PF", "FF", "MV", "UM", "NM"}     # unit conversions


def scanned_files() -> list[Path]:
    files = sorted((ROOT / "src" / "uvtspcslice").rglob("*.py")) + sorted((ROOT / "tests").rglob("*.py"))
    return [p for p in files if not str(p.relative_to(ROOT)).startswith(GEOMETRY + (SELF,))]


def spec_values(data: dict | None = None) -> dict[float, str]:
    """Every number of the spec with a unit (or a plain ratio such as pushout), as a
    float, with the first key that holds it."""
    out: dict[float, str] = {}

    def walk(d, pre=""):
        for k, v in d.items():
            if isinstance(v, dict):
                walk(v, f"{pre}{k}.")
                continue
            for x in (v if isinstance(v, list) else [v]):
                if isinstance(x, bool) or not isinstance(x, (int, float)) or x in (0, 1):
                    continue
                if isinstance(x, int) and not k.endswith(("_c", "_pct")):
                    continue          # counts (rounds, digits, samples) are not typed-number forms
                out.setdefault(float(x), pre + k)
                if k.endswith("_pct"):
                    out.setdefault(x / 100, pre + k)       # the same threshold as a fraction
    walk(data or load())
    return out


def unit_forms(data: dict | None = None) -> set[str]:
    """A time or a capacitance of the spec typed with a unit of its own: in seconds or
    farads (2e-9, 50e-12, 25e-15) or as an ngspice value (50p, 25f)."""
    forms: set[str] = set()

    def walk(d):
        for k, v in d.items():
            if isinstance(v, dict):
                walk(v)
                continue
            for x in (v if isinstance(v, list) else [v]):
                if isinstance(x, bool) or not isinstance(x, (int, float)) or x == 0:
                    continue
                if k.endswith("_ns"):
                    forms.update({f"{x:g}e-9", f"{x * 1e3:g}e-12", f"{x * 1e3:g}p"})
                elif k.endswith("_pf"):
                    forms.update({f"{x:g}e-12", f"{x * 1e3:g}e-15", f"{x * 1e3:g}f"})
    walk(data or load())
    # unit conversions (x * 1e-9) are not spec numbers; neither is a float's exponent form
    return {f for f in forms if f not in ("1e-9", "1e-12", "1e-15") and "e+" not in f}


# the Bench's placeholder output load, re-set by every case (alter Cl<o>) before it runs
_PLACEHOLDER = 'lines.append(f"Cl{o} {o} 0 1f")'


def _num(n) -> float | None:
    if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)) and not isinstance(n.value, bool):
        return float(n.value)
    if isinstance(n, ast.UnaryOp) and isinstance(n.op, ast.USub):
        x = _num(n.operand)
        return None if x is None else -x
    return None


def _is_float(n) -> bool:
    while isinstance(n, ast.UnaryOp):
        n = n.operand
    return isinstance(n, ast.Constant) and isinstance(n.value, float)


def _is_supply(n) -> bool:
    return (isinstance(n, ast.Name) and n.id in SUPPLY_NAMES) or (isinstance(n, ast.Attribute) and n.attr == "vdd")


def typed_problems(text: str, data: dict | None = None, name: str = "<text>") -> list[str]:
    """Where a Python source text types a spec number (the forms of the module doc)."""
    vals = spec_values(data)
    forms = unit_forms(data)
    temps = {f"{v:g}" for v, k in vals.items() if k.endswith("_c")}
    volts = {f"{v:g}" for v, k in vals.items() if k.endswith("_v")}
    bad = []
    pat = re.compile(r"(?<![\w.])(" + "|".join(re.escape(f) for f in sorted(forms, key=len, reverse=True))
                     + r")(?![\w.])")
    for i, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if s.startswith("#") or s == _PLACEHOLDER:
            continue
        # a transient's time step (.tran 5p ...) is a solver setting, not a figure
        if pat.search(line) and not re.search(r"\btran \d", line):
            bad.append(f"{name}:{i}: a spec time/load with a unit: {s}")
        m = re.search(r"(?:\.temp\s+|\btemp\s*=\s*)(-?\d+(?:\.\d+)?)\b", line)
        if m and f"{float(m.group(1)):g}" in temps:
            bad.append(f"{name}:{i}: a spec temperature typed: {s}")
        m = re.search(r"\bDC\s+(\d+\.\d+)\b", line)
        if m and f"{float(m.group(1)):g}" in volts:
            bad.append(f"{name}:{i}: a spec supply typed: {s}")
    tree = ast.parse(text)

    def named(value, lineno, what, name=""):
        if name in UNIT_NAMES:          # PS = 0.001: a unit, not a figure
            return
        x = _num(value)
        if x is None or x not in vals:
            return
        if not (_is_float(value) or (vals[x].endswith(("_c", "_pct")) and x == int(x))):
            return
        bad.append(f"{name}:{lineno}: {what} {x:g} is spec {vals[x]}")

    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.ClassDef)):
            for st in node.body:
                if isinstance(st, (ast.Assign, ast.AnnAssign)) and st.value is not None:
                    tgt = st.targets[0] if isinstance(st, ast.Assign) else st.target
                    named(st.value, st.lineno, "a named constant", getattr(tgt, "id", ""))
        elif isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            for d in node.args.defaults + [d for d in node.args.kw_defaults if d is not None]:
                named(d, d.lineno, f"a default argument of {node.name}()")
        elif isinstance(node, ast.BinOp):
            a, b = node.left, node.right
            lit = _num(b) if _is_supply(a) else _num(a) if _is_supply(b) else None
            if isinstance(node.op, ast.Mult) and lit not in (None, 1.0):
                bad.append(f"{name}:{node.lineno}: a fraction of the supply typed (spec [thresholds] "
                           f"or [tolerances])")
            elif isinstance(node.op, ast.Div) and _is_supply(a) and _num(b) not in (None, 1.0):
                bad.append(f"{name}:{node.lineno}: a fraction of the supply typed (v / {_num(b):g})")
    return bad


def test_no_spec_number_is_typed_in_the_code():
    found = []
    for p in scanned_files():
        found += typed_problems(p.read_text(), name=str(p.relative_to(ROOT)))
    assert found == []


def test_the_scan_reads_the_package_and_the_tests():
    names = {str(p.relative_to(ROOT)) for p in scanned_files()}
    assert "src/uvtspcslice/verify/function.py" in names and "tests/test_macro.py" in names
    assert "tests/conftest.py" in names and SELF not in names


def _planted(path: str, old: str, new: str) -> str:
    """A deliberate test bug: a copy of a repository file's text with `old` replaced by
    `new` (appended if old is '')."""
    text = (ROOT / path).read_text()
    if not old:
        return text + new
    assert old in text, (path, old)
    return text.replace(old, new, 1)


def test_typed_number_scan_catches_each_form():
    # planted copies of real files, one typed number each, beside the file as it is
    plants = [
        ("src/uvtspcslice/verify/function.py", 'SAMPLE = float(spec("tolerances.sample_point_frac"))',
         "SAMPLE = 0.04"),                                                     # a fraction
        ("src/uvtspcslice/verify/arc.py", 'TOL = float(spec("tolerances.arc_vs_table_frac"))',
         "TOL = 0.1"),
        ("src/uvtspcslice/verify/arc.py", 'HALF = float(spec("thresholds.delay_pct")) / 100',
         "HALF = 0.5"),                                                        # a threshold
        ("src/uvtspcslice/verify/arc.py", "half = HALF * v", "half = v / 2"),  # ... as a supply fraction
        ("src/uvtspcslice/verify/arc.py", "half = HALF * v", "half = 0.5 * v"),
        ("src/uvtspcslice/characterize.py", 'PUSHOUT_FLOOR = float(spec("characterization.pushout_floor_ns"))',
         "PUSHOUT_FLOOR = 0.005"),                                             # an ns float
        ("src/uvtspcslice/benches/dn_hold.py", "", "\n\ndef hold_run(period: float = 2.0):\n    return period\n"),
        ("src/uvtspcslice/verify/dc.py", "", "\n" + "VDD_SS = 1.08\n"),  # a voltage
        ("src/uvtspcslice/verify/dc.py", "", '\nDECK = ".temp 125"\n'),  # a temperature
        ("src/uvtspcslice/verify/dc.py", "", '\nSRC = "Vvdd VDD 0 DC 1.32"\n'),
        ("src/uvtspcslice/verify/dc.py", "", "\n" + "TEMP_C = 110\n"),
        ("tests/test_hold.py", "", "\n" + "PERIOD = 2e-9\n"),           # in the tests too
        ("tests/test_hold.py", "", '\nLOAD = "Cso SO 0 5f"\n'),
    ]
    for path, old, new in plants:
        assert typed_problems((ROOT / path).read_text(), name=path) == [], path
        assert typed_problems(_planted(path, old, new), name=path), (path, new)
    # forms that are not spec numbers: unit conversions, solver steps, a spec read
    for line in ("x = t * 1e-9", "e = q * 1e12", '"Cl Q 0 {LOAD}"', '".tran 5p 3n"', "y = ramp(DSLEW)",
                 "N = 5", "half = HALF * v", "va = 1 * v", "PS = 0.001"):
        assert typed_problems(line) == [], line


def test_a_new_spec_number_is_looked_for():
    """The scan follows the spec: a value typed in the code that the spec did not hold
    passes, and fails once a spec copy holds it."""
    line = "GUARD = 0.037"
    assert typed_problems(line) == []
    d = load()
    d = {**d, "tolerances": {**d["tolerances"], "guard_frac": 0.037}}
    assert typed_problems(line, d)


# -- what the scan cannot see: the benches' edges, read from the deck they write -----------

def _pwl_points(deck: str, source: str) -> list[tuple[float, float]]:
    line = next(l for l in deck.splitlines() if l.split()[:1] and l.split()[0].lower() == source.lower())
    nums = [float(x) for x in re.search(r"PWL\(([^)]*)\)", line).group(1).split()]
    return list(zip(nums[::2], nums[1::2]))


def deck_edge_problems(deck: str, clock: str, data: str, clk_slew_ns: float, data_slew_ns: float | None = None) -> list[str]:
    """The arc bench's edges against the spec: each CLK and data edge of the deck, its
    20-80 % time (spec [thresholds]) equal to the asked CLK slew and to the spec's input
    transition, to the deck's printed resolution (6 significant digits)."""
    lo, hi = (float(spec(f"thresholds.slew_{k}_pct")) / 100 for k in ("lower", "upper"))
    want = {clock: clk_slew_ns, data: float(spec("clocks.input_transition_ns")) if data_slew_ns is None else data_slew_ns}
    bad = []
    for src, slew in want.items():
        pts = _pwl_points(deck, f"V{src}")
        for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
            if v0 == v1:
                continue
            got = (t1 - t0) * (hi - lo) * 1e9
            # the deck prints times to 6 digits: allow that much and no more
            res = 1e-5 * max(abs(t0), abs(t1)) * 1e9 * 2
            if abs(got - slew) > res:
                bad.append(f"V{src}: an edge of {got * 1e3:.2f} ps (20-80 %), spec {slew * 1e3:.2f} ps")
    return bad


def _arc_module(src: str) -> types.ModuleType:
    """verify/arc.py from a source text (a planted copy), in its package."""
    name = "uvtspcslice.verify._arc_copy"
    mod = types.ModuleType(name)
    mod.__package__ = "uvtspcslice.verify"
    sys.modules[name] = mod              # its dataclasses look their module up
    try:
        exec(compile(src, str(ROOT / "src/uvtspcslice/verify/arc.py"), "exec"), mod.__dict__)
    finally:
        del sys.modules[name]
    return mod


def test_arc_deck_edges_are_the_spec_values(tmp_path):
    cell = get("uts_or2_conv_x1")
    net = tmp_path / "cell.spice"
    net.write_text(f".subckt {cell.name} A B CLK X VDD VSS\n.ends\n")
    path = "src/uvtspcslice/verify/arc.py"
    clk_slew = 0.15
    for src, ok in (((ROOT / path).read_text(), True),
                    (_planted(path, "edges[1] - T / 4 + de,", "edges[1] - T / 4 + 0.06,"), False),
                    (_planted(path, "de = edge(DATA_SLEW)", "de = edge(DATA_SLEW) + 0.001"), False),
                    (_planted(path, "r = edge(slew)", "r = edge(slew) * 1.01"), False)):
        deck, _, _ = _arc_module(src).clk_to_out_deck(cell, net, "tt", clk_slew, 0.005)
        bad = deck_edge_problems(deck, cell.clock, cell.inputs[0], clk_slew)
        assert (bad == []) == ok, bad
