"""Kit LVS against the cells' schematics (netlists/); planted faults caught.

Every cell and every planted copy of this module (a contact removed, an inner node cut, a
device one step off in the schematic or the layout) is one item of ONE kit LVS run
(verify/lvs.run_lvs_batch: each item's circuit judged on its own, its pins by name), started
first in the background (tests/background.py). It replaces a kit run per cell and per
planted copy (43 runs of about 18 s each, about 17 s of it the kit's start-up)."""
from pathlib import Path

import klayout.db as db
import pytest

from uvtspcslice import BUILD, NETLISTS
from uvtspcslice.build import atomic_write_gds, gds_path
from uvtspcslice.library import select
from uvtspcslice.verify.lvs import parse_verdict, run_lvs, run_lvs_batch
from tests import background
from tests.cases import damage

DEVICE_CELLS = [s.name for s in select(None) if s.kind in ("logic", "comb", "domino", "ff", "tie")]
RUN = BUILD / "test_lvs"

FAMILIES = ["uts_or2_dio_x1", "uts_and2_conv_x1", "uts_dffr_conv_x1", "uts_wldrv_x2", "uts_predec2to4_conv_x1"]
STEP_SCHEMATIC_UM = 1 / damage.UM     # 1 nm: one database unit
STEP_LAYOUT_UM = damage.GRID_UM

# (key, cell, layout damage) of every planted layout copy; (key, cell, param) of every
# planted schematic copy
LAYOUT_PLANTS = ([(f"contact:{n}", n, "contact") for n in ("uts_or2_conv_x1", "uts_or2_dio_x1", "uts_wldrv_x2")]
                 + [(f"cut:{n}", n, "cut") for n in ("uts_or2_conv_x1", "uts_or2_dio_x1")]
                 + [(f"wider:{n}", n, "wider") for n in FAMILIES]
                 + [("labels:uts_sdffr_conv_x1", "uts_sdffr_conv_x1", "labels")])
SCHEMATIC_PLANTS = [(f"{param}+1nm:{n}", n, param) for n in FAMILIES for param in ("w", "l")]
_LAYOUT_DAMAGE = {"contact": damage.lvs_remove_gate_contact, "cut": damage.lvs_cut_inner_node,
                  "wider": lambda ly, c: damage.layout_widen_gate(ly, c, STEP_LAYOUT_UM),
                  "labels": damage.swap_pin_labels}


def _file(key: str) -> str:
    return key.replace(":", "_").replace("+", "p")


def _items(d: Path) -> tuple[list, dict]:
    """Every cell as drawn, and a deliberate test bug per planted key: a copy of the cell's
    GDS or schematic with one fault (tests/cases/damage.py), as LVS batch items; and what
    each plant broke."""
    d.mkdir(parents=True, exist_ok=True)
    items = [(n, gds_path(n), n, NETLISTS / f"{n}.sp") for n in DEVICE_CELLS]
    what = {}
    for key, name, kind in LAYOUT_PLANTS:
        ly = db.Layout()
        ly.read(str(gds_path(name)))
        what[key] = _LAYOUT_DAMAGE[kind](ly, ly.cell(name))
        g = atomic_write_gds(ly, d / f"{_file(key)}.gds", ly.cell(name))
        items.append((key, g, name, NETLISTS / f"{name}.sp"))
    for key, name, param in SCHEMATIC_PLANTS:
        text = (NETLISTS / f"{name}.sp").read_text()
        sch = d / f"{_file(key)}.sp"
        sch.write_text(damage.schematic_param_step(text, name, param, STEP_SCHEMATIC_UM))
        what[key] = f"{name} {param} +1 nm" if sch.read_text() != text else f"{name}: the schematic did not change"
        items.append((key, gds_path(name), name, sch))
    return items, what


def _run(d: Path):
    items, what = _items(d / "inputs")
    return run_lvs_batch(items, d / "batch"), what


def background_jobs():
    return [("lvs cells", _run, [(RUN,)], "batch")]


