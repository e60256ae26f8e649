"""How long a decoder macro's clock may stop (issue 16): the datasheets' section written by
src/uvtspcslice/macro_hold.py from reports/macro_leakage.json, and the points and records
benches/macro_leakage.py measures them at. Synthetic data (no simulation, no build): each
least taken (the clock levels of a point, a corner's temperatures, every point, the two
macros) on unequal holds in both orders; a missing file, record or figure, and data of
another criterion, each an error naming its fix; the committed datasheets' section equal
to the one written from the committed data."""
from __future__ import annotations

import copy
import json
import math
import os
import subprocess
import sys

import pytest

from uvtspcslice import ROOT, macro_hold as MH
from uvtspcslice.benches import macro_leakage as ML
from uvtspcslice.macro import MacroSpec
from uvtspcslice.sim import CORNERS
from uvtspcslice.spec import load, spec

RUN = {"command": "python -m uvtspcslice macro-leakage", "commit": "0000000", "diff": "",
       "started": "2026-12-21 00:00 UTC"}
MACROS = [MacroSpec(variant=v).name for v in ML.VARIANTS]
SPAN = float(spec("macro_leakage.long_span_ns"))


def _points():
    return MH.hold_points()


def _data(hold=None) -> dict:
    """The data file's content with a record for every macro, point and clock level;
    hold(macro index, point index, clock) -> ns (or None), default: distinct figures."""
    hold = hold or (lambda m, p, ck: 1000.0 * (3 + 7 * p) + 100.0 * (m + 1) + 10.0 * (ck + 1))
    runs = [{"macro": name, "corner": c, "temp": float(t), "clock": ck,
             "hold_ns": hold(m, p, ck), "hold_line": "WL[1] fell"}
            for m, name in enumerate(MACROS) for p, (c, t) in enumerate(_points()) for ck in (0, 1)]
    return {"run": RUN, "long_span_ns": SPAN, "wl_glitch_frac": float(spec("tolerances.wl_glitch_frac")),
            "runs": runs}


def _write(tmp_path, d) -> "Path":
    p = tmp_path / "macro_leakage.json"
    p.write_text(json.dumps(d))
    return p


def _table(lines: list[str]) -> dict:
    """{(corner, temp): [low, high, shorter]} of the section's table."""
    out = {}
    for l in lines:
        c = [x.strip() for x in l.strip().strip("|").split("|")]
        if len(c) == 5 and c[0].split(" ")[0] in CORNERS:
            out[(c[0].split(" ")[0], float(c[1].split(" ")[0]))] = c[2:]
    return out


def _shortest_line(lines: list[str]) -> str:
    return next(l for l in lines if l.startswith("The shortest at each corner: "))


def test_points_are_each_corner_at_the_leakage_temperatures_and_its_own():
    """ss at its own temperature (the hottest of the spec's) and ff at leakage's hottest:
    each corner's worst is measured; the corners are the spec's hold_corners."""
    pts = _points()
    assert [c for c in dict(pts)] == list(spec("macro_leakage.hold_corners"))
    for c in dict(pts):
        temps = [t for k, t in pts if k == c]
        assert temps == sorted(temps) and len(set(temps)) == len(temps)
        assert float(spec(f"corners.{c}.temp_c")) in temps
        assert {float(t) for t in spec("leakage.temps_c")} <= set(temps)
        assert max(temps) == max([float(spec(f"corners.{c}.temp_c"))] + [float(t) for t in spec("leakage.temps_c")])


def test_hold_corners_must_be_spec_corners():
    d = copy.deepcopy(load())
    d["macro_leakage"]["hold_corners"] = [spec("macro_leakage.corner"), "xx"]
    with pytest.raises(ValueError, match=r"\['xx'\] are not corners of the spec"):
        MH.hold_corners(d)
    d["macro_leakage"]["hold_corners"] = [c for c in CORNERS if c != spec("macro_leakage.corner")]
    with pytest.raises(ValueError, match="macro_leakage.corner"):
        MH.hold_corners(d)


