"""The committed Liberty files against the spec, per pin and per header attribute
(verify/libspec.py), the word-line glitch and OpenSTA warning limits, and the record of
spec leaves read (uvtspcslice.spec, uvtspcslice.spec_leaves). Each check has planted
copies beside it: one just past the limit on each side fails, the one just inside
passes; a change in one pin, attribute or figure fails while the rest pass."""
import copy
import re
import subprocess
import sys
from pathlib import Path

import pytest

from uvtspcslice import LIB, REPORTS, ROOT
from uvtspcslice import spec as spec_mod
from uvtspcslice import spec_leaves
from uvtspcslice.benches import macro_bench
from uvtspcslice.benches.block import parse_sta_log
from uvtspcslice.sim import CORNERS
from uvtspcslice.spec import load, spec
from uvtspcslice.verify import libspec, sta

LIBS = [(f"uvtspcslice__{c.liberty}.lib", n) for n, c in CORNERS.items()] + \
       [(f"uvtspcslice_macros__{c.liberty}.lib", n) for n, c in CORNERS.items()]
TYP = f"uvtspcslice__{CORNERS['tt'].liberty}.lib"
MACRO_SS = f"uvtspcslice_macros__{CORNERS['ss'].liberty}.lib"

# The Liberty header's thresholds and process come from [thresholds] and
# [liberty] nom_process, which the spec is being given: until it holds them, the header
# checks run on a spec copy that adds them (a key the spec holds is never replaced).
def spec_copy() -> dict:
    return copy.deepcopy(load())


def text(name: str) -> str:
    return (LIB / name).read_text()


def planted(t: str, cell: str, pin: str | None, attr: str, new: str) -> str:
    """A deliberate test bug: a copy of the Liberty text with `attr` of one pin (or of
    the cell when pin is None, of the header when cell is None) set to `new`; the first
    occurrence inside that group (the tests also write the right value in another form,
    the passing twin)."""
    start = 0
    if cell:
        start = t.index(f"cell ({cell}) {{")
        if pin:
            m = re.compile(rf"(pin|bus) \({re.escape(pin)}\) {{").search(t, start)
            start = m.start()
    m = re.compile(rf"^(\s*{attr} : )([^;]+);", re.M).search(t, start)
    assert m, (cell, pin, attr)
    out = t[:m.start(2)] + new + t[m.end(2):]
    assert out != t or m.group(2) == new
    return out


def _fmt(x: float) -> str:
    return f"{x:.12g}"


def _other_form(x: float) -> str:
    """The same number written otherwise: 1 as 1.0, 0.1 as 0.10."""
    s = _fmt(x)
    return s + ("0" if "." in s else ".0")


# -- max_transition / max_capacitance per pin kind ------------------------------------------

@pytest.mark.parametrize("lib,corner", LIBS)
def test_liberty_pin_limits_are_the_spec_limits(lib, corner):
    assert libspec.pin_limit_problems(text(lib), libspec.kind_of(lib)) == []


# (file, cell, pin, attribute, spec key, drive factor)
PINS = [(TYP, "uts_or2_conv_x1", "A", "max_transition", "limits.max_transition_input_ns", 1),
        # a clocked cell whose chains did not fail at ss: its CLK max_transition is the spec's
        # limit (elsewhere the chain bench's: tests/test_chain.py)
        (f"uvtspcslice__{CORNERS['ss'].liberty}.lib", "uts_dff_conv_x1", "CLK", "max_transition",
         "limits.max_transition_clock_ns", 1),
        (TYP, "uts_and2_dio_x1", "CLK", "max_transition", "limits.max_transition_input_ns", 1),  # domino: CLK is data
        (TYP, "uts_or2_conv_x1", "X", "max_capacitance", "limits.max_capacitance_x1_pf", 1),
        (TYP, "uts_wldrv_x2", "Y", "max_capacitance", "limits.max_capacitance_x1_pf", 2),
        (TYP, "uts_clkbuf_x4", "Y", "max_capacitance", "limits.max_capacitance_x1_pf", 4),
        (MACRO_SS, "uts_dec5to32_conv", "CLK", "max_transition", "macro_limits.max_transition_ns", 1),
        (MACRO_SS, "uts_dec5to32_dio", "A3", "max_transition", "macro_limits.max_transition_ns", 1),
        (MACRO_SS, "uts_dec5to32_dio", "SO", "max_capacitance", "macro_limits.max_capacitance_so_pf", 1),
        (MACRO_SS, "uts_dec5to32_conv", "WL", "max_capacitance", "limits.max_capacitance_macro_wl_pf", 1)]


@pytest.mark.parametrize("lib,cell,pin,attr,key,n", PINS)
def test_one_pin_limit_just_past_either_side_fails(lib, cell, pin, attr, key, n):
    """The pin's limit written just above and just below the spec's value fails, on that
    pin alone; the same value written otherwise (1 as 1.0) passes."""
    t, kind = text(lib), libspec.kind_of(lib)
    want = float(spec(key)) * n
    assert libspec.pin_limit_problems(planted(t, cell, pin, attr, _other_form(want)), kind) == []
    for bad in (want * (1 + 1e-4), want * (1 - 1e-4)):
        got = libspec.pin_limit_problems(planted(t, cell, pin, attr, _fmt(bad)), kind)
        assert len(got) == 1 and got[0].startswith(f"{cell}/{pin}: {attr}") and key in got[0], got


