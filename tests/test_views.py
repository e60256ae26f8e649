"""Views: committed LEF, Liberty and Verilog equal the regenerated ones; LEF agrees with
the layout; OpenSTA reads every Liberty cleanly and times a path through each cell; one
arc per cell re-simulated within 10 % of its table entry. Planted faults caught."""
import re
import shutil
import subprocess

import pytest

from uvtspcslice import BUILD, LIB, pdk
from uvtspcslice import charlib
from uvtspcslice.library import get, select
from uvtspcslice.sim import CORNERS
from uvtspcslice.spec import spec
from uvtspcslice.stale import stale_cells
from uvtspcslice.verify import sta
from uvtspcslice.verify.arc import check_arc
from uvtspcslice.util import text_diff
from uvtspcslice.views import lef, liberty, verilog
from tests import background

LOGIC = [s.name for s in select(None) if s.kind in ("logic", "domino", "ff")]
COMB = [s.name for s in select(None) if s.kind == "comb"]


# --- LEF ---------------------------------------------------------------------

def test_lef_committed_equals_generated(built):
    assert (LIB / "uvtspcslice.lef").read_text() == lef.text(), \
        "lib/uvtspcslice.lef is stale: run `make views` and commit it"


def test_lef_agrees_with_layout(built):
    assert lef.check_against_layout((LIB / "uvtspcslice.lef").read_text(), select(None)) == []


def test_lef_check_catches_a_pin_moved_by_one_database_unit(built):
    """A deliberate test bug in a copy of the LEF: pin A's rectangle of uts_or2_conv_x1
    moved by one database unit (1 nm) each way; the same text with the rectangle rewritten
    where it was is the passing twin."""
    text = (LIB / "uvtspcslice.lef").read_text()
    tech = (pdk.stdcell_dir() / "lef" / "sg13g2_tech.lef").read_text()     # the LEF's header names it
    dbu = 1 / float(re.search(r"DATABASE MICRONS (\d+)", tech).group(1))
    start = text.index("MACRO uts_or2_conv_x1")
    pin = text.index("  PIN A", start)
    rect = text.index(" RECT ", pin) + 1
    end = text.index(";", rect)
    x0, y0, x1, y1 = (float(v) for v in text[rect + 4:end].split())

    def moved(dx, dy):
        return text[:rect] + f"RECT {x0 + dx:.3f} {y0 + dy:.3f} {x1 + dx:.3f} {y1 + dy:.3f} " + text[end:]
    assert lef.check_against_layout(moved(0, 0), [get("uts_or2_conv_x1")]) == []
    for dx, dy in ((dbu, 0), (-dbu, 0), (0, dbu), (0, -dbu)):
        bad = lef.check_against_layout(moved(dx, dy), [get("uts_or2_conv_x1")])
        assert any("uts_or2_conv_x1.A" in b for b in bad), (dx, dy, bad)


# --- Liberty --------------------------------------------------------------------

CHAR_CELLS = [s.name for s in select(None) if s.kind in charlib.CHARACTERIZED]


@pytest.fixture(scope="module")
def extracted_all(extracted_records):
    """Every characterized cell extracted from this checkout (conftest.extracted_records)."""
    return True


def test_stale_liberty_is_caught(extracted_all, tmp_path):
    """A layout change (one more Metal1 patch) changes the extraction, and with it the hash."""
    import klayout.db as db
    from uvtspcslice.build import gds_path
    from uvtspcslice.verify.extract import extract
    name = "uts_or2_conv_x1"
    ly = db.Layout()
    ly.read(str(gds_path(name)))
    c = ly.cell(name)
    c.shapes(ly.layer(8, 0)).insert(db.Box(1500, 600, 1700, 700))
    from uvtspcslice.build import atomic_write_gds
    g = atomic_write_gds(ly, tmp_path / f"{name}.gds", c)
    net = extract(g, name, tmp_path / "pex")
    assert stale_cells("tt", [name], {name: net}) == [name]
    assert stale_cells("tt", [name]) == []           # the unchanged layout (tests/test_hashes.py: every term)


