"""Kit LVS of the tap and fill cells in row test structures (verify/lvs_row.py), and the
planted faults it must catch: a rail open (0.10 um cut) in each rail of every tap and
fill cell, in both its rows, named by rail and cell; a VDD-VSS bridge in each, named; a
tap or fill without its tie contacts; a schematic missing an instance. The rows as drawn
and the planted rows are items of one kit LVS run (lvs_row.check_jobs, each row's verdict
and findings its own circuit's); the schematic missing an instance is a run of its own
(lvs_row.check_row). Several faults share a row where each is still named."""
import re

import klayout.db as db
import pytest

from uvtspcslice import slice as S
from uvtspcslice.verify import lvs_row
from tests.cases import damage

CELLS = lvs_row.tapfill_cells()


def test_rows_hold_every_tap_and_fill_at_real_widths(tmp_path):
    assert set(CELLS) == {"uts_tap", "uts_fill1", "uts_fill2", "uts_fill4", "uts_fill8"}
    assert set(CELLS) <= set(lvs_row.ALL_ROW) and set(lvs_row.TIES) <= set(lvs_row.ALL_ROW)
    for row, specs in lvs_row.rows().items():
        ly = db.Layout()
        ly.read(str(lvs_row.build_row(row, tmp_path / f"{row}.gds")))
        top = ly.cell(lvs_row.TOP)
        width = db.Region(top.begin_shapes_rec(ly.layer(*S.PRBOUNDARY))).merged().bbox().width()
        assert width == S.nm(sum(S.width(s.sites) for s in specs)), row


@pytest.mark.parametrize("cell", CELLS)
def test_sole_row_contacts_the_ties_only_through_its_cell(cell, tmp_path):
    """In sole_<cell> the only contacts on the tie diffusion under the rails are the
    cell's: the tie cells around it are drawn without theirs."""
    specs = lvs_row.rows()[f"sole_{cell}"]
    x0 = S.nm(S.width(specs[0].sites))
    x1 = x0 + S.nm(S.width(specs[1].sites))
    ly = db.Layout()
    ly.read(str(lvs_row.build_row(f"sole_{cell}", tmp_path / "row.gds")))
    cont = db.Region(ly.cell(lvs_row.TOP).begin_shapes_rec(ly.layer(6, 0)))
    ties = db.Region()
    for y0, y1 in (S.TIE_VSS, S.TIE_VDD):
        ties.insert(db.Box(-1000, S.nm(y0), 100000, S.nm(y1)))
    on_ties = cont.interacting(ties)
    assert on_ties.count() >= 2
    assert all(x0 <= b.bbox().left and b.bbox().right <= x1 for b in on_ties.each())


# -- planted rows: {key: (row, {cell: [fault, ...]})} -------------------------------------
# the `all` row, one kit run each: every tap and fill cut in both rails; every tap and
# fill with a bridge. Each fault is named apart; one fault at a time, with the rest of
# the row whole: test_rail_open_read_from_the_layout_in_both_rows.


def _cut(rail):
    """A deliberate test bug: damage.rail_cut of `rail`, as a fault for damaged_row."""
    return lambda ly, c: damage.rail_cut(ly, c, rail)


def damaged_row(row: str, faults: dict, path):
    """A deliberate test bug: a copy of the row drawn for this test, with each fault of
    {cell: [fault, ...]} (tests/cases/damage.py) applied to that cell's drawing, written
    flat to `path`."""
    ly, top = lvs_row.row_layout(row)
    for cell, fs in faults.items():
        for f in fs:
            f(ly, ly.cell(cell))
    return lvs_row.write_row(ly, top, path)


def _jobs(d):
    jobs = {r: (r, None) for r in lvs_row.rows()}
    faults = {"all_cuts": ("all", {c: [_cut("VDD"), _cut("VSS")] for c in CELLS}),
              "all_bridges": ("all", {c: [damage.fill_rail_bridge] for c in CELLS}),
              "bridge_sole_uts_tap": ("sole_uts_tap", {"uts_tap": [damage.fill_rail_bridge]}),
              "edge_cut_sole_uts_fill2": ("sole_uts_fill2",
                                          {"uts_fill2": [lambda ly, c: damage.rail_cut(ly, c, "VDD", at=0.02)]})}
    for c in CELLS:             # both rails cut and the tie contacts stripped: each named
        faults[f"sole_faults_{c}"] = (f"sole_{c}", {c: [_cut("VDD"), _cut("VSS"), damage.strip_tie_contacts]})
    for k, (row, f) in faults.items():
        jobs[k] = (row, damaged_row(row, f, d / f"{k}.gds"))
    return jobs


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    d = tmp_path_factory.mktemp("rows")
    return lvs_row.check_jobs(_jobs(d), d)


