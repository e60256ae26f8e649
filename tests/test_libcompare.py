"""Liberty entries held to the ones they replace (verify/libcompare.py), the scan for
corrupt delay and transition tables, and the settle check of the delay benches
(characterize.settled / stretched): each limit just inside and just past on each
side, a table or cell missing, a garbled text.

The committed Liberty of every corner against the one before the characterizer of
issue 24 (tests/cases/liberty_f9721f8/): every entry within its tolerance but the
ones listed in tests/cases/liberty_f9721f8/changes.toml, each with its old and new
value and the reason, and no listed change that is not one."""
import re
from pathlib import Path

import pytest

from uvtspcslice import characterize as C
from uvtspcslice.sim import CORNERS
from uvtspcslice.spec import spec
from uvtspcslice.verify import libcompare as L
from uvtspcslice.views import liberty

BASE = Path(__file__).parent / "cases" / "liberty_f9721f8"
V = CORNERS["tt"].vdd          # the levels of the settle-check cases

MINI = """library (x) {
  cell (c) {
    area : 1.0;
    leakage_power () {
      value : 100.0;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (X) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_type : rising_edge;
        cell_rise (T) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        rise_transition (T) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.05, 0.08", "0.06, 0.09");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : setup_rising;
        rise_constraint (S) {
          index_1 ("0.01, 0.1");
          index_2 ("0.01, 0.1");
          values ("0.020, 0.030", "0.040, 0.050");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (P) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", "0.030, 0.040");
        }
      }
    }
  }
}
"""