@pytest.fixture(scope="module")
def batch(built):
    """({key: LvsResult} of the one batch run, {planted key: what it broke})."""
    return background.results("lvs cells", _run, [(RUN,)])[0]


@pytest.fixture(scope="module")
def verdicts(batch):
    return {n: batch[0][n] for n in DEVICE_CELLS}


@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_lvs_matches_schematic(verdicts, name):
    r = verdicts[name]
    assert r.match, f"{name}: {r.verdict} {r.detail} (log {r.log})"


def _planted(batch, key):
    return batch[1][key], batch[0][key]


@pytest.mark.parametrize("name", ["uts_or2_conv_x1", "uts_or2_dio_x1"])
def test_lvs_catches_removed_only_contact(batch, name):
    what, r = _planted(batch, f"contact:{name}")
    assert r.verdict == "mismatch", f"{what}: LVS says {r.verdict} (log {r.log})"


@pytest.mark.parametrize("name", ["uts_or2_conv_x1", "uts_or2_dio_x1"])
def test_lvs_catches_cut_inner_node(batch, name):
    what, r = _planted(batch, f"cut:{name}")
    assert r.verdict == "mismatch", f"{what}: LVS says {r.verdict} (log {r.log})"


def test_lvs_catches_swapped_pin_labels_in_the_batch(batch):
    """D and SE's labels traded in a copy of the scan flop: every device still matches, so
    the circuit term passes; the pin term (each schematic pin with the layout pin of its
    name) fails it, as the kit's strict port mode fails it on the cell run alone
    (tests/test_ff.py)."""
    what, r = _planted(batch, "labels:uts_sdffr_conv_x1")
    assert r.verdict == "mismatch" and r.detail.startswith("pins:"), (what, r.verdict, r.detail)


def test_verdict_parser_reads_mismatch_although_exit_is_zero():
    assert parse_verdict("... Comparison mode: FAIL (netlists do not match).") == (False, "mismatch")
    assert parse_verdict("Netlists match\n| Outcome | Comparison mode: PASS (netlists match). |")[0]
    assert not parse_verdict("nothing useful here")[0]


def test_word_driver_missing_input_contact_caught_by_lvs_and_simulation(batch, tmp_path):
    """Planted fault: the only contact of the word driver's input removed."""
    from uvtspcslice.library import get
    from uvtspcslice.verify.extract import extract
    from uvtspcslice.verify.function import check_comb
    name = "uts_wldrv_x2"
    what, r = _planted(batch, f"contact:{name}")
    assert r.verdict == "mismatch", f"{what}: LVS says {r.verdict} (log {r.log})"
    net = extract(RUN / "inputs" / f"{_file('contact:' + name)}.gds", name, tmp_path / "pex")
    f = check_comb(get(name), net, "tt", run_dir=tmp_path / "sim")
    assert not f.ok, f"{what}: simulation still matches the model"


# -- one port order per cell (verify/ports.py) ---------------------------------------------
# The kit LVS of a cell matches its pins by name: a swapped .SUBCKT line still matches the
# cell alone. The order check catches it; the positional LVS (the macro) shows the harm.

SWAPS = [("uts_dff_conv_x1", "CLK", "D"), ("uts_sdffr_dio_x1", "D", "SE"), ("uts_wldrv_x2", "A", "Y"),
         ("uts_or2_conv_x1", "CLK", "X")]


def swapped_subckt(text: str, cell: str, a: str, b: str) -> str:
    """A deliberate test bug: ports a and b trade places in the cell's .SUBCKT line (the
    devices keep their nets, so the cell's own LVS still matches by name)."""
    import re
    m = re.search(rf"^\.SUBCKT {cell} (.*)$", text, re.M | re.I)
    assert m, cell
    ports = m.group(1).split()
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return text[:m.start(1)] + " ".join(ports) + text[m.end(1):]


def test_every_schematic_and_model_lists_the_cells_pin_order():
    from uvtspcslice.verify.ports import order_problems
    assert order_problems() == []


