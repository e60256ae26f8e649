"""Stale stored results: every term of each input hash has a planted case.

A stored result is reused while the hash of its inputs is unchanged: a cell's
characterization (charlib.input_terms) and a macro's (macro_views.input_terms), each a
record under results/ holding its terms, and the block flows (benches/block.inputs_hash,
benches/kit_decoder._inputs_hash, in their stamps). For each term of each hash -- each
spec value it reads, each code file it hashes, each part of the toolchain, the cell's
spec, the flows' files, views, GDS, schematics and core count -- one input is changed
through the seam the hash reads it by (a spec copy, a copy of a code file with a
statement added at the module's __file__, a fake tool printing another version, a mirror
of a folder with one file changed), and the hash must move and the staleness check report
the result stale; beside it an unchanged twin (the same bytes at another path, the same
values spelled otherwise, a change outside the term: a writer's spec value, the register
flop's Liberty block, the cell's width) keeps both. The side-by-side, hold and kit-flop
records' terms and the writers' twins: tests/test_records.py. Nothing is characterized
or run through ngspice or ORFS here; a few cells and one macro are extracted.
"""
from __future__ import annotations

import copy
import dataclasses
import json
import re
import struct
import tomllib
from pathlib import Path

import pytest

from uvtspcslice import ROOT, charlib, macro_char, macro_views, pdk, sim  # noqa: F401 (macro_char: its
# module-level spec reads happen at import, before any hash is taken)
from uvtspcslice import spec as spec_mod
from uvtspcslice.benches import block, kit_decoder
from uvtspcslice.library import CELLS
from uvtspcslice.macro import MacroSpec
from uvtspcslice.spec import load, lookup
from uvtspcslice.stale import spec_reads, stale_cells, stale_macros, unhashed_spec_reads
from uvtspcslice.verify import sdc
from uvtspcslice.views import liberty

SRC = ROOT / "src" / "uvtspcslice"
CORNER = "tt"
CELL = "uts_or2_conv_x1"              # a TSPC gate
FLOP = "uts_sdffr_conv_x1"            # a flip-flop, and the register flop of MACRO
MACRO = MacroSpec(5, "conv")


# -- helpers ------------------------------------------------------------------------------

def one_byte_changed(src: Path, dst: Path, old: str | None = None, new: str | None = None) -> Path:
    """A copy of src at dst with one byte changed (the middle one), or with the one
    occurrence of `old` replaced by `new`."""
    data = orig = src.read_bytes()
    if old is None:
        i = len(data) // 2
        data = data[:i] + bytes([data[i] ^ 1]) + data[i + 1:]
    else:
        assert data.count(old.encode()) == 1, f"{old!r} is not in {src.name} exactly once"
        data = data.replace(old.encode(), new.encode())
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_bytes(data)
    assert dst.read_bytes() != orig
    return dst


def replace_link(link: Path) -> Path:
    """The linked file at `link` (in a mirror) replaced by a copy with one byte changed."""
    src = link.resolve()
    link.unlink()
    return one_byte_changed(src, link)


def same_copy(src: Path, dst: Path) -> Path:
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_bytes(src.read_bytes())
    return dst


def other(x):
    """Another value of the same type."""
    if isinstance(x, bool):
        return not x
    if isinstance(x, int):
        return x + 1
    if isinstance(x, float):
        return x * 1.5 if x else 0.5
    if isinstance(x, str):
        return x + "x"
    if isinstance(x, list):
        return [other(x[0])] + x[1:]
    raise TypeError(f"no other value for {x!r}")


def _toml(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, str):
        return json.dumps(v)
    return "[" + ", ".join(_toml(x) for x in v) + "]"


SAME = object()


def spec_copy(dst: Path, key: str, value=SAME) -> Path:
    """A copy of spec/uvtspcslice.toml with the line of one leaf written anew: `value`,
    or (the twin) its own value spelled otherwise with a comment. Parsed back, it
    differs from the spec in that leaf alone, or not at all."""
    table, leaf = key.rsplit(".", 1)
    lines = spec_mod.SPEC_FILE.read_text().splitlines()
    start = lines.index(f"[{table}]")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("[")), len(lines))
    hits = [i for i in range(start + 1, end) if re.match(rf"{leaf}\s*=", lines[i])]
    assert len(hits) == 1, f"{key}: {len(hits)} lines in [{table}]"
    want = copy.deepcopy(load())
    old = lookup(want, key)
    new = old if value is SAME else value
    lines[hits[0]] = f"{leaf} = {_toml(new)}   # planted copy"
    tbl = want
    for part in table.split("."):
        tbl = tbl[part]
    tbl[leaf] = new
    text = "\n".join(lines) + "\n"
    assert tomllib.loads(text) == want, f"{key}: the copy differs elsewhere too"
    dst.write_text(text)
    return dst


def use_spec(monkeypatch, path: Path) -> None:
    """Every spec() read from now on (the hashes read it live) takes this copy."""
    monkeypatch.setattr(spec_mod, "SPEC_FILE", path)


def leaves(key: str) -> list[str]:
    v = lookup(load(), key)
    if isinstance(v, dict):
        return [x for k in v for x in leaves(f"{key}.{k}")]
    return [key]


def fake_tools(monkeypatch, d: Path, outputs: dict[str, str]) -> None:
    """pdk.tool(name) finds, for each name given, a script printing that text."""
    real = pdk.tool
    paths = {}
    d.mkdir(parents=True, exist_ok=True)
    for name, out in outputs.items():
        (d / f"{name}.out").write_text(out)
        p = d / name
        p.write_text(f"#!/bin/sh\ncat '{d / (name + '.out')}'\n")
        p.chmod(0o755)
        paths[name] = str(p)
    monkeypatch.setattr(pdk, "tool", lambda n: paths.get(n) or real(n))


def tool_output(name: str, arg: str) -> str:
    import subprocess
    p = subprocess.run([pdk.tool(name), arg], capture_output=True, text=True, env=pdk.tool_env())
    return p.stdout + p.stderr


def fresh_toolchain(monkeypatch) -> None:
    """The toolchain digests are taken once a process: take them again."""
    monkeypatch.setattr(sim, "_TOOLCHAIN", None)
    monkeypatch.setattr(block, "_TOOLS", None)


# -- the results: a cell, a flop, a macro -------------------------------------------------

@pytest.fixture(scope="module")
def nets(extracted_records):
    """The extracted netlists of CELL, FLOP (build/pex) and MACRO (build/macro), extracted
    once a session (conftest.extracted_records)."""
    from uvtspcslice import BUILD
    from uvtspcslice.macro import macro_dir
    out = {n: BUILD / "pex" / n / f"{n}.pex.spice" for n in (CELL, FLOP)}
    out[MACRO.name] = macro_dir(MACRO) / "pex" / f"{MACRO.name}.pex.spice"
    assert all(p.exists() for p in out.values()), out
    return out