def test_section_from_synthetic_data(tmp_path):
    """Every point's row (low, high, the shorter), each figure rounded down to 0.1 us, the
    corner's own temperature marked, what a block must do past the limit, and the run."""
    d = _data()
    lines = MH.section_lines(d, MACROS[1], path=_write(tmp_path, d))
    assert lines[0] == MH.HEADING
    rows = _table(lines)
    assert set(rows) == {(c, float(t)) for c, t in _points()}
    for p, (c, t) in enumerate(_points()):
        lo = 1000.0 * (3 + 7 * p) + 200 + 10
        hi = lo + 10
        assert rows[(c, float(t))] == [MH.fmt(lo, SPAN), MH.fmt(hi, SPAN), MH.fmt(lo, SPAN)]
        assert MH.fmt(lo, SPAN) == f"{3 + 7 * p}.2 us"
    text = "\n".join(lines)
    for c in CORNERS:
        own = float(spec(f"corners.{c}.temp_c"))
        assert f"| {own:g} C (the corner's) |" in next(l for l in lines if l.startswith(f"| {c} ") and f"| {own:g} C" in l)
    assert "reset" in text and "full clock cycle" in text and "where no word line is read" in text
    assert lines[-1] == "Run: `python -m uvtspcslice macro-leakage` (the hold times, reports/macro_leakage.json), " \
                        "commit 0000000, 2026-12-21 00:00 UTC."


def test_fmt_rounds_down_and_states_a_hold_longer_than_the_run():
    assert MH.fmt(2099.9, SPAN) == "2.0 us"
    assert MH.fmt(2100.0, SPAN) == "2.1 us"
    assert MH.fmt(999.9, SPAN) == "999 ns"
    assert MH.fmt(None, SPAN) == f"> {SPAN / 1000:g} us"


@pytest.mark.parametrize("order", [0, 1])
def test_clock_levels_both_orders_the_shorter_is_stated(tmp_path, order):
    """At every point one level holds 2 us and the other 50 us, low the shorter at some
    points and high at the others, in both assignments: the shorter column and the
    corner's shortest name the 2 us level."""
    short, long_ = 2000.0, 50000.0
    d = _data(lambda m, p, ck: short if (ck + p + order) % 2 == 0 else long_ + 1000.0 * p)
    lines = MH.section_lines(d, MACROS[0], path=_write(tmp_path, d))
    for p, key in enumerate((c, float(t)) for c, t in _points()):
        lo, hi, shorter = _table(lines)[key]
        assert shorter == MH.fmt(short, SPAN), (key, lo, hi, shorter)
        assert (lo == shorter) == ((p + order) % 2 == 0)
    s = _shortest_line(lines)
    for c in dict(_points()):
        assert f"{c} {MH.fmt(short, SPAN)} (" in s, s


@pytest.mark.parametrize("order", [0, 1])
def test_temperatures_both_orders_each_corner_states_its_shortest(tmp_path, order):
    """A corner's temperatures hold 1.5, 20 and 300-odd us (hotter shorter, or the other
    way round): the corner's shortest is the 1.5 us one, with its temperature and level."""
    pts = _points()

    def hold(m, p, ck):
        c, t = pts[p]
        temps = [x for k, x in pts if k == c]
        i = temps.index(t) if order else len(temps) - 1 - temps.index(t)
        return [1500.0, 20000.0, 280000.0, 290000.0][i] + 100.0 * (1 - ck)
    d = _data(hold)
    s = _shortest_line(MH.section_lines(d, MACROS[0], path=_write(tmp_path, d)))
    for c in dict(pts):
        temps = [x for k, x in pts if k == c]
        t = temps[0] if order else temps[-1]
        assert f"{c} 1.5 us ({t:g} C, clock stopped high)" in s, s
    assert s.endswith("The shortest of all: 1.5 us ("
                      f"{pts[0][0]}, {(pts[0][1] if order else [x for k, x in pts if k == pts[0][0]][-1]):g} C, "
                      "clock stopped high).")


@pytest.mark.parametrize("order", [0, 1])
def test_least_both_orders_and_a_hold_longer_than_the_run(order):
    items = {"a": 4000.0, "b": 900.0, "c": None}
    if order:
        items = dict(reversed(list(items.items())))
    assert MH.least(items) == ("b", 900.0)
    assert MH.least({"x": None, "y": 5.0}) == ("y", 5.0)
    assert MH.least({"x": None, "y": None})[1] is None