def _sample() -> list[tuple[str, str]]:
    """The (cell, corner) pairs re-characterized in full by this test: the spec's fixed list
    runs.ci_regenerated, a cell of each kind (a multi-output tile takes 9-12 min a corner on
    one core; the hash check, the arc re-simulation and `make views-check` cover the others)."""
    return [tuple(x.split(":")) for x in spec("runs.ci_regenerated")]


def test_every_characterized_cell_is_regenerated_in_ci_or_named_in_the_views_check_row():
    from uvtspcslice import unmet
    row = next(r for r in unmet.rows(unmet.PATH.read_text()) if r[0].startswith("every cell re-characterized"))
    on = {n for n, _ in _sample()}
    left = [n for n in CHAR_CELLS if n not in on and n not in " ".join(row)]
    assert left == [], f"characterized in CI by nothing and not named in the views-check row: {left}"
    kinds = {get(n).kind for n in on}
    assert kinds >= {"ff", "comb", "logic", "domino"}, kinds
    assert all(c in CORNERS for _, c in _sample())


RUN = BUILD / "test_views"


def _remeasure(root):
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    charlib.run(pairs=_sample(), fresh=True, root=root)
    return root


def _arc_jobs():
    return [(n, c) for n in LOGIC + COMB for c in CORNERS]


def background_jobs():
    return [("remeasured", _remeasure, [(RUN / "remeasured",)], "regenerated"), ("arcs", _arc, _arc_jobs(), "arcs")]


@pytest.fixture(scope="module")
def regenerated(extracted_all):
    """The sample measured again from scratch into records of its own (the committed
    ones stay as they are)."""
    return background.results("remeasured", _remeasure, [(RUN / "remeasured",)])[0]


@pytest.mark.parametrize("pair", [":".join(p) for p in _sample()])
def test_sample_remeasured_equals_its_record_within_tolerance(regenerated, pair):
    """Each (cell, corner) of the fixed list characterized again from scratch: every
    number of its record within the spec's tolerances (tolerances.remeasured_*) of the
    committed record, the same terms, and its Liberty block, written from the new
    record, byte-equal to the committed one. `make views-check` measures every cell."""
    from uvtspcslice import results
    name, corner = pair.split(":")
    new, old = results.read("cells", name, corner, regenerated), results.read("cells", name, corner)
    assert new["terms"] == old["terms"]
    off = results.within(old["data"], new["data"], float(spec("tolerances.remeasured_rel_frac")),
                         float(spec("tolerances.remeasured_abs")))
    assert not off, f"{name} at {corner} measured again is off its record (run `make views`): {off[:5]}"
    chars, leak = charlib.load(corner, [get(name)], regenerated)
    fresh = liberty.text(corner, [get(name)], chars, leak)
    diff = text_diff(_cell_block(liberty.lib_path(corner).read_text(), name), _cell_block(fresh, name))
    assert not diff, f"{name} at {corner} differs from the regenerated one (run `make views`): {diff}"


def _cell_block(text: str, name: str) -> str:
    """One cell's group of a Liberty text, without comment lines (the next cell's input
    hash comment precedes its group)."""
    start = text.index(f"  cell ({name})")
    end = text.find("\n  cell (", start + 1)
    if end < 0:                                  # the last cell: stop before the library's brace
        end = text.rindex("\n}")
    block = text[start:end]
    return "\n".join(l for l in block.splitlines() if not l.strip().startswith("/*"))


def test_compare_catches_a_change_in_the_last_digit():
    """No tolerance: one unit more in the last printed digit of one table entry differs."""
    text = liberty.lib_path("tt").read_text()
    i = text.index("values")
    j = text.index('"', i) + 1
    k = min(text.index(",", j), text.index('"', j))
    digits = text[j:k]
    assert digits[-1].isdigit(), digits
    bumped = digits[:-1] + str((int(digits[-1]) + 1) % 10)
    assert text_diff(text, text[:j] + bumped + text[k:])
    assert not text_diff(text, text[:j] + digits + text[k:])


def test_verilog_committed_equals_generated():
    diff = text_diff((LIB / "uvtspcslice.v").read_text(), verilog.text())
    assert not diff, f"lib/uvtspcslice.v is stale (run `make views`): {diff}"