def state(target: str, nets: dict, net: Path | None = None) -> tuple[str, list[str]]:
    """(input hash, stale list) of a target now, from the committed Liberty."""
    if target == "macro":
        n = net or nets[MACRO.name]
        return macro_views.input_hash(MACRO, CORNER, n), stale_macros(CORNER, [MACRO], {MACRO.name: n})
    name = CELL if target == "cell" else FLOP
    n = net or nets[name]
    return charlib.input_hash(name, CORNER, n), stale_cells(CORNER, [name], {name: n})


def name_of(target: str) -> str:
    return {"cell": CELL, "flop": FLOP, "macro": MACRO.name}[target]


@pytest.fixture
def baseline(nets):
    """state(target) before the plant: current in the committed Liberty."""
    def take(target):
        h, stale = state(target, nets)
        assert stale == [], f"{name_of(target)}: the committed record is stale before any plant"
        return h
    return take


def assert_moved(target, nets, h0):
    h, stale = state(target, nets)
    assert h != h0, f"{name_of(target)}: the input hash did not move"
    assert stale == [name_of(target)], f"{name_of(target)}: the staleness check missed it ({stale})"


def assert_kept(target, nets, h0):
    assert state(target, nets) == (h0, []), f"{name_of(target)}: the twin moved the hash"


# -- the staleness checks themselves --------------------------------------------------------

def _records_copy(tmp_path: Path, kind: str, names: list[str], changed: str) -> Path:
    """A copy of the records of `names` at CORNER, the one of `changed` with one term
    another digest and its hash taken again (a record measured from other inputs)."""
    from uvtspcslice import results
    root = tmp_path / "results"
    for n in names:
        src = results.path(kind, n, CORNER)
        dst = results.path(kind, n, CORNER, root)
        dst.parent.mkdir(parents=True, exist_ok=True)
        rec = json.loads(src.read_text())
        if n == changed:
            rec["terms"]["netlist"] = "0" * 16
            rec["hash"] = results.hash_of(rec["terms"])
        dst.write_text(json.dumps(rec))
    return root


def test_stale_cells_finds_a_changed_record(nets, tmp_path):
    """Records of CELL and FLOP, CELL's measured from another netlist: CELL is stale, the
    flop checked beside it is not; charlib.stale names the term."""
    both = {CELL: nets[CELL], FLOP: nets[FLOP]}
    assert stale_cells(CORNER, [CELL, FLOP], both) == []
    root = _records_copy(tmp_path, "cells", [CELL, FLOP], CELL)
    assert stale_cells(CORNER, [CELL, FLOP], both, root) == [CELL]
    assert charlib.stale(CORNER, [CELL, FLOP], both, root) == [
        f"cells/{CELL}/{CORNER}: stale, moved: netlist (run `make` to measure it again)"]


def test_stale_macros_finds_a_changed_record(nets, tmp_path):
    n = {MACRO.name: nets[MACRO.name]}
    assert stale_macros(CORNER, [MACRO], n) == []
    root = _records_copy(tmp_path, "macros", [MACRO.name], MACRO.name)
    assert stale_macros(CORNER, [MACRO], n, root) == [MACRO.name]


# -- term: the extracted netlist --------------------------------------------------------

def _cap(src: Path) -> tuple[int, str]:
    """(line index, value) of the netlist's first capacitor of at least 0.1 fF (five
    significant digits as Magic prints them)."""
    for i, l in enumerate(src.read_text().splitlines()):
        t = l.split()
        if l[:1] == "C" and len(t) == 4 and re.fullmatch(r"\d+\.\d{5}f", t[3]) and float(t[3][:-1]) >= 0.1:
            return i, t[3]
    raise AssertionError(f"no capacitor of 0.1 fF or more in {src}")


def _with_cap(src: Path, dst: Path, value: str) -> Path:
    i, _ = _cap(src)
    lines = src.read_text().splitlines()
    t = lines[i].split()
    lines[i] = " ".join(t[:3] + [value])
    dst.write_text("\n".join(lines) + "\n")
    return dst


@pytest.mark.parametrize("target", ["cell", "flop", "macro"])
def test_netlist_term(target, nets, baseline, tmp_path):
    """One parasitic 10 % larger moves the hash; one changed in its fifth significant
    digit (below digest_text's three, Magic's own jitter between two extractions) and the
    same netlist at another path keep it."""
    h0 = baseline(target)
    src = nets[name_of(target)]
    _, v = _cap(src)
    x = float(v[:-1])
    h, stale = state(target, nets, _with_cap(src, tmp_path / "big.spice", f"{x * 1.1:.5f}f"))
    assert h != h0 and stale == [name_of(target)]
    jit = [f"{x + d:.5f}f" for d in (1e-5, -1e-5)]
    jit = [j for j in jit if f"{float(j[:-1]) * 1e-15:.2e}" == f"{x * 1e-15:.2e}"]
    assert jit, f"{v}: no fifth-digit neighbour rounds as it does"
    assert state(target, nets, _with_cap(src, tmp_path / "jitter.spice", jit[0])) == (h0, [])
    assert state(target, nets, same_copy(src, tmp_path / "same.spice")) == (h0, [])


# -- term: the spec values each hash reads ---------------------------------------------------
# The keys each hash takes (a key stands for every leaf below it); the two tests after
# these lists hold them to what the hashes really read and to what the code of the result
# reads, so that a leaf missing here cannot go unplanted.

# the leaves each record's terms take (the corner's own values are the corner term:
# test_corner_term)
CELL_SPEC_KEYS = tuple(f"characterization.{k}" for k in (
    "bisection_rounds", "cslews_ns", "dslew_ns", "dstep_ns", "edge_step_ns", "glitch_frac", "held_frac",
    "loads_pf", "pushout", "pushout_floor_ns", "search_probes_max", "settled_frac", "slews_ns", "stretch_max",
    "timing_chgtol_c", "timing_trtol", "tstep_ns")) + (
    "clocks.clock_transition_ns", "loads.constraint_pf", "thresholds.delay_pct", "thresholds.slew_lower_pct",
    "thresholds.slew_upper_pct", "runs.reltol", "runs.ngspice_threads")
MACRO_SPEC_KEYS = tuple(f"macro_characterization.{k}" for k in (
    "idle_ns", "loads_pf", "rn_window_rounds", "rn_window_tstep_ns", "slews_ns")) + (
    "clocks.macro_period_ns", "clocks.clock_transition_ns", "clocks.input_transition_ns", "loads.word_line_pf",
    "loads.so_pf", "thresholds.delay_pct", "thresholds.slew_lower_pct", "thresholds.slew_upper_pct",
    "runs.reltol", "runs.ngspice_threads", "tolerances.wl_glitch_frac", "tolerances.logic_high_frac",
    "tolerances.sample_point_frac")
