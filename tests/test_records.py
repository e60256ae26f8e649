"""Measurements as committed data (results/, results.py): every record current, every view
written from the records alone and byte-equal to the committed one, and the planted cases:
a record with one number changed fails the view comparison; a deck writer changed without
a new hash fails the hash check, naming the term; a writer, a docstring or a comment
changed alone leaves every hash; a garbled or cut-short record, one whose hash is not that
of its terms, or one of another part fails with its name; a record no view reads is named. Nothing here runs ngspice."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from uvtspcslice import ROOT, charlib, macro_views, results
from uvtspcslice.library import get
from uvtspcslice.verify import records

SRC = ROOT / "src" / "uvtspcslice"
CELL, FLOP, GATE = "uts_or2_conv_x1", "uts_sdffr_conv_x1", "uts_and2_conv_x1"
MACRO = macro_views.MACROS[0]
PICKED = [("cells", CELL, "tt"), ("cells", FLOP, "ss"), ("compare", GATE, "ff"), ("compare", FLOP, "tt"),
          ("compare", CELL, "hold"), ("macros", MACRO.name, "tt")]


@pytest.fixture(scope="module")
def extracted(extracted_records):
    """Every netlist a record's terms take, extracted from this checkout (conftest)."""
    return True


@pytest.fixture(scope="module")
def now(extracted):
    """The terms of every expected record as this checkout sets them."""
    return {r: records.terms_now(*r) for r in records.expected()}


def stale(now: dict, root: Path | None = None) -> list[str]:
    out = []
    for r, terms in now.items():
        try:
            line = results.stale_line(*r, terms, root)
        except results.ResultError as e:
            line = str(e)
        if line:
            out.append(line)
    return out


# -- the committed records and views ----------------------------------------------------------

def test_every_expected_record_is_current(now):
    """Each cell at each corner, each gate's and flop's side-by-side and hold bench, the kit
    flop, each macro at each corner: stored, readable, of this checkout's terms."""
    assert len(now) == len(set(now)) > 100, len(now)
    bad = stale(now)
    assert not bad, f"{len(bad)} record(s) stale or missing (run `make` and commit results/): {bad[:8]}"


def test_no_record_file_is_left_over():
    assert records.left_over() == []


def test_every_view_written_from_the_records_equals_the_committed_one(extracted):
    """The cell Liberty files and Verilog, the cell datasheets, the macros' Liberty files
    and Verilog and the macro datasheets' timing sections, written from the records alone."""
    diffs = records.view_diffs()
    assert not diffs, f"views differ from the ones the records give (run `make` and commit): {diffs[:8]}"


# -- planted: the records ---------------------------------------------------------------------

@pytest.fixture
def copy_root(tmp_path, monkeypatch):
    """A copy of results/ that every reader takes from now on."""
    root = tmp_path / "results"
    shutil.copytree(results.RESULTS, root)
    monkeypatch.setattr(results, "RESULTS", root)
    return root


def _first_number(data, path=()):
    """The path of the first number in a record's data that is not zero (depth first)."""
    if isinstance(data, dict):
        for k in sorted(data):
            got = _first_number(data[k], path + (k,))
            if got:
                return got
    elif isinstance(data, list):
        for i, v in enumerate(data):
            got = _first_number(v, path + (i,))
            if got:
                return got
    elif isinstance(data, float) and data:
        return path
    return None


def _bump(root: Path, kind: str, name: str, corner: str, where: tuple[str, ...], factor: float) -> tuple:
    """One number of a record multiplied by factor (its hash and terms as they were)."""
    p = results.path(kind, name, corner, root)
    rec = json.loads(p.read_text())
    d = rec["data"]
    for k in where[:-1]:
        d = d[k]
    d[where[-1]] *= factor
    p.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    return where


def _table_point(data: dict, field: str) -> tuple:
    """(field, key, 1, 1): the middle point of the first table of `field` (sorted keys)
    whose value there is not zero."""
    for k in sorted(data[field]):
        if data[field][k][1][1]:
            return (field, k, 1, 1)
    raise AssertionError(f"no table of {field} with a non-zero middle point")