@pytest.mark.parametrize("cell,a,b", SWAPS)
def test_a_swapped_subckt_line_fails_the_order_check(tmp_path, cell, a, b):
    from uvtspcslice.library import get
    from uvtspcslice.verify.ports import order_problems
    text = (NETLISTS / f"{cell}.sp").read_text()
    (tmp_path / f"{cell}.sp").write_text(text)
    assert order_problems([get(cell)], netlists=tmp_path) == []          # the unchanged twin
    (tmp_path / f"{cell}.sp").write_text(swapped_subckt(text, cell, a, b))
    bad = order_problems([get(cell)], netlists=tmp_path)
    assert len(bad) == 1 and bad[0].startswith(f"{cell}: {cell}.sp lists its ports"), bad


def test_a_swapped_verilog_header_fails_the_order_check(tmp_path):
    from uvtspcslice import LIB
    from uvtspcslice.library import get
    from uvtspcslice.verify.ports import order_problems
    v = (LIB / "uvtspcslice.v").read_text()
    bad_v = tmp_path / "swapped.v"
    bad_v.write_text(v.replace("module uts_or2_conv_x1 (CLK, A, B, X);", "module uts_or2_conv_x1 (CLK, B, A, X);", 1))
    assert bad_v.read_text() != v
    bad = order_problems([get("uts_or2_conv_x1")], verilog=bad_v)
    assert len(bad) == 1 and "swapped.v lists its ports CLK, B, A, X" in bad[0], bad


def test_a_swapped_subckt_line_still_matches_the_cell_alone(built, tmp_path):
    """Why the order check is needed: the kit LVS of the cell alone matches by pin name."""
    cell, a, b = SWAPS[-1]
    sch = tmp_path / f"{cell}.sp"
    sch.write_text(swapped_subckt((NETLISTS / f"{cell}.sp").read_text(), cell, a, b))
    r = run_lvs(gds_path(cell), cell, sch, tmp_path / "lvs")
    assert r.match, (r.verdict, r.log)


# -- device sizes: one step past the LVS setup's tolerance -----------------------------------
# The kit's KLayout LVS deck (libs.tech/klayout/tech/lvs: sg13g2.lvs and rule_decks/*.lvs)
# sets parameter tolerances only for its inductor (custom_devices.lvs, DeviceCustomInd:
# w, s, d within 5 %) and diode (EnDiode: A, P within 1 %) classes; the MOS devices are
# KLayout's MOS4 class with no tolerance: W and L must be equal, and one step past it is
# 1 nm in a schematic, one 5 nm grid step in a layout.

def tolerance_statements(lvs_dir) -> set[tuple[str, str]]:
    """(file, class or 'top level') of every statement of the LVS deck that sets a device
    parameter tolerance: a `tolerance` call of the LVS language or an `equal_parameters`
    assignment."""
    import re
    out = set()
    for f in sorted(lvs_dir.rglob("*.lvs")):
        cls = "top level"
        for line in f.read_text().splitlines():
            code = line.split("#", 1)[0]
            m = re.match(r"\s*class\s+(\w+)", code)
            if m:
                cls = m.group(1)
            if re.match(r"\s*tolerance\b", code) or re.search(r"\bequal_parameters\s*=", code):
                out.add((f.name, cls))
    return out


def test_the_kit_lvs_sets_no_mos_size_tolerance():
    """If the deck's setup changes (a tolerance appears anywhere else), the steps below may
    no longer be past it: this fails, naming where."""
    from uvtspcslice import pdk
    found = tolerance_statements(pdk.kit_dir() / "libs.tech" / "klayout" / "tech" / "lvs")
    assert found == {("custom_devices.lvs", "DeviceCustomInd"), ("custom_devices.lvs", "EnDiode")}, found


def test_tolerance_reading_sees_a_planted_statement(tmp_path):
    (tmp_path / "a.lvs").write_text("# tolerance('x')\nclass Foo < Bar\n  x = 1\nend\n")
    assert tolerance_statements(tmp_path) == set()
    (tmp_path / "b.lvs").write_text("tolerance('sg13_lv_nmos', 'W', :relative => 0.01)\n")
    (tmp_path / "c.lvs").write_text("class MyMos < RBA::DeviceClassMOS4Transistor\n  self.equal_parameters = e\nend\n")
    assert tolerance_statements(tmp_path) == {("b.lvs", "top level"), ("c.lvs", "MyMos")}