SPEC_KEYS = {"cell": CELL_SPEC_KEYS, "flop": CELL_SPEC_KEYS, "macro": MACRO_SPEC_KEYS}

# the code that measures a result, and the spec keys it reads: whole modules, or the
# named functions (and what they use) of a module the result calls into. The writers of
# the views (views/liberty.py, macro_views.py) are no terms: the views are written from
# the records and compared byte for byte (tests/test_records.py).
READERS = {
    "cell": (("characterize.py", None), ("characterize_ff.py", None), ("logic.py", None),
             ("netlist.py", None), ("sim.py", ("header", "run_deck")), ("charlib.py", ("_run_job",))),
    "macro": (("macro_char.py", None), ("characterize.py", macro_views.CHARACTERIZE_USED),
              ("netlist.py", None), ("sim.py", ("header", "run_deck", "read_wrdata"))),
}


def hashed_spec_keys(monkeypatch, target: str, nets: dict) -> set[str]:
    """The spec keys looked up while the hash is taken (toolchain digest included)."""
    seen = set()
    real = spec_mod.lookup

    def record(data, key):
        seen.add(key)
        return real(data, key)
    fresh_toolchain(monkeypatch)
    monkeypatch.setattr(spec_mod, "lookup", record)
    state(target, nets)
    monkeypatch.setattr(spec_mod, "lookup", real)
    return seen


@pytest.mark.parametrize("target", ["cell", "macro"])
def test_hashed_spec_keys_are_the_listed_ones(target, nets, monkeypatch):
    assert hashed_spec_keys(monkeypatch, target, nets) == set(SPEC_KEYS[target])


@pytest.mark.parametrize("target", ["cell", "macro"])
def test_every_spec_key_the_result_reads_is_hashed(target):
    reads = set()
    for f, fns in READERS[target]:
        reads |= spec_reads((SRC / f).read_text(), fns)
    assert reads, "no spec read found: the reader scan is broken"
    missing = unhashed_spec_reads(reads, set(SPEC_KEYS[target]), CORNER)
    assert not missing, (f"the {target} result reads spec keys its input hash leaves out: {missing}; "
                         f"add them to its hash (and to SPEC_KEYS here)")


def test_an_unhashed_spec_read_is_found():
    """A reader that also takes a tolerance is caught; one that reads a hashed leaf, or
    its corner's voltage through an f-string, is not."""
    base = (SRC / "macro_char.py").read_text()
    bad = base + '\nX = spec("tolerances.arc_vs_table_frac")\n'
    hashed = set(MACRO_SPEC_KEYS) | {f"corners.{CORNER}"}      # the corner term: its own values
    assert unhashed_spec_reads(spec_reads(base), hashed, CORNER) == []
    assert unhashed_spec_reads(spec_reads(bad), hashed, CORNER) == ["tolerances.arc_vs_table_frac"]
    ok = base + '\ndef f(c):\n    return spec("macro_characterization.idle_ns"), spec(f"corners.{c}.vdd_v")\n'
    assert unhashed_spec_reads(spec_reads(ok), hashed, CORNER) == []
    other_corner = base + '\nY = spec("corners.ss.vdd_v")\n'
    assert unhashed_spec_reads(spec_reads(other_corner), hashed, CORNER) == ["corners.ss.vdd_v"]
    # a function's reads include the module-level names it uses (fmt -> DIGITS)
    assert spec_reads((SRC / "views/liberty.py").read_text(), ("fmt",)) == {"characterization.liberty_digits"}


SPEC_CASES = [(t, leaf) for t in ("cell", "macro") for k in SPEC_KEYS[t] for leaf in leaves(k)]


@pytest.mark.parametrize("target,key", SPEC_CASES, ids=[f"{t}-{k}" for t, k in SPEC_CASES])
def test_spec_value_term(target, key, nets, baseline, tmp_path, monkeypatch):
    h0 = baseline(target)
    use_spec(monkeypatch, spec_copy(tmp_path / "spec.toml", key, other(lookup(load(), key))))
    fresh_toolchain(monkeypatch)
    assert_moved(target, nets, h0)


@pytest.mark.parametrize("target", ["cell", "macro"])
def test_spec_twin_same_values_other_bytes(target, nets, baseline, tmp_path, monkeypatch):
    """Every hashed leaf written anew with its own value: the hash stays."""
    h0 = baseline(target)
    for i, key in enumerate(leaf for k in SPEC_KEYS[target] for leaf in leaves(k)):
        use_spec(monkeypatch, spec_copy(tmp_path / f"spec{i}.toml", key))
        fresh_toolchain(monkeypatch)
        assert_kept(target, nets, h0)


@pytest.mark.parametrize("target", ["cell", "macro"])
@pytest.mark.parametrize("key", ["corners.ss.temp_c", "clocks.block_period_ns", "tolerances.arc_vs_table_frac",
                                 "characterization.liberty_digits", "macro_limits.max_transition_ns",
                                 "limits.max_capacitance_macro_wl_pf", "liberty.nom_process"])
def test_spec_twin_a_value_outside_the_hash(target, key, nets, baseline, tmp_path, monkeypatch):
    """Another corner, the block's clock, a check's tolerance, a value only the Liberty
    writers read (its digits, a limit it states): not read by the measurement."""
    h0 = baseline(target)
    use_spec(monkeypatch, spec_copy(tmp_path / "spec.toml", key, other(lookup(load(), key))))
    fresh_toolchain(monkeypatch)
    assert_kept(target, nets, h0)


# -- term: each code file the hash takes ---------------------------------------------------------
# `macro:characterize`: the macro's benches use characterize.ramp and its thresholds (the
# definitions the macro takes of it: macro_views.CHARACTERIZE_USED; test_ramp_normalisation_term
# changes one). sim.py is a term through the toolchain digest (its bytes).

CODE_CASES = [("cell", m) for m in ("characterize", "logic", "netlist", "sim")] \
    + [("flop", m) for m in ("characterize_ff", "characterize", "logic", "netlist", "sim")] \
    + [("macro", m) for m in ("macro_char", "netlist", "sim")]
# the writers and readers of the records: no term of any (each changed alone keeps every hash)
WRITER_CASES = [(t, m) for t in ("cell", "flop", "macro")
                for m in ("views.liberty", "views.libparse", "macro_views", "charlib", "results")]


def _module(name: str):
    import importlib
    return importlib.import_module(f"uvtspcslice.{name}")


def code_changed(src: Path, dst: Path) -> Path:
    """A copy of a code file with one statement added at its end (a code change: a
    comment or docstring is no term, tests/test_records.py)."""
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(src.read_text() + "\nPLANTED_STATEMENT = 1\n")
    return dst