@pytest.mark.parametrize("kind,name,corner,field,view", [
    ("cells", CELL, "tt", "delay", "uvtspcslice__typ_1p20V_25C.lib"),
    ("cells", FLOP, "ss", "constraints", "uvtspcslice__slow_1p08V_125C.lib"),
    ("compare", CELL, "tt", None, f"docs/cells/{CELL}.md"),
    ("macros", MACRO.name, "ff", "wl", "uvtspcslice_macros__fast_1p32V_m40C.lib"),
], ids=["cell", "flop", "compare", "macro"])
def test_a_record_with_one_number_changed_fails_the_view_comparison(kind, name, corner, field, view, extracted,
                                                                       copy_root):
    """One number 1 % larger (past the Liberty's five digits and the pages' rounding): the
    view written from it differs from the committed one, named; the hash check does not
    see it (the terms did not move)."""
    assert records.view_diffs() == []          # the copy, untouched: the twin
    data = results.read(kind, name, corner)["data"]
    where = ("ours", "energy_per_cycle") if field is None else _table_point(data, field)
    _bump(copy_root, kind, name, corner, where, 1.01)
    diffs = records.view_diffs()
    assert any(d.startswith(view) for d in diffs), (view, where, diffs[:5])
    assert results.read(kind, name, corner)["hash"] == results.hash_of(results.read(kind, name, corner)["terms"])