def test_planted_typ_max_transition_1_to_0p4_fails():
    """One input pin's max_transition 1 -> 0.4 (a value the macro Liberty uses)."""
    got = libspec.pin_limit_problems(planted(text(TYP), "uts_and2_conv_x1", "B", "max_transition", "0.4"),
                                     libspec.CELLS)
    assert got == ["uts_and2_conv_x1/B: max_transition 0.4, spec limits.max_transition_input_ns = 1"]


def test_planted_x1_output_max_capacitance_0p1_to_0p4_fails():
    """One x1 output's max_capacitance 0.1 -> 0.4 (the x4 drivers' value)."""
    got = libspec.pin_limit_problems(planted(text(TYP), "uts_or2_conv_x1", "X", "max_capacitance", "0.4"),
                                     libspec.CELLS)
    assert len(got) == 1 and got[0].startswith("uts_or2_conv_x1/X: max_capacitance 0.4"), got


def test_missing_and_misplaced_limits_fail():
    t = text(TYP)
    no_tran = t.replace("      max_transition : 1;\n", "", 1)
    assert len(libspec.pin_limit_problems(no_tran, libspec.CELLS)) == 1
    no_cap = re.sub(r"(cell \(uts_or2_conv_x1\).*?)\n\s*max_capacitance : 0.1;", r"\1", t, count=1, flags=re.S)
    assert [p.split(":")[0] for p in libspec.pin_limit_problems(no_cap, libspec.CELLS)] == ["uts_or2_conv_x1/X"]
    out_tran = planted(t, "uts_or2_conv_x1", "X", "max_capacitance", "0.1;\n      max_transition : 1")
    assert libspec.pin_limit_problems(out_tran, libspec.CELLS) == \
        ["uts_or2_conv_x1/X: an output states max_transition 1 (the spec has no such limit)"]
    m = text(MACRO_SS).replace("pin (SO) {", "pin (SOX) {", 1)
    assert [p.split(":")[0] for p in libspec.pin_limit_problems(m, libspec.MACROS)] == ["uts_dec5to32_conv/SOX"]


# each limit key and the Liberty it governs
LIMIT_KEYS = [("limits.max_transition_input_ns", "uvtspcslice__"),
              ("limits.max_transition_clock_ns", "uvtspcslice__"),
              ("limits.max_capacitance_x1_pf", "uvtspcslice__"),
              ("limits.max_capacitance_macro_wl_pf", "uvtspcslice_macros__"),
              ("macro_limits.max_transition_ns", "uvtspcslice_macros__"),
              ("macro_limits.max_capacitance_so_pf", "uvtspcslice_macros__")]


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("key,prefix", LIMIT_KEYS)
def test_spec_copy_with_one_limit_changed_fails_its_liberty(key, prefix, corner):
    """Each of the six limit keys changed alone (just above, just below) in a spec copy
    no longer agrees with the Liberty it governs, at every corner; the copy with the
    value unchanged agrees."""
    t = text(f"{prefix}{CORNERS[corner].liberty}.lib")
    kind = libspec.kind_of(prefix + "x.lib")
    sec, k = key.split(".")
    assert libspec.pin_limit_problems(t, kind, copy.deepcopy(load())) == []
    # the CLK limit governs only the pins whose chains allow more (the chain bench's limit
    # is lower elsewhere, and at ss it is the margin times the grid's 1.25 ns, 1 ns: a
    # higher spec limit changes nothing there): at ss just below; at tt and ff every
    # clocked cell's chain limit is lower, so there the key goes below the lowest (0.1 ns)
    factors = (1 + 1e-4, 1 - 1e-4)
    if key == "limits.max_transition_clock_ns":
        factors = (1 - 1e-4,) if corner == "ss" else (0.1 / float(load()[sec][k]),)
    for f in factors:
        d = copy.deepcopy(load())
        d[sec][k] = d[sec][k] * f
        got = libspec.pin_limit_problems(t, kind, d)
        assert got and all(key in p for p in got), got


# -- the library header ----------------------------------------------------------------------

@pytest.mark.parametrize("lib,corner", LIBS)
def test_liberty_header_is_the_spec(lib, corner):
    assert libspec.header_problems(text(lib), corner, libspec.kind_of(lib), spec_copy()) == []


def test_header_attributes_the_spec_has_no_value_for_are_alike():
    texts = {lib: text(lib) for lib, _ in LIBS}
    assert libspec.header_alike_problems(texts) == []
    texts[TYP] = planted(texts[TYP], None, None, "default_input_pin_cap", "0.003")
    got = libspec.header_alike_problems(texts)
    assert len(got) == 1 and "default_input_pin_cap" in got[0], got


def _header_attrs(lib, corner):
    want = libspec.header_want(corner, libspec.kind_of(lib), spec_copy())
    return [(lib, corner, a) for a, (_, v) in want.items()]


HEADER_CASES = _header_attrs(TYP, "tt") + _header_attrs(MACRO_SS, "ss")