def _runs(hold) -> list:
    return [ML.Run(m, c, float(t), ck, hold_ns=hold(m, c, t, ck), hold_line="WL[3] fell")
            for m in MACROS for c, t in _points() for ck in ML.CLOCK_LEVELS]


@pytest.mark.parametrize("order", [0, 1])
def test_report_both_orders_the_shorter_macro_at_each_corner(order):
    """reports/macro_leakage.md's hold section: at each corner the shortest over both
    macros, the diode-stacked one the shorter in one assignment, the conventional in the
    other."""
    short = MACROS[order]
    lines = ML.hold_lines(_runs(lambda m, c, t, ck: 3100.0 if (m == short and ck == 1 and t == max(
        x for k, x in _points() if k == c)) else 90000.0 + 10 * ck))
    for c in dict(_points()):
        l = next(x for x in lines if x.startswith(f"* shortest at {c}:"))
        assert l.startswith(f"* shortest at {c}: 3.1 us (WL[3] fell), {short},"), l


def test_report_fails_on_a_missing_hold():
    runs = _runs(lambda m, c, t, ck: 5000.0)
    with pytest.raises(RuntimeError, match="no hold time for .*make macro-leakage"):
        ML.hold_lines(runs[1:])


def test_missing_file_record_or_figure_fails_with_its_fix(tmp_path):
    with pytest.raises(MH.HoldDataError, match="missing.*make macro-leakage"):
        MH.load_data(tmp_path / "none.json")
    p = tmp_path / "old.json"
    p.write_text(json.dumps([{"macro": MACROS[0]}]))          # the records of the bench before
    with pytest.raises(MH.HoldDataError, match="no run, long_span_ns, wl_glitch_frac, runs.*make macro-leakage"):
        MH.load_data(p)
    p.write_text("{")
    with pytest.raises(MH.HoldDataError, match="not JSON"):
        MH.load_data(p)
    d = _data()
    ok = MH.section_lines(d, MACROS[0])
    assert ok
    c, t = _points()[-1]
    lost = copy.deepcopy(d)
    lost["runs"] = [r for r in lost["runs"] if not (r["macro"] == MACROS[0] and r["corner"] == c
                                                     and r["temp"] == t and r["clock"] == 1)]
    with pytest.raises(MH.HoldDataError, match=f"{MACROS[0]} at {c}, {t:g} C, clock stopped high: no record.*"
                                               "make macro-leakage"):
        MH.section_lines(lost, MACROS[0])
    assert MH.section_lines(lost, MACROS[1])                   # the other macro's figures are all there
    for bad, what in ((math.nan, "not a positive number"), (0.0, "not a positive number"), (-5.0, "not a positive"),
                      ("3 us", "not a positive number"), (True, "not a positive number")):
        garbled = copy.deepcopy(d)
        garbled["runs"][0]["hold_ns"] = bad
        with pytest.raises(MH.HoldDataError, match=what):
            MH.section_lines(garbled, garbled["runs"][0]["macro"])
    del d["runs"][0]["hold_ns"]
    with pytest.raises(MH.HoldDataError, match="no hold_ns"):
        MH.section_lines(d, d["runs"][0]["macro"])


def test_data_of_another_criterion_or_span_fails():
    for k, f in (("wl_glitch_frac", 2.0), ("long_span_ns", 0.5)):
        d = _data()
        d[k] *= f
        with pytest.raises(MH.HoldDataError, match="the spec now says.*make macro-leakage"):
            MH.section_lines(d, MACROS[0])


def test_a_hold_longer_than_the_run_is_stated_as_such(tmp_path):
    d = _data(lambda m, p, ck: None if p == 0 else 4000.0 + 100 * ck)
    lines = MH.section_lines(d, MACROS[0])
    c, t = _points()[0]
    assert _table(lines)[(c, float(t))] == [f"> {SPAN / 1000:g} us"] * 3


def test_committed_datasheets_state_the_committed_data():
    """docs/macros/<macro>.md's clock-stop section is the one macro_hold writes from the
    committed reports/macro_leakage.json (`make macro-leakage` or `make` writes it)."""
    assert MH.section_diffs() == []


