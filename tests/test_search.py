"""The constraint search (characterize.Search) on verdicts written here, no ngspice: it
ends on the grid point a 9-round bisection of the window finds wherever the verdict is
monotone, in fewer probes; it fails on a point it cannot close and on a window whose
high end fails; the estimate takes the largest of the terms' crossings. And the split
of a bench into parts replays the state each case saw."""
import random

import pytest

from uvtspcslice import characterize as C

WIN = (-0.6, 1.2)


def bisection(x0: float, lo: float = WIN[0], hi: float = WIN[1]) -> float:
    """The former search: 9 rounds of bisection between lo (assumed failing) and hi
    (assumed passing) of a verdict that passes at and above x0."""
    a, b = lo, hi
    for _ in range(9):
        mid = (a + b) / 2
        if mid >= x0:
            b = mid
        else:
            a = mid
    return b


def linear(tables: dict, slopes=(1.0,)):
    """A probe function: point -> passes at and above tables[point]; one margin per
    slope, slope * (x - crossing), the first term crossing at the crossing itself and
    each other term 10 ps below it."""
    calls = []

    def probe(offsets, name):
        calls.append(len(offsets))
        out = {}
        for pt, x in offsets.items():
            c = tables[pt]
            m = [s * (x - c + (0.01 if k else 0.0)) for k, s in enumerate(slopes)]
            out[pt] = (x >= c, m)
        return out
    return probe, calls


def table_points(n_items: int) -> list[tuple]:
    return [(n, i, j) for n in range(n_items) for i in range(3) for j in range(3)]


def crossings(seed: int, n_items: int) -> dict:
    rnd = random.Random(seed)
    out = {}
    for n in range(n_items):
        base, di, dj = rnd.uniform(-0.2, 0.2), rnd.uniform(0.0, 0.15), rnd.uniform(-0.1, 0.1)
        for i in range(3):
            for j in range(3):
                out[(n, i, j)] = base + di * i * i + dj * j + rnd.uniform(-0.01, 0.01)
    return out


@pytest.mark.parametrize("seed", range(6))
def test_search_ends_where_bisection_does_in_fewer_probes(seed):
    tabs = crossings(seed, 4)
    probe, calls = linear(tabs, slopes=(0.5, 2.0))
    s = C.Search(table_points(4), lambda pt: WIN, "test", alike=lambda pt: None if pt[0] == 0 else (0,) + pt[1:])
    found = s.run(probe)
    for pt, c in tabs.items():
        assert found[pt] == bisection(c), (pt, c)
    assert sum(calls) < 9 * len(tabs) * 0.75, sum(calls)


def test_search_on_saturated_and_missing_margins():
    """A margin flat far from the crossing (a glitch level) and none on the failing side
    far away (no output edge): the same grid point as bisection."""
    import math
    tabs = crossings(11, 2)

    def probe(offsets, name):
        out = {}
        for pt, x in offsets.items():
            c = tabs[pt]
            sig = 0.1 - 1.2 / (1 + math.exp((x - c + 0.005) / 0.008))
            push = None if x < c - 0.05 else math.tanh((x - c) / 0.02) * 0.01
            out[pt] = (x >= c, [push, sig])
        return out
    found = C.Search(table_points(2), lambda pt: WIN, "test").run(probe)
    for pt, c in tabs.items():
        assert found[pt] == bisection(c)


def test_grid_offsets_are_the_bisection_midpoints():
    seen = {}
    a, b = WIN
    stack = [(a, b, 0, C.GRID)]
    while stack:
        a, b, ka, kb = stack.pop()
        if kb - ka < 2:
            continue
        km, mid = (ka + kb) // 2, (a + b) / 2
        seen[km] = mid
        stack += [(a, mid, ka, km), (mid, b, km, kb)]
    assert len(seen) == C.GRID - 1
    assert all(C.grid_offset(*WIN, k) == x for k, x in seen.items())
    assert C.grid_offset(*WIN, 0) == WIN[0] and C.grid_offset(*WIN, C.GRID) == WIN[1]


def test_crossing_below_the_window_ends_next_to_its_low_end():
    probe, _ = linear({(0, 0, 0): -5.0})
    found = C.Search([(0, 0, 0)], lambda pt: WIN, "test").run(probe)
    assert found[(0, 0, 0)] == bisection(-5.0) == C.grid_offset(*WIN, 1)