@pytest.mark.parametrize("target,mod", CODE_CASES, ids=[f"{t}-{m}" for t, m in CODE_CASES])
def test_code_file_term(target, mod, nets, baseline, tmp_path, monkeypatch):
    """A copy of the module's file with a statement added, at its __file__ (the hash reads
    the file there), moves the hash; the same bytes at that other path keep it."""
    h0 = baseline(target)
    m = _module(mod)
    src = Path(m.__file__)
    monkeypatch.setattr(m, "__file__", str(same_copy(src, tmp_path / "same" / src.name)))
    fresh_toolchain(monkeypatch)
    assert_kept(target, nets, h0)
    monkeypatch.setattr(m, "__file__", str(code_changed(src, tmp_path / "changed" / src.name)))
    fresh_toolchain(monkeypatch)
    assert_moved(target, nets, h0)


@pytest.mark.parametrize("target,mod", WRITER_CASES, ids=[f"{t}-{m}" for t, m in WRITER_CASES])
def test_a_writer_is_no_term(target, mod, nets, baseline, tmp_path, monkeypatch):
    h0 = baseline(target)
    m = _module(mod)
    src = Path(m.__file__)
    monkeypatch.setattr(m, "__file__", str(code_changed(src, tmp_path / "changed" / src.name)))
    fresh_toolchain(monkeypatch)
    assert_kept(target, nets, h0)


def test_characterize_outside_the_ramp_is_no_term_of_the_macro(nets, baseline, tmp_path, monkeypatch):
    """A statement added to characterize.py moves the cells' hashes, not the macro's: it
    takes the ramp and thresholds alone."""
    from uvtspcslice import characterize
    h0 = baseline("macro")
    src = Path(characterize.__file__)
    monkeypatch.setattr(characterize, "__file__", str(code_changed(src, tmp_path / src.name)))
    assert_kept("macro", nets, h0)


@pytest.mark.parametrize("target", ["cell", "macro"])
def test_ramp_normalisation_term(target, nets, baseline, tmp_path, monkeypatch):
    """characterize.ramp's 20-80 % -> 0-100 % factor (the spec's thresholds, 0.6) typed
    as 0.5 drives every bench edge of the cells and the macro: both hashes move (the
    thresholds changed in the spec are spec-value terms: test_spec_value_term)."""
    from uvtspcslice import characterize
    h0 = baseline(target)
    src = Path(characterize.__file__)
    monkeypatch.setattr(characterize, "__file__", str(one_byte_changed(
        src, tmp_path / src.name, "return slew_ns / RAMP_SPAN", "return slew_ns / 0.5")))
    assert_moved(target, nets, h0)


def test_flop_code_is_no_term_of_a_gate(nets, baseline, tmp_path, monkeypatch):
    """characterize_ff.py is hashed for flip-flops alone: the gate's hash keeps."""
    from uvtspcslice import characterize_ff
    h0 = baseline("cell")
    src = Path(characterize_ff.__file__)
    monkeypatch.setattr(characterize_ff, "__file__", str(one_byte_changed(src, tmp_path / src.name)))
    assert_kept("cell", nets, h0)


# -- term: the toolchain (ngspice version, model files, .spiceinit, deck header) ------------------

@pytest.fixture(scope="module")
def ngspice_v():
    return tool_output("ngspice", "-v")


@pytest.mark.parametrize("target", ["cell", "macro"])
def test_ngspice_version_term(target, nets, baseline, ngspice_v, tmp_path, monkeypatch):
    """A fake ngspice printing the real `ngspice -v` keeps the hash; one printing the next
    version moves it."""
    h0 = baseline(target)
    fake_tools(monkeypatch, tmp_path / "same", {"ngspice": ngspice_v})
    fresh_toolchain(monkeypatch)
    assert_kept(target, nets, h0)
    m = re.search(r"ngspice-(\d+)", ngspice_v)
    assert m, f"no version in `ngspice -v`: {ngspice_v!r}"
    newer = ngspice_v.replace(m.group(0), f"ngspice-{int(m.group(1)) + 1}")
    fake_tools(monkeypatch, tmp_path / "newer", {"ngspice": newer})
    fresh_toolchain(monkeypatch)
    assert_moved(target, nets, h0)


def _models_mirror(d: Path) -> Path:
    """d/models (every file of the kit's ngspice model folder) and d/osdi, as links;
    returns the mirror's cornerMOSlv.lib."""
    real = pdk.models_lib()
    for sub, src in (("models", real.parent), ("osdi", real.parent.parent / "osdi")):
        (d / sub).mkdir(parents=True)
        for f in sorted(src.iterdir()):
            (d / sub / f.name).symlink_to(f)
    return d / "models" / real.name


def _model_files() -> list[str]:
    real = pdk.models_lib()
    return [f"models/{f.name}" for f in sorted(real.parent.glob("*.lib"))] + \
        [f"osdi/{f.name}" for f in sorted((real.parent.parent / "osdi").glob("*.osdi"))]


@pytest.mark.parametrize("target", ["cell", "macro"])
def test_model_files_twin(target, nets, baseline, tmp_path, monkeypatch):
    """The model folder mirrored elsewhere, every file the same: the hash stays."""
    h0 = baseline(target)
    lib = _models_mirror(tmp_path)
    monkeypatch.setattr(pdk, "models_lib", lambda: lib)
    fresh_toolchain(monkeypatch)
    assert_kept(target, nets, h0)


MODEL_CASES = [("cell", f) for f in _model_files()] + [("macro", f) for f in _model_files()]


@pytest.mark.parametrize("target,rel", MODEL_CASES, ids=[f"{t}-{r}" for t, r in MODEL_CASES])
def test_model_file_term(target, rel, nets, baseline, tmp_path, monkeypatch):
    h0 = baseline(target)
    lib = _models_mirror(tmp_path)
    replace_link(tmp_path / rel)
    monkeypatch.setattr(pdk, "models_lib", lambda: lib)
    fresh_toolchain(monkeypatch)
    assert_moved(target, nets, h0)


@pytest.mark.parametrize("target", ["cell", "macro"])
def test_spiceinit_term(target, nets, baseline, tmp_path, monkeypatch):
    h0 = baseline(target)
    src = pdk.spiceinit()
    same = same_copy(src, tmp_path / "same" / ".spiceinit")
    monkeypatch.setattr(pdk, "spiceinit", lambda: same)
    fresh_toolchain(monkeypatch)
    assert_kept(target, nets, h0)
    changed = one_byte_changed(src, tmp_path / "changed" / ".spiceinit")
    monkeypatch.setattr(pdk, "spiceinit", lambda: changed)
    fresh_toolchain(monkeypatch)
    assert_moved(target, nets, h0)


@pytest.mark.parametrize("target", ["cell", "macro"])
def test_deck_header_term(target, nets, baseline, tmp_path, monkeypatch):
    """sim.header's .option line with one more option (gmin) moves the hash."""
    h0 = baseline(target)
    src = Path(sim.__file__)
    monkeypatch.setattr(sim, "__file__", str(one_byte_changed(
        src, tmp_path / src.name, "f\".option reltol={spec('runs.reltol'):g}\\n\")",
        "f\".option reltol={spec('runs.reltol'):g} gmin=1e-13\\n\")")))
    fresh_toolchain(monkeypatch)
    assert_moved(target, nets, h0)