@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("name", FAMILIES)
def test_lvs_fails_a_device_one_nm_off_in_the_schematic(batch, name, param):
    assert batch[0][name].match, batch[0][name].verdict            # the unchanged twin
    what, r = _planted(batch, f"{param}+1nm:{name}")
    assert "did not change" not in what, what
    assert r.verdict == "mismatch", f"{what}: LVS says {r.verdict} (log {r.log})"


@pytest.mark.parametrize("name", FAMILIES)
def test_lvs_fails_a_gate_one_grid_step_wider_in_the_layout(batch, name):
    assert batch[0][name].match, batch[0][name].verdict            # the unchanged twin
    what, r = _planted(batch, f"wider:{name}")
    assert r.verdict == "mismatch", f"{what}: LVS says {r.verdict} (log {r.log})"


# -- the batch's verdict per item (verify/lvs.run_lvs_batch) -------------------------------------
# In the real batch above: the label swap (test_lvs_catches_swapped_pin_labels_in_the_batch)
# fails on the pin term alone, the planted copies on the circuit term. Here each term on a
# cross-reference written for the test, and what cannot be read.

def _lvsdb(status="1", pins=(("0", "0", "1"), ("1", "1", "1")), lay_pins=("A", "X"), ref_pins=("A", "X"),
           child_status=None) -> str:
    lay = "".join(f"  P({k} I({n}))\n" for k, n in enumerate(lay_pins))
    ref = "".join(f"  P({k} I({n}))\n" for k, n in enumerate(ref_pins))
    xp = "".join(f"   P({a} {b} {s})\n" for a, b, s in pins)
    child = f" X(leaf__b0 LEAF__B0 {child_status}\n  Z(\n  )\n )\n" if child_status else ""
    return ("#%lvsdb-klayout\nJ(\n W(lvs_batch)\n X(cell__b0\n" + lay + " )\n)\nH(\n X(CELL__B0\n" + ref
            + " )\n)\nZ(\n" + child + f" X(cell__b0 CELL__B0 {status}\n  Z(\n" + xp + "  )\n )\n)\n")


def _verdict(text: str):
    from uvtspcslice.verify.lvs import _item_verdict, _lvsdb_circuits
    return _item_verdict(_lvsdb_circuits(text), "cell__b0", "__b0")


def test_batch_item_verdict_each_term():
    assert _verdict(_lvsdb()) == (True, "")
    assert not _verdict(_lvsdb(status="X"))[0]                              # the circuit term
    assert not _verdict(_lvsdb(child_status="X"))[0]                        # a circuit under it
    assert _verdict(_lvsdb(child_status="1"))[0]
    assert not _verdict(_lvsdb(lay_pins=("X", "A")))[0]                     # the pin-name term
    assert _verdict(_lvsdb(lay_pins=("a", "x")))[0]                         # names case-blind, as the kit's
    assert not _verdict(_lvsdb(pins=(("0", "0", "1"),)))[0]                 # a schematic pin unpaired
    assert not _verdict(_lvsdb(pins=(("0", "0", "1"), ("()", "1", "0"))))[0]


def test_batch_item_verdict_fails_what_it_cannot_read():
    assert not _verdict("")[0]
    assert not _verdict(_lvsdb().replace(" X(cell__b0 CELL__B0 1", " X(other__b0 CELL__B0 1"))[0]
    assert not _verdict(_lvsdb()[: len(_lvsdb()) // 2])[0]                  # cut short


def test_batch_with_an_unreadable_item_fails_every_item(tmp_path):
    """A batch whose layout the kit cannot read gives no cross-reference: every item fails."""
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a gds")
    with pytest.raises(Exception):
        run_lvs_batch([("x", bad, "uts_or2_conv_x1", NETLISTS / "uts_or2_conv_x1.sp")], tmp_path / "run")