def _set(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_identical_texts_agree():
    assert L.compare(MINI, MINI) == []


# (old text, kind, old value): each tolerance just inside and just past, up and down
CASES = [
    ('"0.1, 0.2"', "time", 0.1, lambda x: f'"{x:.9g}, 0.2"'),            # 1 ps floor
    ('"0.3, 0.4"', "time", 0.4, lambda x: f'"0.3, {x:.9g}"'),             # 0.5 % of 0.4 ns = 2 ps
    ('"0.020, 0.030"', "constraint", 0.02, lambda x: f'"{x:.9g}, 0.030"'),
    ('"0.010, 0.020"', "energy", 0.01, lambda x: f'"{x:.9g}, 0.020"'),     # 0.1 fJ floor
    ("capacitance : 0.002;", "cap", 0.002, lambda x: f"capacitance : {x:.9g};"),
    ("value : 100.0;", "leakage", 100.0, lambda x: f"value : {x:.9g};"),
]


@pytest.mark.parametrize("old, kind, x, fmt", CASES)
@pytest.mark.parametrize("sign", [1, -1])
def test_each_tolerance_just_inside_and_just_past(old, kind, x, fmt, sign):
    tol = L.tolerance(kind, x)
    assert tol > 0
    inside = _set(MINI, old, fmt(x + sign * tol * 0.98))
    past = _set(MINI, old, fmt(x + sign * tol * 1.02))
    assert L.compare(MINI, inside) == []
    d = L.compare(MINI, past)
    assert len(d) == 1 and d[0].limit == pytest.approx(tol), [str(e) for e in d]


def test_tolerances_are_the_specs():
    assert L.tolerance("time", 0.1) == float(spec("tolerances.regen_time_ns"))
    assert L.tolerance("time", 10.0) == pytest.approx(10.0 * float(spec("tolerances.regen_rel_frac")))
    assert L.tolerance("cap", 1e-6) == float(spec("tolerances.regen_cap_pf"))
    assert L.tolerance("energy", 1e-6) == float(spec("tolerances.regen_energy_pj"))
    assert L.tolerance("constraint", 9.0) == float(spec("tolerances.regen_constraint_ns"))


@pytest.mark.parametrize("old, new", [
    ('index_2 ("0.001, 0.01");\n          values ("0.1', 'index_2 ("0.001, 0.02");\n          values ("0.1'),
    ("area : 1.0;", "area : 1.1;"),
    ('direction : "input";', 'direction : "output";'),
])
def test_any_other_attribute_or_index_must_be_equal(old, new):
    d = L.compare(MINI, _set(MINI, old, new))
    assert d and d[0].limit is None


def test_a_missing_table_or_cell_is_a_difference():
    no_tab = re.sub(r"        rise_transition \(T\) \{.*?\n        \}\n", "", MINI, flags=re.S)
    assert no_tab != MINI
    assert any("rise_transition" in str(d) for d in L.compare(MINI, no_tab))
    two = MINI.replace("library (x) {\n", "library (x) {\n  cell (d) {\n    area : 2.0;\n  }\n", 1)
    assert any("cell(d)" in str(d) for d in L.compare(MINI, two))


@pytest.mark.parametrize("garble", [
    lambda t: t[: len(t) // 2],                                   # cut short
    lambda t: t.replace('"0.1, 0.2"', '"0.1, O.2"'),              # a letter for a digit
    lambda t: "not a library",
])
def test_a_garbled_text_fails(garble):
    with pytest.raises(ValueError):
        L.compare(MINI, garble(MINI))
    with pytest.raises(ValueError):
        L.compare(garble(MINI), MINI)


# --- corrupt tables -------------------------------------------------------------------

def test_clean_tables_pass_the_corrupt_scan():
    assert L.corrupt_tables(MINI) == []


@pytest.mark.parametrize("new, what", [
    ('"0.05, -0.01"', "at or below 0"),           # a negative transition
    ('"0.05, 0.0"', "at or below 0"),             # ... zero
    ('"0.05, 0.0499"', "below 0.05"),             # falls as the load grows
])
def test_corrupt_transition_is_found(new, what):
    bad = _set(MINI, '"0.05, 0.08"', new)
    p = L.corrupt_tables(bad)
    assert len(p) == 1 and what in p[0], p


def test_a_delay_may_be_negative_but_not_fall_with_load():
    assert L.corrupt_tables(_set(MINI, '"0.1, 0.2"', '"-0.07, 0.2"')) == []
    p = L.corrupt_tables(_set(MINI, '"0.1, 0.2"', '"0.1, 0.0999"'))
    assert len(p) == 1 and "cell_rise" in p[0]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_committed_liberty_has_no_corrupt_table(corner):
    p = L.corrupt_tables(liberty.lib_path(corner).read_text())
    assert not p, p[:5]


# --- the settle check of the delay benches -------------------------------------------

GOOD = [0.0, V, 0.0, 0.0, V]          # output levels before edges 1..5 (0 1 0 0 1)


@pytest.mark.parametrize("k", range(5))
@pytest.mark.parametrize("past", [False, True])
def test_settled_just_inside_and_past_at_each_edge(k, past):
    lim = C.SETTLED * V
    vals = list(GOOD)
    off = lim * (1.02 if past else 0.98)
    vals[k] = off if GOOD[k] == 0.0 else V - off
    assert C.settled(vals, V) is (not past)


def _fake(levels):
    """bench_of for stretched(): each point's levels by its stretch k."""
    runs = []

    class B:
        def __init__(self, st):
            self.st = st
            self.cases = [(t, {}, []) for t in levels]

        def run(self, run_dir, name):
            runs.append(name)
            return {t: [1.0] + levels[t](self.st.get(t, 0)) for t, _, _ in self.cases}
    return B, runs


def test_an_unsettled_point_runs_again_with_its_period_doubled(tmp_path):
    levels = {"d0_0": lambda k: GOOD, "d0_4": lambda k: GOOD if k >= 2 else [0.3, V, 0.0, 0.0, V]}
    B, runs = _fake(levels)
    res, st = C.stretched(B, list(levels), tmp_path, "delay", ("cell tt", V))
    assert st == {"d0_4": 2} and runs == ["delay", "delay_x2", "delay_x4"]


def test_a_point_that_never_settles_is_an_error(tmp_path):
    levels = {"d0_4": lambda k: GOOD if k > C.STRETCH_MAX else [0.0, V, 0.0, 0.0, 0.9 * V]}
    B, _ = _fake(levels)
    with pytest.raises(RuntimeError, match="does not settle"):
        C.stretched(B, list(levels), tmp_path, "delay", ("cell tt", V))
    levels = {"d0_4": lambda k: GOOD if k >= C.STRETCH_MAX else [0.0, V, 0.0, 0.0, 0.9 * V]}
    B, _ = _fake(levels)
    assert C.stretched(B, list(levels), tmp_path, "delay", ("cell tt", V))[1] == {"d0_4": C.STRETCH_MAX}


def test_a_missing_output_level_is_an_error(tmp_path):
    levels = {"d0_0": lambda k: [0.0, V, -1e30, 0.0, V]}
    B, _ = _fake(levels)
    with pytest.raises(RuntimeError, match="gave no output level"):
        C.stretched(B, list(levels), tmp_path, "delay", ("cell tt", V))


# --- the committed Liberty against the one it replaced ---------------------------------

def changes() -> dict:
    return L.listed_changes(BASE)


def baseline(corner: str) -> str:
    return L.reference(corner, BASE)


def unlisted(corner: str, text: str) -> tuple[list, list]:
    return L.against_reference(corner, text, BASE)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_committed_liberty_agrees_with_the_one_it_replaced(corner):
    extra, wrong = unlisted(corner, liberty.lib_path(corner).read_text())
    assert not extra, f"{len(extra)} entries past their tolerance and not listed: {[str(d) for d in extra[:5]]}"
    assert not wrong, f"listed in changes.toml but not changed so: {wrong[:5]}"


def test_every_listed_change_gives_its_reason():
    """Issue 24's: a delay point measured again with a longer period; issue 29's: a
    flop's hold that grew (the toggling case), a CLK max_transition from the chains."""
    for (corner, where), (old, new, reason) in changes().items():
        if reason.startswith("issue 29"):
            if "hold" in reason:
                assert "hold_rising" in where and new >= old - L.tolerance("constraint", old), (where, old, new)
            else:
                assert where.endswith("pin(CLK).max_transition") and float(new) <= float(old), (where, old, new)
        else:
            assert "settle" in reason or "corrupt" in reason, (where, reason)


def _first_cell_rise(text: str, cell: str) -> tuple[int, int]:
    """Span of the first number of a cell's first cell_rise table."""
    c = text.index(f"cell ({cell})")
    v = text.index("values", text.index("cell_rise (", c))
    j = text.index('"', v) + 1
    return j, text.index(",", j)


@pytest.mark.parametrize("factor, caught", [(0.98, False), (1.02, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_an_unlisted_change_is_caught(factor, caught, sign):
    """One delay of the committed typical Liberty moved just inside / just past its
    tolerance, up and down."""
    text = liberty.lib_path("tt").read_text()
    j, k = _first_cell_rise(text, "uts_or2_conv_x1")
    old = float(baseline("tt")[slice(*_first_cell_rise(baseline("tt"), "uts_or2_conv_x1"))])
    x = old + sign * factor * L.tolerance("time", old)
    extra, _ = unlisted("tt", text[:j] + f"{x:.9g}" + text[k:])
    assert bool(extra) is caught, [str(d) for d in extra]


def test_a_listed_change_not_made_is_caught():
    """A copy of the slow Liberty with a listed entry put back to its old value."""
    listed = [(w, v) for (c, w), v in changes().items() if c == "ss"]
    assert listed, "no change listed at ss (the corrupt transitions were there)"
    extra, wrong = unlisted("ss", baseline("ss"))
    assert wrong and not extra