# -- term: the corner ----------------------------------------------------------------------------

@pytest.mark.parametrize("target", ["cell", "macro"])
def test_corner_term(target, nets, baseline, monkeypatch):
    """The corner the benches run at (sim.CORNERS) 5 C warmer moves the tt hash; the ss
    corner changed keeps it."""
    h0 = baseline(target)
    monkeypatch.setitem(sim.CORNERS, "ss", dataclasses.replace(sim.CORNERS["ss"], temp=sim.CORNERS["ss"].temp - 15))
    assert_kept(target, nets, h0)
    c = sim.CORNERS[CORNER]
    monkeypatch.setitem(sim.CORNERS, CORNER, dataclasses.replace(c, temp=c.temp + 5))
    assert_moved(target, nets, h0)


# -- term: the cell's spec ---------------------------------------------------------------------

CELL_SPEC_CASES = [
    ("cell", "kind", "domino"),
    ("cell", "pins", ("CLK", "B", "A", "X", "VDD", "VSS")),
    ("cell", "clock", "A"),
    ("cell", "logic", "(A&B)"),
    ("cell", "functions", (("X", "(A|B)"),)),
    ("flop", "next_state", "(SE&D)|(!SE&SI)"),
    ("flop", "clear", "!SE"),
    ("flop", "preset", "!SI"),
]


@pytest.mark.parametrize("target,field,value", CELL_SPEC_CASES,
                         ids=[f"{t}-{f}" for t, f, _ in CELL_SPEC_CASES])
def test_cell_spec_term(target, field, value, nets, baseline, monkeypatch):
    h0 = baseline(target)
    name = name_of(target)
    assert getattr(CELLS[name], field) != value
    monkeypatch.setitem(CELLS, name, dataclasses.replace(CELLS[name], **{field: value}))
    assert_moved(target, nets, h0)


@pytest.mark.parametrize("target", ["cell", "flop"])
def test_cell_spec_twin(target, nets, baseline, monkeypatch):
    """The human description of the cell is no input of its characterization."""
    h0 = baseline(target)
    name = name_of(target)
    monkeypatch.setitem(CELLS, name, dataclasses.replace(CELLS[name], function="another text"))
    assert_kept(target, nets, h0)


# -- no term (macro): the register flop's Liberty block -------------------------------------------

def test_register_flop_liberty_is_no_term(nets, baseline, tmp_path, monkeypatch):
    """The macro's input constraints are the register flop's, derived by the writer from
    the cells' Liberty (macro_views.derive_constraints): a cells' Liberty whose flop record
    or setup value changed keeps the macro's hash (the macro Liberty written from it then
    differs from the committed one: tests/test_records.py compares every view)."""
    h0 = baseline("macro")
    text = liberty.lib_path(CORNER).read_text()
    rec = liberty.recorded_hashes(text)
    planted = tmp_path / "planted.lib"
    start = text.index(f"  cell ({FLOP}) {{")
    i = text.index("timing_type : setup_rising", start)
    m = re.compile(r'values \( \\\n\s+"(\d)').search(text, i)
    j = m.start(1)
    planted.write_text((text[:j] + str((int(text[j]) + 1) % 10) + text[j + 1:]).replace(rec[FLOP], "0" * len(rec[FLOP])))
    monkeypatch.setattr(liberty, "lib_path", lambda c: planted)
    assert_kept("macro", nets, h0)


# -- the block flows: benches/block.inputs_hash and benches/kit_decoder._inputs_hash -------------
# A world of their own in tmp_path: flow files, views and the kit Liberty copied or linked,
# ORFS mirrored as links, two small GDS, a cells.cdl, fake tools printing the real tools'
# versions, and a stamp that makes the flow current. Its toolchain digest equals the
# real one (the mirror is faithful); each plant then changes one input.

def _gds(path: Path, boxes: int) -> Path:
    import klayout.db as db
    ly = db.Layout()
    c = ly.create_cell("TOP")
    for k in range(boxes):
        c.shapes(ly.layer(8, 0)).insert(db.Box(1000 * k, 0, 1000 * k + 500, 500))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def _redated(data: bytes) -> bytes:
    """A GDS with every BGNLIB/BGNSTR date one year later (what a rewrite of the same
    layout a year on looks like)."""
    out, i = bytearray(data), 0
    while i + 4 <= len(data):
        n, rec = struct.unpack(">HB", data[i:i + 3])
        if n < 4:
            break
        if rec in (0x01, 0x05):
            for k in range(i + 4, i + n, 12):               # two dates of six int16 each
                y = struct.unpack(">h", data[k:k + 2])[0]
                out[k:k + 2] = struct.pack(">h", y + 1)
        i += n
    assert bytes(out) != data
    return bytes(out)


def _mirror(src: Path, dst: Path) -> None:
    """dst: every file under src, as a link."""
    for f in sorted(src.rglob("*")):
        if f.is_file():
            t = dst / f.relative_to(src)
            t.parent.mkdir(parents=True, exist_ok=True)
            t.symlink_to(f)


@pytest.fixture(scope="module")
def real_flow():
    """The real toolchain digest and tool outputs (taken once)."""
    block._TOOLS = None
    digest = block.toolchain_digest()
    return digest, {t: tool_output(t, arg) for t, arg in block.TOOLS}