def test_window_whose_high_end_fails_is_an_error():
    probe, _ = linear({(0, 0, 0): 5.0})
    with pytest.raises(RuntimeError, match="fails even at the window's end"):
        C.Search([(0, 0, 0)], lambda pt: WIN, "test").run(probe)


def test_crossing_just_inside_the_window_high_end_is_found():
    c = C.grid_offset(*WIN, C.GRID - 1) + 1e-6          # passes only at the window's end
    probe, _ = linear({(0, 0, 0): c})
    assert C.Search([(0, 0, 0)], lambda pt: WIN, "test").run(probe)[(0, 0, 0)] == WIN[1] == bisection(c)


def test_a_point_not_closed_within_the_probe_limit_is_an_error(monkeypatch):
    """PROBES_MAX probes may close a point; one fewer than it needs fails the search."""
    tabs = {(0, 0, 0): 0.2345}
    probe, calls = linear(tabs)
    C.Search([(0, 0, 0)], lambda pt: WIN, "test").run(probe)
    need = sum(calls)
    monkeypatch.setattr(C, "PROBES_MAX", need)
    probe, _ = linear(tabs)
    assert C.Search([(0, 0, 0)], lambda pt: WIN, "test").run(probe)[(0, 0, 0)] == bisection(0.2345)
    monkeypatch.setattr(C, "PROBES_MAX", need - 1)
    probe, _ = linear(tabs)
    with pytest.raises(RuntimeError, match="not found to one grid step"):
        C.Search([(0, 0, 0)], lambda pt: WIN, "test").run(probe)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_estimate_takes_the_largest_term_crossing(order):
    """Two terms crossing at grid 100 and 140 between bracket ends 60 and 200, in both
    orders: the verdict flips where the last term passes, 140."""
    s = C.Search([(0, 0, 0)], lambda pt: WIN, "test")
    pt = (0, 0, 0)
    roots = [100, 140]
    lo_m = [(60 - roots[k]) * 0.01 for k in order]
    hi_m = [(200 - roots[k]) * 0.01 for k in order]
    s.record(pt, 60, False, lo_m)
    s.record(pt, 200, True, hi_m)
    assert s._estimate(pt) == pytest.approx(140)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_first_step_from_a_pass_goes_to_the_nearer_term_crossing(order):
    """From a passing probe the crossing is where the first term fails (the nearer one,
    40 steps down), not the farther (the term 90 steps down), in both term orders."""
    step = C.Search([(0, 0, 0)], lambda pt: WIN, "t").step((0, 0, 0))
    s = C.Search([(0, 0, 0), (0, 0, 1)], lambda pt: WIN, "test")
    s.done[(0, 0, 0)] = 0.0
    s.slope[(0, 0, 0)] = {0: 1.0, 1: 1.0}
    m = [40 * step, 90 * step]
    s.record((0, 0, 1), 300, True, [m[k] for k in order])
    assert s.offset((0, 0, 1)) == 300 - 40


def test_followers_cost_fewer_probes_than_leaders():
    tabs = crossings(3, 1)
    tabs.update({(1,) + pt[1:]: c + 0.013 for pt, c in tabs.items()})
    probe, _ = linear(tabs)
    s = C.Search(table_points(2), lambda pt: WIN, "test", alike=lambda pt: None if pt[0] == 0 else (0,) + pt[1:])
    found = s.run(probe)
    lead = sum(len(v) for pt, v in s.probes.items() if pt[0] == 0)
    follow = sum(len(v) for pt, v in s.probes.items() if pt[0] == 1)
    assert follow < lead, (lead, follow)
    # a table shifted by a constant: once its first point is done, each point starts
    # within a step or two of its crossing (the results are grid points) and closes in
    # at most four probes, three on average
    rest = [len(v) for pt, v in s.probes.items() if pt[0] == 1 and pt[1:] != (0, 0)]
    assert max(rest) <= 4 and sum(rest) <= 3 * len(rest), rest
    assert all(found[pt] == bisection(c) for pt, c in tabs.items())


# --- a bench cut into parts -----------------------------------------------------------

class _Spec:
    name, inputs, clock, outputs = "dut", ("A", "B"), "CLK", ("X", "Y")