def test_refresh_inserts_the_section_before_the_acceptance_bench_and_repeats(tmp_path):
    """A page without the section gets it after the timing table; written again, the
    page does not change; a page without the timing and acceptance sections is an error
    naming `make bench`."""
    root = tmp_path / "root"
    for name, page in MH.pages().items():
        dst = root / "docs" / "macros" / page.name
        dst.parent.mkdir(parents=True, exist_ok=True)
        text = page.read_text()
        a, b = MH._span(text, name)
        dst.write_text(text[:a] + text[b:])                     # the page without the section
        assert MH.HEADING not in dst.read_text()
    MH.refresh(root=root)
    for name, page in MH.pages().items():
        assert (root / "docs" / "macros" / page.name).read_text() == page.read_text()
    MH.refresh(root=root)
    for name, page in MH.pages().items():
        assert (root / "docs" / "macros" / page.name).read_text() == page.read_text()
    assert MH.section_diffs(root=root) == []
    p = root / "docs" / "macros" / f"{MACROS[0]}.md"
    p.write_text(p.read_text().replace("## Acceptance bench", "## Bench"))
    p.write_text(p.read_text().replace(MH.HEADING, "## Other"))
    with pytest.raises(ValueError, match="make bench"):
        MH.refresh(root=root)


def test_the_writer_imports_no_bench(tmp_path):
    """macro_hold writes the section from the data file: writing it (and finding the
    pages it goes to) imports no bench module, and so runs none."""
    path = _write(tmp_path, _data())
    code = ("import sys; from uvtspcslice import macro_hold as m; from pathlib import Path; "
            f"assert m.section({MACROS[0]!r}, Path({str(path)!r})).startswith(m.HEADING); m.pages(); "
            "b = [k for k in sys.modules if k.startswith('uvtspcslice.benches')]; assert not b, b")
    p = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                       env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    assert p.returncode == 0, p.stderr[-2000:]


def test_jobs_cover_every_point_once():
    """The full runs at macro_leakage.corner and each leakage temperature; the long run
    alone at every other point; each (macro, point, clock) once."""
    jobs = ML.jobs()
    keys = [(v, t, ck, c) for v, t, ck, c, _ in jobs]
    assert len(keys) == len(set(keys))
    assert {(c, t) for _, t, _, c in keys} == {(c, float(t)) for c, t in _points()}
    assert len(jobs) == len(ML.VARIANTS) * len(ML.CLOCK_LEVELS) * len(_points())
    for v, t, ck, c, hold_only in jobs:
        assert hold_only == (c != ML.CORNER or f"{t:g}" not in [f"{x:g}" for x in spec("leakage.temps_c")])
    assert ML.jobs("full") + ML.jobs("hold") == jobs


def test_selected_at_stop_is_the_fine_runs_selection():
    """The word lines the hold is measured from are those the last vector selects, as the
    committed fine runs read them."""
    runs = ML.load()
    k = ML.span_key(ML.SPANS[0])
    for r in runs:
        if r.total_na:
            assert r.selected[k] == ML.selected_at_stop(MacroSpec(variant=r.macro.split("_")[-1])), r.key


def test_state_at_the_stop_edges():
    """Half a period after the stop every line must read its logic level: the selected one
    just above logic_high_frac x VDD passes, just under fails; an unselected one likewise
    at logic_low_frac."""
    import numpy as np
    v = float(spec("corners.tt.vdd_v"))
    hi, lo = float(spec("tolerances.logic_high_frac")), float(spec("tolerances.logic_low_frac"))
    stop = 1e-9
    t = np.asarray([0.0, stop + ML.MB.PERIOD / 2, stop + ML.MB.PERIOD])
    wl = lambda a, b: {"time": t, "WL_0": np.asarray([0, a, a]), "WL_1": np.asarray([0, b, b])}
    assert ML.state_problem(wl(1.01 * hi * v, 0.99 * lo * v), stop, v, {0}) is None
    assert "WL[0]" in ML.state_problem(wl(0.99 * hi * v, 0.99 * lo * v), stop, v, {0})
    assert "WL[1]" in ML.state_problem(wl(1.01 * hi * v, 1.01 * lo * v), stop, v, {0})
    assert "WL[0]" in ML.state_problem(wl(1.01 * hi * v, 0.99 * lo * v), stop, v, set())
    with pytest.raises(RuntimeError, match="ends before"):
        ML.state_problem({"time": t[:1], "WL_0": np.asarray([0.0])}, stop, v, set())