@pytest.mark.parametrize("lib,corner,attr", HEADER_CASES)
def test_one_header_attribute_changed_fails(lib, corner, attr):
    """Every header attribute the spec gives, changed alone (a number just above and
    just below, a name to another), fails on that attribute alone; a number written
    otherwise (50 as 50.0) passes."""
    t, kind = text(lib), libspec.kind_of(lib)
    d = spec_copy()
    src, v = libspec.header_want(corner, kind, d)[attr]
    if isinstance(v, float):
        assert libspec.header_problems(planted(t, None, None, attr, _other_form(v)), corner, kind, d) == []
        bads = [_fmt(v + max(abs(v), 1) * 1e-4), _fmt(v - max(abs(v), 1) * 1e-4)]
    else:
        bads = [v + "x", "1ps" if v == "1ns" else "other"]
    for bad in bads:
        got = libspec.header_problems(planted(t, None, None, attr, bad), corner, kind, d)
        assert len(got) == 1 and got[0].startswith(f"header: {attr} {bad}"), got


def test_planted_slew_lower_threshold_20_to_10_fails():
    got = libspec.header_problems(planted(text(TYP), None, None, "slew_lower_threshold_pct_rise", "10"), "tt",
                                  libspec.CELLS, spec_copy())
    assert got == ["header: slew_lower_threshold_pct_rise 10, spec: thresholds.slew_lower_pct = 20"]


@pytest.mark.parametrize("lib,corner", [(TYP, "tt"), (MACRO_SS, "ss")])
def test_planted_nom_process_1_to_3_fails(lib, corner):
    kind = libspec.kind_of(lib)
    got = libspec.header_problems(planted(text(lib), None, None, "nom_process", "3"), corner, kind, spec_copy())
    assert got == ["header: nom_process 3, spec: liberty.nom_process = 1"]
    got = libspec.header_problems(planted(text(lib), None, None, "process", "3"), corner, kind, spec_copy())
    assert got == ["operating_conditions: process 3, spec: liberty.nom_process = 1"]


@pytest.mark.parametrize("what", ["temperature", "voltage"])
def test_operating_conditions_changed_fail(what):
    t = text(TYP)
    i = t.index("operating_conditions (")
    bad = t[:i] + re.sub(rf"{what} : ([^;]+);", lambda m: f"{what} : {float(m.group(1)) + 1:g};", t[i:], count=1)
    got = libspec.header_problems(bad, "tt", libspec.CELLS, spec_copy())
    assert len(got) == 1 and got[0].startswith(f"operating_conditions: {what}"), got


@pytest.mark.parametrize("key", ["thresholds.delay_pct", "thresholds.slew_lower_pct", "thresholds.slew_upper_pct",
                                 "liberty.nom_process"])
@pytest.mark.parametrize("lib,corner", LIBS)
def test_spec_copy_with_a_header_value_changed_fails(lib, corner, key):
    sec, k = key.split(".")
    for f in (1.01, 0.99):
        d = spec_copy()
        d[sec][k] = d[sec][k] * f
        got = libspec.header_problems(text(lib), corner, libspec.kind_of(lib), d)
        assert got and all(key in p for p in got), got


def test_header_units_and_unknown_attributes_fail():
    t, d = text(TYP), spec_copy()
    prob = lambda x: libspec.header_problems(x, "tt", libspec.CELLS, d)
    assert prob(t.replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);")) == \
        ["header: capacitive_load_unit ['1', 'ff'], the spec's capacitances are in pF (['1', 'pf'])"]
    assert prob(t.replace("  nom_process : 1;\n", "  nom_process : 1;\n  default_wire_load : small;\n")) == \
        ["header: default_wire_load small: an attribute the spec has no value for"]
    assert prob(t.replace("  slew_upper_threshold_pct_fall : 80;\n", "")) == \
        ["header: no slew_upper_threshold_pct_fall (spec: thresholds.slew_upper_pct = 80.0)"]
    assert prob(t.replace("    voltage : 1.2;\n  }", "    voltage : 1.2;\n    tree_type : balanced_tree;\n  }")) == \
        ["operating_conditions: tree_type balanced_tree: an attribute the spec has no value for"]
    assert libspec.header_problems(t, "ss", libspec.CELLS, d)          # the wrong corner altogether


# -- table indices: planted copies (tests/test_spec.py checks every committed file) ----------

def test_planted_template_index_fails_for_each_template():
    t = text(TYP)
    for tmpl in ("DELAY_5x5", "POWER_5x5", "PASSIVE_5", "CONSTRAINT_3x3"):
        i = t.index(f"({tmpl}) {{")
        bad = t[:i] + t[i:].replace('index_1 ("0.01,', 'index_1 ("0.011,', 1)
        got = libspec.index_problems(bad, libspec.CELLS)
        assert len(got) == 1 and got[0].startswith(f"template {tmpl}: index_1"), (tmpl, got)
    m = text(MACRO_SS)
    bad = m.replace('    index_2 ("0.01, 0.025, 0.05");\n  }', '    index_2 ("0.01, 0.025, 0.06");\n  }', 1)
    assert bad != m
    got = libspec.index_problems(bad, libspec.MACROS)
    assert got and got[0].startswith("template MDELAY: index_2"), got