CUTS = {
    "truncated": lambda t: t[: len(t) // 2],
    "garbled": lambda t: t.replace('"data"', '"dat\x00a', 1).replace("{", "[", 1),
    "empty": lambda t: "",
    "no run": lambda t: json.dumps({k: v for k, v in json.loads(t).items() if k != "run"}),
    "hash not of its terms": lambda t: json.dumps({**json.loads(t), "hash": "0" * 16}),
    "another part": lambda t: json.dumps({**json.loads(t), "name": "uts_other"}),
    "failed measurement": None,
}


@pytest.mark.parametrize("cut", list(CUTS))
@pytest.mark.parametrize("rec", PICKED, ids=["-".join(r) for r in PICKED])
def test_a_garbled_or_cut_record_fails_with_its_name(cut, rec, copy_root):
    p = results.path(*rec, copy_root)
    assert results.read(*rec)                                 # the intact copy reads
    if CUTS[cut] is None:                                    # the decks' failure value in its first number
        where = _first_number(results.read(*rec)["data"])
        d = json.loads(p.read_text())
        x = d["data"]
        for k in where[:-1]:
            x = x[k]
        x[where[-1]] = -1e30
        p.write_text(json.dumps(d))
    else:
        p.write_text(CUTS[cut](p.read_text()))
    with pytest.raises(results.ResultError, match=str(p).replace("[", r"\[")):
        results.read(*rec)
    assert results.stored_hash(*rec) == ""                   # measured again by `make`


def test_a_missing_record_fails_with_its_name(copy_root):
    p = results.path("cells", CELL, "tt", copy_root)
    p.unlink()
    with pytest.raises(results.ResultError, match=str(p) + " missing"):
        charlib.load("tt", [get(CELL)])


def test_the_writers_refuse_a_garbled_record(extracted, copy_root):
    """The view comparison itself stops on a cut record, naming it (never a pass)."""
    p = results.path("macros", MACRO.name, "ss", copy_root)
    p.write_text(p.read_text()[:100])
    with pytest.raises(results.ResultError, match=str(p)):
        records.view_diffs()


def test_a_left_over_file_is_named(copy_root):
    stray = copy_root / "cells" / CELL / "tt.json.bak"
    stray.write_text("{}")
    assert records.left_over() == [
        f"{stray}: a file under results/ that is no record the views read (remove it)"]


# -- planted: the terms -----------------------------------------------------------------------

def _patched(mod, tmp_path: Path, monkeypatch, text: str | None = None, append: str | None = None) -> Path:
    """A copy of a module's file, changed, at its __file__ (the terms read it there)."""
    src = Path(mod.__file__)
    body = src.read_text()
    dst = tmp_path / "patched" / src.name
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text((text if text is not None else body) + (append or ""))
    monkeypatch.setattr(mod, "__file__", str(dst))
    return dst


# a deliberate test bug each: one line of a deck writer's code changed (the string a deck
# carries, or a step), in a copy read at the module's __file__
DECK_WRITERS = {
    "cells": ("characterize", 'f"* characterization {self.spec.name} {self.corner.label}"',
              'f"* characterisation {self.spec.name} {self.corner.label}"', ("cells", CELL, "tt")),
    "flop": ("characterize_ff", "def data_pins(", "def data_pins_(", ("cells", FLOP, "tt")),
    "compare": ("benches.kit_compare", "HALF = float(", "HALF = 1.0 * float(", ("compare", GATE, "tt")),
    "hold": ("benches.dn_hold", "t0 = 1.0", "t0 = 1.5", ("compare", CELL, "hold")),
    "macro": ("macro_char", '"tran 5p 12n"', '"tran 5p 13n"', ("macros", MACRO.name, "tt")),
}


@pytest.mark.parametrize("what", list(DECK_WRITERS))
def test_a_deck_writer_change_without_a_new_hash_fails_the_hash_check(what, now, tmp_path, monkeypatch):
    import importlib
    modname, old, new, rec = DECK_WRITERS[what]
    mod = importlib.import_module(f"uvtspcslice.{modname}")
    body = Path(mod.__file__).read_text()
    assert body.count(old) == 1, f"{old!r} is not in {modname} once"
    assert results.stale_line(*rec, records.terms_now(*rec)) == ""
    _patched(mod, tmp_path, monkeypatch, text=body.replace(old, new))
    line = results.stale_line(*rec, records.terms_now(*rec))
    term = f"code {modname.replace('.', '/')}.py"
    assert line.startswith(f"{'/'.join(rec)}: stale, moved: ") and term in line, line


WRITERS = ["views.liberty", "views.datasheet", "views.verilog", "views.libparse", "macro_views", "macro_report",
           "macro_model", "results", "report", "verify.records", "charlib"]


def test_a_writer_change_alone_leaves_every_hash(now, tmp_path, monkeypatch):
    """Each writer, reader and check of the records changed in its code (a statement
    added): no record's terms move. A docstring or comment of a deck writer changed: none
    move either."""
    import importlib
    for i, name in enumerate(WRITERS):
        mod = importlib.import_module(f"uvtspcslice.{name}")
        _patched(mod, tmp_path / str(i), monkeypatch, append="\nPLANTED_WRITER_CHANGE = 1\n")
    from uvtspcslice import characterize, macro_char
    body = Path(characterize.__file__).read_text()
    _patched(characterize, tmp_path / "doc", monkeypatch,
             text=body.replace('"""', '"""A docstring planted here. ', 1), append="\n# a comment planted here\n")
    _patched(macro_char, tmp_path / "doc2", monkeypatch, append="\n# a comment planted here\n")
    for r in PICKED:
        assert records.terms_now(*r) == now[r], r


def test_the_code_digest_takes_code_not_text(tmp_path):
    base = "'''Module doc.'''\nX = 1  # one\n\ndef f(a):\n    '''Doc.'''\n    return a + X\n"
    p = tmp_path / "m.py"
    p.write_text(base)
    d0 = results.code_digest(p)
    for same in (base.replace("# one", "# two"), base.replace("'''Doc.'''", "'''Other doc.'''"),
                 base.replace("Module doc.", "Another"), base + "\n\n"):
        p.write_text(same)
        assert results.code_digest(p) == d0, same
    for other in (base.replace("X = 1", "X = 2"), base.replace("a + X", "X + a"), base + "Y = 0\n"):
        p.write_text(other)
        assert results.code_digest(p) != d0, other
    p.write_text(base)
    assert results.code_digest(p, ("f",)) == results.code_digest(p, ("f", "X"))   # f uses X
    p.write_text(base + "Z = 3\n")
    assert results.code_digest(p, ("f",)) == results.code_digest(tmp_path / "m.py", ("f",))


def test_a_record_names_the_terms_that_moved():
    stored = {"a": "1", "b": "2", "c": "3"}
    assert results.moved(stored, dict(stored)) == []
    assert results.moved(stored, {"a": "1", "b": "9", "c": "3"}) == ["b"]
    assert results.moved(stored, {"a": "1", "c": "3", "d": "4"}) == ["b", "d"]


# -- the re-measured sample against its record: the gate at its limit ---------------------------

def test_the_sample_gate_at_its_limit():
    """within(): rel x the larger magnitude plus abs; just inside passes, just past fails,
    above and below, on a table and on a scalar; a shape or key change fails."""
    from uvtspcslice.spec import spec
    rel, abs_ = float(spec("tolerances.remeasured_rel_frac")), float(spec("tolerances.remeasured_abs"))
    a = 0.25
    lim = rel * a + abs_
    for sign in (1, -1):
        inside, past = a + sign * lim * 0.99, a + sign * lim * 1.02
        assert results.within({"t": [[a]]}, {"t": [[inside]]}, rel, abs_) == []
        assert results.within({"t": [[a]]}, {"t": [[past]]}, rel, abs_) == ["data[t][0][0]: " + f"{a!r} vs {past!r}"]
        assert results.within(a, past, rel, abs_) and not results.within(a, a + sign * lim * 0.5, rel, abs_)
    assert results.within({"t": [1.0, 2.0]}, {"t": [1.0]}, rel, abs_)
    assert results.within({"t": 1.0}, {"u": 1.0}, rel, abs_)
    assert results.within(0.0, abs_ * 1.01, rel, abs_) and not results.within(0.0, abs_ * 0.99, rel, abs_)