def test_verilog_compiles(tmp_path):
    r = subprocess.run([pdk.tool("iverilog"), "-g2012", "-o", str(tmp_path / "a"),
                        str(LIB / "uvtspcslice.v")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


@pytest.mark.parametrize("corner", list(CORNERS))
def test_sta_reads_liberty_and_times_every_cell(corner, tmp_path):
    r = sta.check(liberty.lib_path(corner), select(None), tmp_path)
    assert r.ok, r.problems
    assert set(r.paths) == set(LOGIC + COMB)


def _arc_for(name):
    """The arc this test re-simulates for a cell, fixed by the cell's place k in the
    library's list (no draw): cell_rise for even k, cell_fall for odd, at table point
    (1 + k % 3, 1 + k // 3 % 3)."""
    k = (LOGIC + COMB).index(name)
    return ("cell_rise", "cell_fall")[k % 2], 1 + k % 3, 1 + k // 3 % 3


def _arc(name, corner):
    key, i, j = _arc_for(name)
    net = BUILD / "pex" / name / f"{name}.pex.spice"
    return check_arc(get(name), net, corner, key, i, j, run_dir=BUILD / "arc" / name / corner)


@pytest.fixture(scope="module")
def arcs(extracted_all):
    """The arc of every cell at every corner, re-simulated, one process each."""
    jobs = _arc_jobs()
    return dict(zip(jobs, background.results("arcs", _arc, jobs)))


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", LOGIC + COMB)
def test_one_arc_resimulated_within_10_percent(arcs, name, corner):
    r = arcs[(name, corner)]
    assert r.ok, f"{r.arc} at {r.slew} ns / {r.load} pF: table {r.table:.4f} sim {r.simulated:.4f}"


def test_arc_check_catches_a_halved_delay(extracted_all, tmp_path):
    name = LOGIC[0]
    key, i, j = _arc_for(name)
    text = liberty.lib_path("tt").read_text()
    i1, i2, vals = liberty.read_table(text, name, "X", key)
    # halve the entry inside this cell's X table only
    c0 = text.index(f"cell ({name})")
    t0 = text.index(f"{key} (", text.index("pin (X)", c0))
    v0 = text.index("values", t0)
    rows_end = text.index(");", v0)
    block = text[v0:rows_end].split("\n")
    row = block[1 + i]
    cells = row.strip().strip('\\').strip().strip(',').strip('"').split(", ")
    cells[j] = liberty.fmt(vals[i][j] / 2)
    block[1 + i] = row[:row.index('"')] + '"' + ", ".join(cells) + '"' + row[row.rindex('"') + 1:]
    bad = text[:v0] + "\n".join(block) + text[rows_end:]
    # make sure the replaced number was the table entry of this cell's arc
    assert liberty.read_table(bad, name, "X", key)[2][i][j] == pytest.approx(vals[i][j] / 2, rel=1e-3)
    p = tmp_path / "bad.lib"
    p.write_text(bad)
    from uvtspcslice.verify.extract import netlist_path
    net = netlist_path(name)                                    # the session's extraction (conftest._extracted)
    r = check_arc(get(name), net, "tt", key, i, j, lib=p, run_dir=tmp_path / "arc")
    assert not r.ok


def test_hash_digest_ignores_print_noise_not_real_change(tmp_path):
    """Two extractions of one layout printed a capacitance as 1.19899f and 1.199f; the
    characterization hash must not see that, yet must see a 1 % change or a new node."""
    from uvtspcslice.verify.extract import digest_text
    base = ".subckt x A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nC0 VDD A 1.19899f\n.ends\n"
    p = {k: tmp_path / f"{k}.spice" for k in ("a", "b", "c", "d")}
    p["a"].write_text(base)
    p["b"].write_text(base.replace("1.19899f", "1.199f"))
    p["c"].write_text(base.replace("1.19899f", "1.21f"))
    p["d"].write_text(base.replace("C0 VDD A", "C0 VDD Y"))
    d = {k: digest_text(v) for k, v in p.items()}
    assert d["a"] == d["b"]
    assert d["c"] != d["a"] and d["d"] != d["a"]