def test_planted_table_index_fails_on_that_table():
    t = text(TYP)
    i = t.index("cell (uts_wldrv_x2) {")
    unscaled = t[:i] + t[i:].replace('index_2 ("0.002, 0.008, 0.024, 0.07, 0.2")',
                                     'index_2 ("0.001, 0.004, 0.012, 0.035, 0.1")', 1)
    got = libspec.index_problems(unscaled, libspec.CELLS)
    assert len(got) == 1 and got[0].startswith("cell(uts_wldrv_x2)/pin(Y)/timing()/cell_rise(DELAY_5x5): index_2"), got
    i = t.index("cell (uts_or2_conv_x1) {")
    short = t[:i] + re.sub(r'values \( \\\n\s*"[^"]*", \\\n', "values ( \\\n", t[i:], count=1)
    got = libspec.index_problems(short, libspec.CELLS)
    assert got == ["cell(uts_or2_conv_x1)/pin(A)/timing()/rise_constraint(CONSTRAINT_3x3): values [2, 3], "
                   "the template's indices [3, 3]"], got
    d = copy.deepcopy(load())
    d["characterization"]["loads_pf"] = d["characterization"]["loads_pf"][:-1] + [0.12]
    assert libspec.index_problems(t, libspec.CELLS, d)
    d = copy.deepcopy(load())
    d["macro_characterization"]["slews_ns"] = [0.05, 0.15, 0.4]
    assert libspec.index_problems(text(MACRO_SS), libspec.MACROS, d)


# -- the word-line glitch: tolerances.wl_glitch_frac ------------------------------------------

def _reported_glitches() -> dict[tuple[str, str], float]:
    """The full bench's glitches as reports/macro.md gives them (mV -> V), the higher of
    its two vector sets, for every (macro, corner) of the spec's full bench."""
    from uvtspcslice import macro_report
    from uvtspcslice.macro_views import MACROS
    out = macro_report.reported_glitches((REPORTS / "macro.md").read_text())
    want = {(ms.name, c) for ms in MACROS for c in macro_report.bench_corners()}
    assert set(out) == want, (sorted(out), sorted(want))
    return out


def test_reported_glitches_read_the_higher_set():
    from uvtspcslice import macro_report
    head = "| " + " | ".join(macro_report.TABLE_HEAD) + " |"
    row = lambda o, r: f"| uts_dec5to32_x | 1 x 1 | 1 | 0 | match | ss | 1/1 | 1/1 | 1 / 1 | 1 | 1 | {o} | {r} | 1 |"
    assert macro_report.reported_glitches(head + "\n" + row(20, 90)) == {("uts_dec5to32_x", "ss"): pytest.approx(0.09)}
    assert macro_report.reported_glitches(head + "\n" + row(90, 20)) == {("uts_dec5to32_x", "ss"): pytest.approx(0.09)}


def test_glitch_limit_just_past_fails_at_the_limit_passes():
    for corner, c in CORNERS.items():
        lim = spec("tolerances.wl_glitch_frac") * c.vdd
        assert macro_bench.glitch_limit(corner) == pytest.approx(lim, rel=1e-12)
        assert macro_bench.glitch_problem("m", corner, lim) is None
        assert macro_bench.glitch_problem("m", corner, lim * (1 - 1e-6)) is None
        p = macro_bench.glitch_problem("m", corner, lim * (1 + 1e-6))
        assert p and "tolerances.wl_glitch_frac" in p
        assert macro_bench.glitch_problem("m", corner, float("nan"))         # not measured


def test_glitch_verdicts_are_the_unmet_rows():
    """The full bench's figures (reports/macro.md): the glitches over the limit are
    exactly the rows reports/unmet.md lists (none, when every one is within)."""
    listed = macro_bench.listed_glitches((REPORTS / "unmet.md").read_text())
    assert macro_bench.glitch_verdict_problems(_reported_glitches(), listed) == []


def test_planted_glitch_cases_fail():
    """Planted on the reported figures, one (macro, corner) at a time, each term of the
    verdict: a figure just over the limit without its row fails (add the row), at the
    limit passes; a listed figure just within the limit fails (remove the row), just
    over passes; the limit raised in a spec copy makes every listed row stale."""
    g = _reported_glitches()
    listed = {k for k, v in g.items() if macro_bench.glitch_problem(*k, v)}
    assert macro_bench.glitch_verdict_problems(g, listed) == []
    for k in sorted(g):
        lim = macro_bench.glitch_limit(k[1])
        others = {**{j: min(v, macro_bench.glitch_limit(j[1])) for j, v in g.items()}, k: lim * (1 + 1e-6)}
        got = macro_bench.glitch_verdict_problems(others, set())
        assert len(got) == 1 and got[0].startswith(f"{k[0]} {k[1]}") and "add the row" in got[0], got
        assert macro_bench.glitch_verdict_problems(others, {k}) == []
        within = {**others, k: lim}
        assert macro_bench.glitch_verdict_problems(within, set()) == []
        got = macro_bench.glitch_verdict_problems(within, {k})
        assert len(got) == 1 and "remove the row" in got[0], got
    over = {k: macro_bench.glitch_limit(k[1]) * 1.2 for k in g}
    d = copy.deepcopy(load())
    d["tolerances"]["wl_glitch_frac"] = 0.50
    got = macro_bench.glitch_verdict_problems(over, set(over), d)
    assert len(got) == len(over) and all("remove the row" in p for p in got), got