@pytest.fixture
def world(tmp_path, monkeypatch, real_flow):
    w = tmp_path / "world"
    orfs, kit = w / "orfs", w / "kit"
    (orfs).mkdir(parents=True)
    (orfs / "Makefile").symlink_to(block.FLOW_HOME / "Makefile")
    for sub in ("scripts", "util", f"platforms/{block.PLATFORM}"):
        _mirror(block.FLOW_HOME / sub, orfs / sub)
    _mirror(pdk.stdcell_dir() / "lib", kit / "lib")
    for name, src in (("block", block.FLOW_SRC), ("kit_decoder", kit_decoder.FLOW_SRC)):
        for f in sorted(src.iterdir()):
            same_copy(f, w / "flow" / name / f.name)
    lib = w / "lib"
    views = block.view_files()
    for v in views:
        same_copy(v, lib / v.name)
    _gds(w / "build" / "gds" / "uvtspcslice.gds", 2)
    _gds(w / "macro" / f"{block.MACRO.name}.gds", 3)
    (w / "work").mkdir()
    (w / "work" / "cells.cdl").write_text("* cells\n.SUBCKT a X VDD VSS\n.ENDS a\n")
    monkeypatch.setattr(block, "FLOW_HOME", orfs)
    monkeypatch.setattr(pdk, "stdcell_dir", lambda: kit)
    monkeypatch.setattr(block, "FLOW_SRC", w / "flow" / "block")
    monkeypatch.setattr(kit_decoder, "FLOW_SRC", w / "flow" / "kit_decoder")
    monkeypatch.setattr(block, "LIB", lib)
    monkeypatch.setattr(block, "BUILD", w / "build")
    monkeypatch.setattr(block, "macro_dir", lambda ms: w / "macro")
    monkeypatch.setattr(block, "WORK", w / "work")
    monkeypatch.setattr(kit_decoder, "WORK", w / "kit_work")
    monkeypatch.setattr(block, "cpus", lambda: 2)
    monkeypatch.setattr(kit_decoder, "cpus", lambda: 2)
    fake_tools(monkeypatch, w / "tools", real_flow[1])
    fresh_toolchain(monkeypatch)
    assert block.toolchain_digest() == real_flow[0], "the mirrored ORFS and kit are not the real ones"
    # the flows are current: results in place, stamps of this world's hashes
    for p in list(block.paths().values()) + list(kit_decoder._paths().values()):
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text("")
    (w / "work" / "inputs.json").write_text(json.dumps({"hash": block.inputs_hash()}))
    (w / "kit_work").mkdir(exist_ok=True)
    (w / "kit_work" / "inputs.json").write_text(json.dumps({"hash": kit_decoder._inputs_hash()}))
    assert block.flow_done() and kit_decoder._flow_done()
    return w


def flows_now(monkeypatch) -> tuple[str, bool, str, bool]:
    fresh_toolchain(monkeypatch)
    return block.inputs_hash(), block.flow_done(), kit_decoder._inputs_hash(), kit_decoder._flow_done()


def assert_flows(monkeypatch, h0, block_moves: bool, kit_moves: bool):
    hb, db_, hk, dk = flows_now(monkeypatch)
    assert (hb != h0[0], not db_) == (block_moves, block_moves), \
        f"block: hash {'kept' if hb == h0[0] else 'moved'}, flow_done {db_}"
    assert (hk != h0[2], not dk) == (kit_moves, kit_moves), \
        f"kit decoder: hash {'kept' if hk == h0[2] else 'moved'}, flow_done {dk}"


def test_block_world_twin(world, monkeypatch):
    """Taken again, and with every file of the world rewritten with its own bytes, the
    hashes keep."""
    h0 = flows_now(monkeypatch)
    assert h0[1] and h0[3]
    for f in sorted(world.rglob("*")):
        if f.is_file() and not f.is_symlink() and f.parent.name != "tools":
            f.write_bytes(f.read_bytes())
    assert_flows(monkeypatch, h0, False, False)


@pytest.mark.parametrize("f", block.FLOW_FILES)
def test_block_flow_file_term(f, world, monkeypatch):
    h0 = flows_now(monkeypatch)
    one_byte_changed(block.FLOW_SRC / f, block.FLOW_SRC / f)
    assert_flows(monkeypatch, h0, True, False)


@pytest.mark.parametrize("f", kit_decoder.INPUTS)
def test_kit_decoder_flow_file_term(f, world, monkeypatch):
    h0 = flows_now(monkeypatch)
    one_byte_changed(kit_decoder.FLOW_SRC / f, kit_decoder.FLOW_SRC / f)
    assert_flows(monkeypatch, h0, False, True)


@pytest.mark.parametrize("i", range(len(block.view_files())), ids=[v.name for v in block.view_files()])
def test_block_view_term(i, world, monkeypatch):
    h0 = flows_now(monkeypatch)
    v = block.view_files()[i]
    one_byte_changed(v, v)
    assert_flows(monkeypatch, h0, True, False)


@pytest.mark.parametrize("which", [0, 1], ids=["library", "macro"])
def test_block_gds_term(which, world, monkeypatch):
    """The same layout rewritten later (other dates) keeps the hash; one more shape
    moves it."""
    h0 = flows_now(monkeypatch)
    g = block.gds_files()[which]
    g.write_bytes(_redated(g.read_bytes()))
    assert_flows(monkeypatch, h0, False, False)
    _gds(g, 4)
    assert_flows(monkeypatch, h0, True, False)


def test_block_schematics_term(world, monkeypatch):
    h0 = flows_now(monkeypatch)
    p = block.cells_cdl_path()
    one_byte_changed(p, p)
    assert_flows(monkeypatch, h0, True, False)


def test_core_count_term(world, monkeypatch):
    """NUM_CORES: 3 usable CPUs move both hashes; the kit decoder runs on at most 4, so
    5 CPUs after 4 keep its hash and move the block's."""
    h0 = flows_now(monkeypatch)
    assert block.inputs_hash(2) == h0[0]
    monkeypatch.setattr(block, "cpus", lambda: 3)
    monkeypatch.setattr(kit_decoder, "cpus", lambda: 3)
    assert_flows(monkeypatch, h0, True, True)
    monkeypatch.setattr(kit_decoder, "cpus", lambda: 4)
    h4 = kit_decoder._inputs_hash()
    monkeypatch.setattr(kit_decoder, "cpus", lambda: 5)
    assert kit_decoder._inputs_hash() == h4 != h0[2]


@pytest.mark.parametrize("tool", [t for t, _ in block.TOOLS])
def test_flow_tool_version_term(tool, world, monkeypatch, real_flow):
    h0 = flows_now(monkeypatch)
    outs = dict(real_flow[1])
    outs[tool] = outs[tool].rstrip() + ".1\n"
    fake_tools(monkeypatch, world / "tools2", outs)
    assert_flows(monkeypatch, h0, True, True)


def _orfs_cases() -> list[str]:
    """One file of each kind toolchain_digest takes from ORFS, the platform and the kit."""
    plat = f"platforms/{block.PLATFORM}"
    return ["orfs/Makefile", "orfs/scripts/global_place.tcl", "orfs/scripts/variables.mk",
            "orfs/scripts/flow.sh", "orfs/scripts/synth.sh", "orfs/scripts/abc_speed.script",
            "orfs/scripts/variables.yaml", "orfs/scripts/defaults.py", "orfs/util/def2stream.py",
            "orfs/util/utils.mk", f"orfs/{plat}/setRC.tcl", f"orfs/{plat}/config.mk",
            f"orfs/{plat}/rcx_patterns.rules", f"orfs/{plat}/cells_latch.v", f"orfs/{plat}/cells_clkgate.v",
            f"orfs/{plat}/sg13g2.lyt", f"orfs/{plat}/sg13g2.map", f"orfs/{plat}/fill.json",
            f"orfs/{plat}/lib/sg13g2_stdcell_typ_1p20V_25C.lib", f"orfs/{plat}/lef/sg13g2_tech.lef",
            f"orfs/{plat}/lef/sg13g2_stdcell.lef", f"orfs/{plat}/gds/sg13g2_stdcell.gds",
            "kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib", "kit/lib/sg13g2_stdcell_slow_1p08V_125C.lib"]