def _bench():
    b = C.Bench.__new__(C.Bench)
    b.spec, b.corner, b.timing, b.ports, b.netlist = _Spec(), None, False, [], None
    b.cases, b._state = [], {}
    return b


def test_a_part_first_sets_what_the_earlier_cases_left():
    """Case 2 sets only Y's load and case 3 only A: a part of case 2 alone first sets
    X's load and both sources as case 1 left them; a part of case 3 alone also sets Y's
    load as case 2 left it; the whole bench sets nothing twice."""
    b = _bench()
    b.add("c1", {"A": [(0, 0)], "B": [(0, 1)]}, {"X": 0.1}, 1.0, [], [])
    b.add("c2", {}, {"Y": 0.2}, 1.0, [], [])
    b.add("c3", {"A": [(0, 1)]}, {}, 1.0, [], [])
    whole = b.control()
    assert sum(l.startswith("alter") for l in whole) == 5
    two = b.control([b.cases[1]])
    assert two.index("alter ClX 0.1p") < two.index("alter ClY 0.2p")
    assert any(l.startswith("alter @VA[pwl] = [ 0n 0 ]") for l in two[:3])
    assert any(l.startswith("alter @VB[pwl] = [ 0n 1 ]") for l in two[:3])
    three = b.control([b.cases[2]])
    assert "alter ClY 0.2p" in three and "alter ClX 0.1p" in three
    assert three.index("alter ClY 0.2p") < three.index("alter @VA[pwl] = [ 0n 1 ]")
    # a part of cases 1 and 3: case 3 gets case 2's Y load before it
    one_three = b.control([b.cases[0], b.cases[2]])
    assert one_three.index("alter ClY 0.2p") > one_three.index("alter ClX 0.1p")


def test_parts_only_while_slots_outnumber_jobs(monkeypatch):
    import multiprocessing
    b = _bench()
    for k in range(16):
        b.add(f"c{k}", {"A": [(0, k)]}, {}, 1.0, [], [])
    running = multiprocessing.Value("i", 8)
    monkeypatch.setattr(C, "_SLOTS", (multiprocessing.Semaphore(8), 8, 4, running))
    assert len(b.parts()) == 1                   # every slot has a job
    running.value = 2
    parts = b.parts()
    assert len(parts) == 4 and [c for p in parts for c in p] == b.cases
    running.value = 1
    assert len(b.parts()) == 4                   # at least 4 cases a part
    monkeypatch.setattr(C, "_SLOTS", None)
    assert b.parts() == [b.cases]


def test_a_bench_split_into_parts_gives_the_unsplit_results_digit_for_digit(monkeypatch, tmp_path):
    """The capacitance bench of uts_or2_conv_x1 at tt (six transients): in one ngspice
    process, then in three parts side by side (the slots outnumbering the one job); every
    result the same to the last digit. (What a part inherits from the cases before it is
    held by test_a_part_first_sets_what_the_earlier_cases_left.)"""
    import multiprocessing
    from uvtspcslice.build import build_cell, gds_path
    from uvtspcslice.library import get
    from uvtspcslice.sim import CORNERS
    from uvtspcslice.verify.extract import extract
    name = "uts_or2_conv_x1"
    build_cell(get(name))
    net = extract(gds_path(name), name)
    ch = C.Char(name, "tt", 0.0, 0.0, [], [], [])
    seen = {}
    real = C.Bench.run

    def keep(self, run_dir, deck):
        seen[deck] = real(self, run_dir, deck)
        seen[deck + ":parts"] = len(self.parts())
        return seen[deck]
    monkeypatch.setattr(C.Bench, "run", keep)
    monkeypatch.setattr(C, "_SLOTS", None)
    C.measure_static(get(name), net, CORNERS["tt"], tmp_path / "whole", ch)
    whole = seen["caps"]
    assert seen["caps:parts"] == 1
    monkeypatch.setattr(C, "_SLOTS", (multiprocessing.Semaphore(3), 3, 2, multiprocessing.Value("i", 1)))
    C.measure_static(get(name), net, CORNERS["tt"], tmp_path / "split", ch)
    assert seen["caps:parts"] == 3
    assert seen["caps"] == whole and len(whole) == 6
    assert len(list((tmp_path / "split").glob("caps.part*"))) == 3