def test_reduced_set_judges_only_figures_over_the_limit():
    """The reduced vector set (CI): a glitch it finds over the limit must be listed; a
    listed one it finds within says nothing of the full set the row reports."""
    g = {k: min(v, macro_bench.glitch_limit(k[1])) for k, v in _reported_glitches().items()}
    j, k = sorted(g)[:2]
    within = {**g, j: macro_bench.glitch_limit(j[1]) * 0.5}
    assert macro_bench.glitch_verdict_problems(within, {j}, judge_listed=False) == []
    assert macro_bench.glitch_verdict_problems(within, {j})
    over = {**g, k: macro_bench.glitch_limit(k[1]) * (1 + 1e-6)}
    assert len(macro_bench.glitch_verdict_problems(over, {j}, judge_listed=False)) == 1
    assert macro_bench.glitch_verdict_problems(over, {j, k}, judge_listed=False) == []


def test_make_bench_judges_the_glitches_against_the_unmet_list():
    """macro_report.glitch_problems (the exit code of `make bench`) over both vector
    sets, on the reported figures held within the limit and a list without glitch rows:
    agreeing; with a row for a figure within the limit, failing; with the random set's
    figure alone just over the limit and no row, failing, and with its row, agreeing."""
    from uvtspcslice import macro_report
    from uvtspcslice.macro_views import MACROS
    res = {}
    for (m, c), v in _reported_glitches().items():
        r = res.setdefault(m, {"bench": {}, "random": {}})
        r["bench"][c] = {"glitch": min(v, macro_bench.glitch_limit(c))}
        r["random"][c] = {"glitch": min(v, macro_bench.glitch_limit(c)) / 2}
    head = "| figure | target | measured now | bench | why |\n|---|---|---|---|---|\n"
    assert macro_report.glitch_problems(res, head) == []
    m, c = MACROS[-1].name, "ss"
    row = head + f"| unselected word-line glitch, {m}, {c} | x | x | `make bench` | x |\n"
    got = macro_report.glitch_problems(res, row)
    assert len(got) == 1 and got[0].startswith(f"{m} {c}") and "remove the row" in got[0], got
    res[m]["random"][c] = {"glitch": macro_bench.glitch_limit(c) * (1 + 1e-6)}
    got = macro_report.glitch_problems(res, head)
    assert len(got) == 1 and got[0].startswith(f"{m} {c}") and "add the row" in got[0], got
    assert macro_report.glitch_problems(res, row) == []


def test_listed_glitches_reads_the_rows():
    head = "| figure | target | measured now | bench | why |\n|---|---|---|---|---|\n"
    row = "| unselected word-line glitch, uts_x, ss | <= 10 % VDD | 1 mV | `make bench` | open |\n"
    other = "| full macro set in CI | all | some | `make bench` | time |\n"
    assert macro_bench.listed_glitches(head + row + other) == {("uts_x", "ss")}
    assert macro_bench.listed_glitches(head + other) == set()


# -- OpenSTA warnings: tolerances.sta_warnings_max --------------------------------------------

FIX = ROOT / "tests" / "fixtures"
CELLS = [("uts_or2_conv_x1", "X"), ("uts_dff_conv_x1", "Q")]


def _limit(n: int) -> dict:
    d = copy.deepcopy(load())
    d["tolerances"]["sta_warnings_max"] = n
    return d


def test_sta_warnings_over_the_limit_fail_at_the_limit_pass():
    """Real logs: the planted related_pin fault gives two warnings (fails with the spec's
    limit and with a limit of 1, passes the warning count with a limit of 2); the block's
    tight-clock run one (fails at 0, passes at 1); the clean logs none."""
    bad = (FIX / "sta_cells_typ_badpin.log").read_text()
    assert [p.split(":")[0] for p in sta.parse_report(bad, CELLS)[0]] == ["Warning 1294", "Warning 1216",
                                                                          "uts_or2_conv_x1"]
    assert [p.split(":")[0] for p in sta.parse_report(bad, CELLS, data=_limit(1))[0]] == \
        ["Warning 1294", "Warning 1216", "uts_or2_conv_x1"]
    assert sta.parse_report(bad, CELLS, data=_limit(2))[0] == ["uts_or2_conv_x1: no timed path through the cell"]
    assert sta.warning_problems(bad, _limit(1)) and sta.warning_problems(bad, _limit(2)) == []
    clean = (FIX / "sta_cells_typ.log").read_text()
    assert sta.parse_report(clean, CELLS, data=_limit(0))[0] == []
    tight = (FIX / "block_sta_tt_tight.log").read_text()
    assert parse_sta_log(tight)["problems"] == parse_sta_log(tight, _limit(0))["problems"] == \
        ["Warning 366: tight.sdc line 82, port 'NOPE' not found."]
    assert parse_sta_log(tight, _limit(1))["problems"] == []
    assert parse_sta_log((FIX / "block_sta_tt.log").read_text(), _limit(0))["problems"] == []


# -- spec leaves read (uvtspcslice.spec records, uvtspcslice.spec_leaves judges) ---------------