@pytest.mark.parametrize("rel", _orfs_cases())
def test_flow_toolchain_file_term(rel, world, monkeypatch):
    h0 = flows_now(monkeypatch)
    replace_link(world / rel)
    assert_flows(monkeypatch, h0, True, True)



def _full_digest(monkeypatch) -> str:
    """The toolchain digest read from every file again (nothing kept)."""
    monkeypatch.setattr(block, "_DIGESTS", {})
    fresh_toolchain(monkeypatch)
    return block.toolchain_digest()


def test_toolchain_digest_kept_by_file_status_equals_the_full_one(world, monkeypatch):
    """Taken again with the files unchanged, the kept digest is the one read from every
    file; a digest is kept only when no file changed within block.RACY_S (just past the
    window: kept; just inside: read, not kept)."""
    import time
    full = _full_digest(monkeypatch)
    assert len(block._DIGESTS) == 1
    fresh_toolchain(monkeypatch)
    assert block.toolchain_digest() == full                       # the kept one
    f = world / "orfs" / "Makefile"
    same_copy(f.resolve(), f.with_suffix(".tmp")).replace(f)     # the same bytes, a file changed now
    s = f.stat()
    changed = max(s.st_mtime, s.st_ctime)
    for after, kept in ((block.RACY_S * 1.05, True), (block.RACY_S * 0.95, False)):
        monkeypatch.setattr(time, "time", lambda a=after: changed + a)
        assert _full_digest(monkeypatch) == full
        assert bool(block._DIGESTS) == kept, (after, kept)


def test_toolchain_digest_moves_with_a_file_changed_in_place_at_its_old_mtime(world, monkeypatch):
    """A file of the toolchain rewritten in place with one byte changed (the same inode and
    size) and its mtime set back: the kept digest is not taken (its status differs by
    ctime) and the digest moves to the one read from the new bytes."""
    import os
    f = world / "orfs" / "Makefile"
    same_copy(f.resolve(), f.with_suffix(".tmp")).replace(f)
    monkeypatch.setattr(block, "RACY_S", 0.0)                    # the status alone decides
    before = _full_digest(monkeypatch)
    assert block._DIGESTS
    st = f.stat()
    one_byte_changed(f, f)
    os.utime(f, ns=(st.st_atime_ns, st.st_mtime_ns))
    assert (f.stat().st_ino, f.stat().st_size, f.stat().st_mtime_ns) == (st.st_ino, st.st_size, st.st_mtime_ns)
    fresh_toolchain(monkeypatch)                                  # the kept digests stay
    moved = block.toolchain_digest()
    assert moved != before and moved == _full_digest(monkeypatch)

# -- term (flows): the spec values, through the SDC and config.mk -----------------------------
# The flows read the spec through their SDC files and config.mk (tests/test_spec.py holds
# each to [sdc.<flow>] and its clock); a spec value changed makes the committed flow files
# disagree, and the files brought back into agreement move the flow's hash.

SDC_META = {"design", "file", "period_key"}
CONFIG_KEYS = {"lib_files_corner", "hold_slack_margin_ns", "setup_slack_margin_ns"}   # config.mk values
SDC_CASES = [(s, f"sdc.{s}.{k}") for s in ("block", "kit_decoder")
             for k in lookup(load(), f"sdc.{s}") if k not in SDC_META] \
    + [(s, f"clocks.{lookup(load(), f'sdc.{s}.period_key')}") for s in ("block", "kit_decoder")]


@pytest.mark.parametrize("section,key", SDC_CASES, ids=[k for _, k in SDC_CASES])
def test_flow_spec_value_reaches_the_sdc(section, key):
    text = (ROOT / lookup(load(), f"sdc.{section}.file")).read_text()
    d = copy.deepcopy(load())
    tbl = d
    *path, leaf = key.split(".")
    for p in path:
        tbl = tbl[p]
    tbl[leaf] = other(tbl[leaf])
    if key.split(".")[-1] in CONFIG_KEYS:         # held in config.mk: the whole flow is judged
        from tests.test_spec import FLOW_LIBS
        assert sdc.flow_problems(section, FLOW_LIBS[section]) == []
        assert sdc.flow_problems(section, FLOW_LIBS[section], data=d), \
            f"{key} changed in the spec: the committed flow still agrees"
        return
    ports = sdc.flow_ports(section)
    assert sdc.compare_sdc(text, section, ports) == []
    assert sdc.compare_sdc(text, section, ports, d), f"{key} changed in the spec: the committed SDC still agrees"


@pytest.mark.parametrize("section", ["block", "kit_decoder"])
def test_flow_period_change_moves_the_flow_hash(section, world, monkeypatch):
    """The clock period 2.0 -> 2.5 ns in a spec copy: the SDC rewritten to agree with it
    moves that flow's hash alone."""
    h0 = flows_now(monkeypatch)
    key = f"clocks.{lookup(load(), f'sdc.{section}.period_key')}"
    use_spec(monkeypatch, spec_copy(world / "spec.toml", key, 2.5))
    src = {"block": block.FLOW_SRC, "kit_decoder": kit_decoder.FLOW_SRC}[section]
    f = src / "constraint.sdc"
    ports = sdc.flow_ports(section)
    assert sdc.compare_sdc(f.read_text(), section, ports)
    one_byte_changed(f, f, "set clk_period 2.0\n", "set clk_period 2.5\n")
    assert sdc.compare_sdc(f.read_text(), section, ports) == []
    assert_flows(monkeypatch, h0, section == "block", section == "kit_decoder")


# -- the kit decoder's figures (benches/kit_decoder.figures_hash) --------------------------------
# The figures are measured by the macro bench on the routed kit decoder; they are reused
# while figures_hash -- the flow's inputs, the ngspice netlist, the bench code, the ngspice
# toolchain, Icarus, the corner, the spec values the bench reads -- is unchanged.

FIG_DETAILS = {"cell_count": 1, "core_area": 1.0, "die_area": 1.0, "compared": 1, "model_match": True,
               "mismatches": []}


@pytest.fixture
def figs(world, tmp_path, monkeypatch):
    """A small kit-decoder netlist and stored figures keyed by
    its figures_hash; measure() is replaced by a recorder."""
    net = tmp_path / "kit.spice"
    net.write_text("* kit decoder\n.subckt kit_dec5to32 CLK WL_0 VDD VSS\nX0 CLK WL_0 VDD VSS inv\n"
                   "C0 CLK VSS 1.23456f\nC1 WL_0 VSS 0.54321f\n.ends kit_dec5to32\n")
    calls = []
    monkeypatch.setattr(kit_decoder, "spice_netlist", lambda: net)
    monkeypatch.setattr(kit_decoder, "measure", lambda n=None: calls.append(n) or {"measured": True})
    key = kit_decoder.figures_hash(net)
    (kit_decoder.WORK / "figures.json").write_text(json.dumps(
        {"inputs": key, "figures": {"delay": 0.5}, "details": FIG_DETAILS}))
    assert kit_decoder.figures()["delay"] == 0.5 and calls == []
    return net, key, calls