def _opens(r) -> list[tuple[str, str]]:
    return sorted(re.match(r"(VDD|VSS) rail open in (\S+) at x", f).groups()
                  for f in r.findings if " rail open in " in f)


def _bridges(r) -> list[str]:
    return sorted(re.match(r"VDD-VSS bridge on Metal1 in (\S+) at x", f).group(1)
                  for f in r.findings if f.startswith("VDD-VSS bridge"))


def _n(cell: str, row: str = "all") -> int:
    return [s.name for s in lvs_row.rows()[row]].count(cell)


def test_good_rows_match(runs):
    for row in lvs_row.rows():
        r = runs[row]
        assert r.ok and r.match and not r.findings, f"{row}: {r.text()} (log {r.lvs.log})"


def test_rail_opens_named_in_the_row_of_all_cells(runs):
    """The kit LVS still matches (the tie diffusion under the rails joins the pieces);
    the row fails and names each cut (rail, cell), and no other cell."""
    r = runs["all_cuts"]
    want = sorted((rail, c) for rail in ("VDD", "VSS") for c in CELLS for _ in range(_n(c)))
    assert not r.ok and _opens(r) == want, r.text()
    assert r.match, f"the kit LVS now sees the opens itself: {r.text()}"


@pytest.mark.parametrize("cell", CELLS)
def test_rail_opens_named_in_the_row_that_holds_the_cell_alone(runs, cell):
    r = runs[f"sole_faults_{cell}"]
    assert not r.ok and _opens(r) == [("VDD", cell), ("VSS", cell)], r.text()


def test_rail_open_that_splits_the_netlist_is_named(runs):
    """A cut at uts_fill2's left edge, with no tie contact between it and the bare tiehi:
    in the row that holds fill2 alone the kit LVS sees two nets named VDD (a mismatch);
    the findings say so and name the open."""
    r = runs["edge_cut_sole_uts_fill2"]
    assert r.lvs.verdict == "mismatch" and not r.ok, r.text()
    assert "VDD split in 2 nets" in r.findings and _opens(r) == [("VDD", "uts_fill2")], r.text()


def test_rail_bridges_named_in_the_row_of_all_cells(runs):
    r = runs["all_bridges"]
    assert not r.ok and r.lvs.verdict == "mismatch", f"LVS says {r.text()}"
    assert any(f.startswith("VDD and VSS one net") for f in r.findings), r.text()
    assert _bridges(r) == sorted(c for c in CELLS for _ in range(_n(c))), r.text()


def test_tap_bridge_named_in_the_row_that_holds_it_alone(runs):
    r = runs["bridge_sole_uts_tap"]
    assert not r.ok and r.lvs.verdict == "mismatch", r.text()
    assert any(f.startswith("VDD and VSS one net") for f in r.findings) and _bridges(r) == ["uts_tap"], r.text()


@pytest.mark.parametrize("cell", CELLS)
def test_stripped_tie_contacts_caught(runs, cell):
    """Planted fault (b): the tap (or a fill) without its tie contacts, in the row where
    its contacts are the only ones: the ties' bulks float off VDD and VSS (in the row of
    its rail cuts, which are read from the Metal1 and named apart)."""
    r = runs[f"sole_faults_{cell}"]
    assert r.lvs.verdict == "mismatch" and not r.ok, f"{cell} without contacts: LVS says {r.text()}"
    text = "; ".join(r.findings)
    assert "sg13_lv_pmos bulk on" in text and "not VDD" in text, r.text()
    assert "sg13_lv_nmos bulk on" in text and "not VSS" in text, r.text()


# -- the rail reading alone, on every (cell, rail, row), without the kit ------------------