def _reads_in_child(tmp_path: Path, code: str) -> set[str]:
    """The leaves a fresh Python process reading the spec records in the file it is given."""
    f = tmp_path / "reads.txt"
    f.write_text("")
    env = {**__import__("os").environ, spec_mod.READS_ENV: str(f)}
    r = subprocess.run([sys.executable, "-c", code], env=env, capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr[-2000:]
    return set(f.read_text().split())


def test_leaf_reads_are_recorded_in_child_processes(tmp_path):
    got = _reads_in_child(tmp_path, "from uvtspcslice.spec import spec, load, lookup\n"
                                    "spec('tolerances.tie_level_v'); lookup(load(), 'hold.corner')\n"
                                    "s = spec('sdc.block'); s['load_pf']; s.get('design'); s.get('nokey')\n"
                                    "'period_key' in s\n")
    assert got == {"tolerances.tie_level_v", "hold.corner", "sdc.block.load_pf", "sdc.block.design"}


def test_a_table_taken_whole_marks_no_leaf(tmp_path):
    """A table read whole to be hashed (macro_views.input_hash, charlib.spec_values),
    iterated or copied marks none of its leaves."""
    got = _reads_in_child(tmp_path, "import copy, hashlib\nfrom uvtspcslice.spec import spec, load\n"
                                    "hashlib.sha256(repr([(k, spec(k)) for k in ('macro_limits', 'corners.tt')])"
                                    ".encode())\n"
                                    "list(load()['limits'].items()); copy.deepcopy(load()); str(load())\n")
    assert got == set()


def test_the_spec_prints_as_the_plain_table():
    """Stored results are keyed by the repr of spec values: the recording tables print
    exactly as tomllib's."""
    import tomllib
    plain = tomllib.loads(spec_mod.SPEC_FILE.read_text())
    assert repr(load()) == repr(plain) and load() == plain


def test_glitch_and_sta_limits_are_read_by_their_verdicts(tmp_path):
    """tolerances.wl_glitch_frac and sta_warnings_max were leaves nothing read: their
    verdicts read them now."""
    got = _reads_in_child(tmp_path, "from uvtspcslice.benches import macro_bench\n"
                                    "from uvtspcslice.verify import sta\n"
                                    "macro_bench.glitch_problem('m', 'ss', 0.0); sta.warning_problems('')\n")
    assert {"tolerances.wl_glitch_frac", "tolerances.sta_warnings_max"} <= got
    d = load()
    without = got - {"tolerances.wl_glitch_frac", "tolerances.sta_warnings_max"}
    assert {"tolerances.wl_glitch_frac", "tolerances.sta_warnings_max"} <= set(spec_leaves.unread_leaves(d, without))


def test_a_new_leaf_no_code_reads_fails():
    """A spec copy with one leaf more than the code reads: that leaf alone is unread;
    read, it passes."""
    d = copy.deepcopy(load())
    every = set(spec_mod.leaves(d))
    assert spec_leaves.unread_leaves(d, every) == []
    d["tolerances"]["new_limit_frac"] = 0.5
    assert spec_leaves.unread_leaves(d, every) == ["tolerances.new_limit_frac"]
    assert spec_leaves.unread_leaves(d, every | {"tolerances.new_limit_frac"}) == []
    d["new_section"] = {"sub": {"x_ns": 1.0}}
    assert spec_leaves.unread_leaves(d, every) == ["new_section.sub.x_ns", "tolerances.new_limit_frac"]


def test_the_plugin_fails_a_full_session_on_an_unread_leaf(tmp_path, monkeypatch):
    """The plugin's hooks on a session of one test file that ran whole: a spec copy with
    a leaf no process read fails it; with that leaf read by a child process (its line in
    the reads file) it passes; the same session with a test deselected is not judged."""
    from types import SimpleNamespace
    (tmp_path / "test_a.py").write_text("")
    monkeypatch.setattr(spec_leaves, "TESTS", tmp_path)
    reads = tmp_path / "reads.txt"
    d = copy.deepcopy(load())
    d["tolerances"]["new_limit_frac"] = 0.5
    monkeypatch.setattr(spec_leaves, "spec_data", lambda: d)

    def session(deselected=0):
        monkeypatch.setattr(spec_leaves, "_state", {"file": reads, "deselected": deselected, "reported": set(),
                                                    "collected": set(), "files": set(), "verdict": None})
        item = SimpleNamespace(nodeid="test_a.py::test_x", path=tmp_path / "test_a.py")
        s = SimpleNamespace(items=[item], config=SimpleNamespace(args=[str(tmp_path)]), exitstatus=0)
        spec_leaves.pytest_collection_finish(s)
        spec_leaves.pytest_runtest_logreport(SimpleNamespace(nodeid=item.nodeid))
        spec_leaves.pytest_sessionfinish(s, 0)
        return s.exitstatus, spec_leaves._state["verdict"]

    every = "\n".join(spec_mod.leaves(load())) + "\n"
    reads.write_text(every)
    status, verdict = session()
    assert status == 1 and verdict.endswith("\n  tolerances.new_limit_frac"), verdict
    reads.write_text(every + "tolerances.new_limit_frac\n")
    assert session() == (0, f"spec leaves: all {len(spec_mod.leaves(d))} read during the suite")
    reads.write_text(every)
    assert session(deselected=1) == (0, "spec leaves: not judged (not a full run: 1 tests deselected)")


def test_only_a_full_run_is_judged():
    files = {Path("/t/test_a.py"), Path("/t/test_b.py")}
    ids = {"test_a.py::x", "test_b.py::y"}
    assert spec_leaves.full_run(files, files, ["tests"], 0, ids, ids) is None
    assert spec_leaves.full_run(files, files, [], 0, ids, ids) is None
    assert "not collected" in spec_leaves.full_run(files, {Path("/t/test_a.py")}, ["tests/test_a.py"], 0,
                                                   {"test_a.py::x"}, {"test_a.py::x"})
    assert "named" in spec_leaves.full_run(files, files, ["tests/test_a.py::x", "tests"], 0, ids, ids)
    assert "deselected" in spec_leaves.full_run(files, files, ["tests"], 1, ids, ids)        # -k, -m, --lf
    assert "did not run" in spec_leaves.full_run(files, files, ["tests"], 0, ids, {"test_a.py::x"})   # -x
    assert "no tests" in spec_leaves.full_run(set(), set(), ["tests"], 0, set(), set())


def test_this_session_records_reads():
    """The plugin is active: it named a file for child processes and this process's
    reads are recorded."""
    assert spec_mod.READS_ENV in __import__("os").environ
    spec("runs.reltol")
    assert "runs.reltol" in spec_leaves.read_keys(None)


# -- what the benches write and how they judge: the spec's values ------------------------------

class _Deck(Exception):
    pass


def _capture(monkeypatch, module) -> list[str]:
    """Replace module.run_deck by one that keeps the deck and stops the bench."""
    decks: list[str] = []

    def keep(deck, run_dir, name="bench", meas_may_fail=False):
        decks.append(deck)
        raise _Deck()
    monkeypatch.setattr(module, "run_deck", keep)
    return decks


def _pwl(deck: str, source: str) -> list[tuple[float, float]]:
    m = re.search(rf"^{source} \S+ 0 PWL\(([^)]*)\)", deck, re.M)
    assert m, source
    v = [float(x) for x in m.group(1).split()]
    return list(zip(v[::2], v[1::2]))


def _edges(points: list[tuple[float, float]]) -> list[tuple[float, float, float]]:
    """(start, duration, direction) of every ramp of a PWL."""
    return [(t0, t1 - t0, 1.0 if v1 > v0 else -1.0)
            for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]


def _caps(deck: str, prefix: str) -> dict[str, float]:
    return {m.group(1): float(m.group(2)) for m in re.finditer(rf"^({prefix}\S*) \S+ 0 (\S+)$", deck, re.M)}


def _clock_problems(deck: str, period_key: str, source: str = "Vclk") -> list[str]:
    """The clock of a deck: rising edges a period apart, each edge clocks.clock_transition_ns
    long, high for half the period."""
    period, edge = spec(period_key) * 1e-9, spec("clocks.clock_transition_ns") * 1e-9
    e = _edges(_pwl(deck, source))
    rises = [t for t, _, d in e if d > 0]
    bad = [f"clock edge {dt:g} s" for _, dt, _ in e if dt != pytest.approx(edge, rel=1e-6)]
    bad += [f"clock period {b - a:g} s" for a, b in zip(rises, rises[1:]) if b - a != pytest.approx(period, rel=1e-6)]
    bad += [f"clock high {f - r:g} s" for (r, _, d), (f, _, d2) in zip(e, e[1:])
            if d > 0 > d2 and f - r != pytest.approx(period / 2, rel=1e-6)]
    return bad + ([] if len(rises) > 2 else ["fewer than three clock edges"])


@pytest.mark.parametrize("reduced", [False, True])
def test_macro_bench_deck_is_the_spec(tmp_path, monkeypatch, reduced):
    """The deck the macro acceptance bench writes: the word-line and SO loads, the clock
    (period, edges, duty), the data edges, the supply and temperature of the corner, the
    time step and idle time of the vector set."""
    from uvtspcslice.macro import MacroSpec, ports
    ms = MacroSpec(5, "conv")
    net = tmp_path / "m.spice"
    net.write_text(f".subckt {ms.name} " + " ".join(ports(ms)) + "\n.ends\n")
    decks = _capture(monkeypatch, macro_bench)
    vecs = macro_bench.vectors(ms, reduced)
    sfx = "reduced" if reduced else "full"
    idle, tstep = spec(f"macro_bench.idle_{sfx}_ns") * 1e-9, spec(f"macro_bench.tstep_{sfx}_ns") * 1e-9
    with pytest.raises(_Deck):
        macro_bench.run(ms, "ss", tmp_path / "model.v", net, reduced=reduced, run_dir=tmp_path / "run")
    deck = decks[0]
    wl = _caps(deck, "Cw")
    assert len(wl) == ms.words and all(c == pytest.approx(spec("loads.word_line_pf") * 1e-12) for c in wl.values())
    so = _caps(deck, "Cso")
    assert list(so) == ["Cso"] and so["Cso"] == pytest.approx(spec("loads.so_pf") * 1e-12)
    assert _clock_problems(deck, "clocks.macro_period_ns") == []
    for p in ["SI", "SE", "RN"] + ms.flops():
        assert {round(dt * 1e12, 6) for _, dt, _ in _edges(_pwl(deck, f"V{p}"))} <= \
            {round(spec("clocks.input_transition_ns") * 1e3, 6)}, p
    assert f"Vvdd VDD 0 DC {CORNERS['ss'].vdd}" in deck and f".temp {CORNERS['ss'].temp}" in deck
    m = re.search(r"^tran (\S+) (\S+)$", deck, re.M)
    assert float(m.group(1)) == pytest.approx(tstep)
    assert float(m.group(2)) == pytest.approx((len(vecs) + 1) * spec("clocks.macro_period_ns") * 1e-9 + idle + tstep / 2)


def test_function_bench_decks_are_the_spec(tmp_path, monkeypatch):
    """The function bench: a clocked cell at clocks.bench_period_ns with the clock and
    data edges of the spec and loads.clocked_bench_pf on its output; a static driver with
    loads.comb_bench_pf; samples sample_point_frac of the period before each edge."""
    from uvtspcslice.library import get
    from uvtspcslice.verify import function
    decks = _capture(monkeypatch, function)
    for name, check, load_key in (("uts_or2_conv_x1", function.check_clocked, "loads.clocked_bench_pf"),
                                  ("uts_wldrv_x2", function.check_comb, "loads.comb_bench_pf")):
        cs = get(name)
        net = tmp_path / f"{name}.spice"
        net.write_text(f".subckt {name} " + " ".join(cs.pins) + "\n.ends\n")
        with pytest.raises(_Deck):
            check(cs, net, "tt", run_dir=tmp_path / name)
        deck = decks[-1]
        caps = _caps(deck, "Cl_")
        assert caps and all(c == pytest.approx(spec(load_key) * 1e-12) for c in caps.values()), name
        if cs.clock:
            assert _clock_problems(deck, "clocks.bench_period_ns") == [], name
        for p in cs.inputs:
            e = _edges(_pwl(deck, f"V{p}"))
            assert e and {round(dt * 1e12, 6) for _, dt, _ in e} == {round(spec("clocks.input_transition_ns") * 1e3, 6)}
    sch = function.Schedule(function.PERIOD, [{"A": 0}, {"A": 1}], "CLK")
    P, f = spec("clocks.bench_period_ns") * 1e-9, spec("tolerances.sample_point_frac")
    assert [t for _, _, t in sch.samples()] == pytest.approx([P - f * P, 1.5 * P - f * P, 2 * P - f * P,
                                                              2.5 * P - f * P])


def test_arc_and_hold_verdicts_at_their_limits():
    """The arc re-simulation's verdict at tolerances.arc_vs_table_frac (either side of the
    table entry) and the dynamic-node hold's at hold.level_frac of VDD."""
    from uvtspcslice.benches.dn_hold import HoldResult
    from uvtspcslice.verify.arc import ArcResult
    tol = spec("tolerances.arc_vs_table_frac")
    arc = lambda sim: ArcResult("c", "a", 0.1, 0.01, 1.0, sim).ok
    assert arc(1 + tol * (1 - 1e-9)) and arc(1 - tol * (1 - 1e-9))
    assert not arc(1 + tol * (1 + 1e-9)) and not arc(1 - tol * (1 + 1e-9))
    v, lvl, per = CORNERS[spec("hold.corner")].vdd, spec("hold.level_frac"), spec("hold.period_ns")
    hold = lambda x, t_fail=None: HoldResult("c", "ss", 110, per, 0.0, x, t_fail, 200.0, v).ok
    assert hold(lvl * v * (1 - 1e-9)) and not hold(lvl * v * (1 + 1e-9))
    assert hold(0.0, per * (1 + 1e-9)) and not hold(0.0, per)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_spec_copy_with_the_chain_margin_changed_fails_the_clk_limits(corner):
    """chain.margin_frac 1 % lower in a spec copy: every CLK pin whose limit comes from a
    chain (each one at tt and ff; none at ss, where no chain failed and the margin times
    the grid's end is the spec's 1 ns, which a lower margin makes 0.99 ns) is wrong."""
    t = text(f"uvtspcslice__{CORNERS[corner].liberty}.lib")
    d = copy.deepcopy(load())
    d["chain"]["margin_frac"] *= 0.99
    got = libspec.pin_limit_problems(t, libspec.CELLS, d)
    assert got and all("/CLK: max_transition" in p and "chain.margin_frac" in p for p in got), got


@pytest.mark.parametrize("which", ["index_1", "index_2"])
def test_template_index_just_inside_and_just_past_both_sides(which):
    """The template's first index entry moved by half the check's tolerance (1e-9, absolute
    below 1: passes) and by twice it, up and down (fails), on index_1 and index_2."""
    t = text(TYP)
    i = t.index("(DELAY_5x5) {")
    j = t.index(f'{which} ("', i) + len(f'{which} ("')
    k = t.index(",", j)
    x = float(t[j:k])
    tol = 1e-9
    for d, fails in ((tol / 2, False), (-tol / 2, False), (2 * tol, True), (-2 * tol, True)):
        bad = t[:j] + repr(x + d) + t[k:]
        got = libspec.index_problems(bad, libspec.CELLS)
        assert bool(got) == fails and (not fails or got[0].startswith(f"template DELAY_5x5: {which}")), (d, got)