def assert_figures(monkeypatch, figs, moved: bool):
    net, key, calls = figs
    fresh_toolchain(monkeypatch)
    assert (kit_decoder.figures_hash(net) != key) == moved, "figures_hash " + ("kept" if moved else "moved")
    out = kit_decoder.figures()
    assert (out == {"measured": True}) == moved and len(calls) == int(moved), \
        "stored figures " + ("reused" if moved else "measured again")


def test_figures_twin(figs, monkeypatch):
    assert_figures(monkeypatch, figs, False)


def test_figures_flow_term(figs, monkeypatch):
    """The RTL changed: the key moves, and no figures are given until the flow runs again."""
    net, key, calls = figs
    f = kit_decoder.FLOW_SRC / "dec5to32.v"
    one_byte_changed(f, f)
    fresh_toolchain(monkeypatch)
    assert kit_decoder.figures_hash(net) != key
    assert kit_decoder.figures() is None and calls == []


def test_figures_netlist_term(figs, monkeypatch):
    """A net's capacitance 10 % larger moves the key; a fifth-digit change keeps it."""
    net = figs[0]
    net.write_text(net.read_text().replace("1.23456f", "1.23457f"))
    assert_figures(monkeypatch, figs, False)
    net.write_text(net.read_text().replace("1.23457f", "1.35802f"))
    assert_figures(monkeypatch, figs, True)


@pytest.mark.parametrize("mod", ["benches.kit_decoder", "benches.macro_bench", "netlist"])
def test_figures_code_term(mod, figs, tmp_path, monkeypatch):
    m = _module(mod)
    src = Path(m.__file__)
    monkeypatch.setattr(m, "__file__", str(same_copy(src, tmp_path / "same" / src.name)))
    assert_figures(monkeypatch, figs, False)
    monkeypatch.setattr(m, "__file__", str(one_byte_changed(src, tmp_path / "changed" / src.name)))
    assert_figures(monkeypatch, figs, True)


def test_figures_ngspice_term(figs, ngspice_v, tmp_path, monkeypatch):
    fake_tools(monkeypatch, tmp_path / "ng", {"ngspice": ngspice_v.replace("ngspice-", "ngspice-9")})
    assert_figures(monkeypatch, figs, True)


def test_figures_model_file_term(figs, tmp_path, monkeypatch):
    lib = _models_mirror(tmp_path / "m")
    monkeypatch.setattr(pdk, "models_lib", lambda: lib)
    assert_figures(monkeypatch, figs, False)
    replace_link(lib)
    assert_figures(monkeypatch, figs, True)


def test_figures_icarus_term(figs, tmp_path, monkeypatch):
    v = tool_output("iverilog", "-V")
    fake_tools(monkeypatch, tmp_path / "iv", {"iverilog": v})
    assert_figures(monkeypatch, figs, False)
    fake_tools(monkeypatch, tmp_path / "iv2", {"iverilog": v.replace("version", "version 99", 1)})
    assert_figures(monkeypatch, figs, True)


def test_figures_corner_term(figs, monkeypatch):
    c = sim.CORNERS[kit_decoder.CORNER]
    monkeypatch.setitem(sim.CORNERS, kit_decoder.CORNER, dataclasses.replace(c, temp=c.temp + 5))
    assert_figures(monkeypatch, figs, True)


FIG_CASES = [leaf for k in kit_decoder.FIGURE_SPEC_KEYS for leaf in leaves(k)] + ["runs.reltol"]


@pytest.mark.parametrize("key", FIG_CASES)
def test_figures_spec_value_term(key, figs, monkeypatch):
    use_spec(monkeypatch, spec_copy(figs[0].parent / "spec.toml", key, other(lookup(load(), key))))
    assert_figures(monkeypatch, figs, True)


def test_figures_spec_twin(figs, monkeypatch):
    """A value the bench does not read (the cells' characterization slews) keeps the key."""
    use_spec(monkeypatch, spec_copy(figs[0].parent / "spec.toml", "characterization.dslew_ns", 0.06))
    assert_figures(monkeypatch, figs, False)


def test_figures_spec_keys_cover_the_bench_reads():
    reads = spec_reads((SRC / "benches/macro_bench.py").read_text()) \
        | spec_reads((SRC / "sim.py").read_text(), ("logic_bit", "header", "run_deck", "read_wrdata", "pwl")) \
        | spec_reads((SRC / "benches/kit_decoder.py").read_text(), ("measure", "spice_netlist"))
    hashed = set(kit_decoder.FIGURE_SPEC_KEYS) | {"runs.reltol", "runs.ngspice_threads"}
    assert unhashed_spec_reads(reads, hashed, kit_decoder.CORNER) == []


# -- term (flows): the code that runs ORFS ------------------------------------------------------

def _run_flow_with_a_make_variable(force: bool = False, cores: int | None = None):
    """run_flow, as if it passed one more variable to ORFS's make."""
    return block.run_flow(force, cores)


@pytest.mark.parametrize("mod", ["block", "kit_decoder"])
def test_flow_command_term(mod, world, monkeypatch):
    """run_flow replaced by other code moves that flow's hash; another function of the
    module replaced (the report writer) keeps it."""
    h0 = flows_now(monkeypatch)
    m = {"block": block, "kit_decoder": kit_decoder}[mod]
    monkeypatch.setattr(block, "report_text", lambda res: "another report")
    assert_flows(monkeypatch, h0, False, False)
    monkeypatch.setattr(m, "run_flow", _run_flow_with_a_make_variable)
    assert_flows(monkeypatch, h0, mod == "block", mod == "kit_decoder")


# -- terms added with the ngspice build line; the cell's area is none --

@pytest.mark.parametrize("target", ["cell", "macro"])
def test_ngspice_solver_term(target, nets, baseline, ngspice_v, tmp_path, monkeypatch):
    h0 = baseline(target)
    assert "Compiled with KLU" in ngspice_v
    fake_tools(monkeypatch, tmp_path, {"ngspice": ngspice_v.replace("Compiled with KLU", "Compiled with Sparse")})
    fresh_toolchain(monkeypatch)
    assert_moved(target, nets, h0)


def test_cell_area_is_no_term(nets, baseline, monkeypatch):
    """The cell's width is the Liberty writer's (its area), not the characterization's
    (which reads the extracted netlist): another width keeps the hash."""
    h0 = baseline("cell")
    monkeypatch.setitem(CELLS, CELL, dataclasses.replace(CELLS[CELL], sites=CELLS[CELL].sites + 1))
    assert_kept("cell", nets, h0)