@pytest.mark.parametrize("rail", ["VDD", "VSS"])
@pytest.mark.parametrize("cell", CELLS)
def test_rail_open_read_from_the_layout_in_both_rows(cell, rail, tmp_path):
    for row in lvs_row.rows_of(cell):
        assert lvs_row.rail_findings(lvs_row.build_row(row, tmp_path / f"{row}_good.gds"), row) == []
        gds = damaged_row(row, {cell: [_cut(rail)]}, tmp_path / f"{row}.gds")
        found = lvs_row.rail_findings(gds, row)
        assert [re.match(r"(VDD|VSS) rail open in (\S+) at x", f).groups() for f in found] == \
            [(rail, cell)] * _n(cell, row), (row, found)


def test_rail_reading_names_the_row_ends_and_skips_a_notch(tmp_path):
    """A rail that stops short of the row's end is named (the taps sit at both ends of
    the `all` row: trimming the tap's left edge opens the rail at the left end and
    between fill8 and the right tap); a notch that leaves the rail whole is no open."""
    def trim(x0, x1):
        def fn(ly, c):
            li = ly.layer(8, 0)
            rest = db.Region(c.shapes(li)).merged() - db.Region(db.Box(x0, 3300, x1, 4100))
            c.shapes(li).clear()
            c.shapes(li).insert(rest)
        return fn

    def notch(ly, c):           # the VDD rail 0.10 um thinner from its outer edge
        c.shapes(ly.layer(8, 0)).clear()
        c.shapes(ly.layer(8, 0)).insert(db.Region(db.Box(0, -220, 960, 220)) + db.Region(db.Box(0, 3560, 960, 3900)))
    found = [lvs_row.rail_findings(damaged_row("all", {"uts_tap": [trim(*x)]}, tmp_path / f"{k}.gds"), "all")
             for k, x in (("left", (-100, 100)), ("right", (860, 1060)))]
    assert found == [["VDD rail does not reach the row's left end in uts_tap at x 0.00..0.10 um",
                      "VDD rail open in uts_tap at x 11.04..11.14 um"],
                     ["VDD rail open in uts_tap at x 0.86..0.96 um",
                      "VDD rail does not reach the row's right end in uts_tap at x 11.90..12.00 um"]], found
    row = "sole_uts_fill2"
    assert lvs_row.rail_findings(damaged_row(row, {"uts_fill2": [notch]}, tmp_path / "notch.gds"), row) == []


def test_schematic_missing_instance_caught(tmp_path):
    good = lvs_row.SCHEMATIC.read_text()
    cut = "\n".join(l for l in good.splitlines() if not l.startswith("XLO "))
    assert cut != good
    r = lvs_row.check_row("all", tmp_path, row_schematic=cut)
    assert r.lvs.verdict == "mismatch" and not r.ok, f"schematic without XLO: LVS says {r.text()}"
    assert "layout 4 devices, schematic 2" in r.findings, r.text()


def test_rows_of_a_batch_without_its_lvsdb_fail(tmp_path, monkeypatch):
    """A batch kit run that says match for every row but leaves no lvsdb: each row fails
    naming it, never passes unread."""
    from uvtspcslice.verify.lvs import LvsResult
    monkeypatch.setattr(lvs_row, "run_lvs_batch",
                        lambda items, d: {k: LvsResult(True, "match", d / "lvs.log") for k, *_ in items})
    got = lvs_row.check_jobs({"a": ("sole_uts_fill1", None), "b": ("all", None)}, tmp_path)
    assert set(got) == {"a", "b"}
    for r in got.values():
        assert r.match and not r.ok and "no lvsdb written" in r.findings, r.text()


def test_a_row_without_its_lvsdb_fails(tmp_path, monkeypatch):
    """A kit run that says match but leaves no lvsdb (the report the row's findings are read
    from): the row fails naming it, never passes unread."""
    from uvtspcslice.verify.lvs import LvsResult
    monkeypatch.setattr(lvs_row, "run_lvs", lambda gds, top, sch, d: LvsResult(True, "match", d / "lvs.log"))
    r = lvs_row.check_row("sole_uts_fill1", tmp_path)
    assert not r.ok and "no lvsdb written" in r.findings, r.text()
