"""Characterize every cell at every corner (in parallel) and write the Liberty files.

Each (cell, corner) is measured in its run folder build/char/<cell>/<corner>/ and stored
as a record, results/cells/<cell>/<corner>.json (results.py: its data, its run and the
terms of its input hash); the Liberty writer reads the records alone.
"""
from __future__ import annotations

import math
import time
from dataclasses import asdict
from pathlib import Path

from . import BUILD
from .util import pool_progress
from .build import build_cell, gds_path
from .characterize import (Char, characterize, characterize_comb, characterize_domino, share_cores,
                           static_leakage)
from .library import CellSpec, get, select
from .sim import CORNERS
from .verify.extract import extract
from .views import liberty

CHAR = BUILD / "char"


def _code(kind: str) -> list:
    """The modules that write a cell's decks and read their output."""
    from . import characterize, logic, netlist as netlist_mod
    mods = [characterize, logic, netlist_mod]
    if kind == "ff":
        from . import characterize_ff
        mods.append(characterize_ff)
    return mods


def spec_keys(kind: str) -> set[str]:
    """The spec keys a cell's characterization reads (its code's, and the deck header's
    and run settings' of sim.py)."""
    from . import sim
    from .results import spec_keys as keys_of
    return keys_of([(m, None) for m in _code(kind)] + [(sim, ("header", "run_deck"))])


def input_terms(name: str, corner: str, netlist: Path | None = None) -> dict[str, str]:
    """What sets a cell's characterized numbers, term by term (results.py): the
    extracted netlist, each code file that writes the decks and reads their output
    (characterize.py, logic.py, netlist.py, and characterize_ff.py for a flop), each spec
    value that code reads, the corner, the toolchain (ngspice version, model files,
    .spiceinit, deck header: sim.toolchain_digest) and the cell's own description. Not a
    term: the Liberty writer, the datasheets, the checks of a result (they read the
    stored record), the CLK max_transition the Liberty takes from the chain bench."""
    from .results import code_terms, netlist_digest, short, spec_terms
    from .sim import toolchain_digest
    spec = get(name)
    terms = {"netlist": netlist_digest(netlist or BUILD / "pex" / name / f"{name}.pex.spice")}
    terms.update(code_terms(_code(spec.kind)))
    terms.update(spec_terms(spec_keys(spec.kind), corner))
    terms["corner"] = short(repr(CORNERS[corner]))
    terms["toolchain"] = toolchain_digest()[:16]
    cell = (spec.kind, spec.pins, spec.clock, spec.logic, spec.functions, spec.inputs, spec.outputs, spec.funcs)
    if spec.kind == "ff":
        cell += (spec.next_state, spec.clear, spec.preset)
    terms["cell"] = short(repr(cell))
    return terms


def input_hash(name: str, corner: str, netlist: Path | None = None) -> str:
    """The hash of input_terms: a stored record with this hash is reused."""
    from .results import hash_of
    return hash_of(input_terms(name, corner, netlist))


def _job(name: str, corner: str, fresh: bool, stamp: dict, root: Path | None) -> tuple[str, str, float]:
    from . import characterize as char_mod
    shared = char_mod._SLOTS
    if shared is None:
        return _run_job(name, corner, fresh, stamp, root)
    with shared[3].get_lock():
        shared[3].value += 1
    try:
        return _run_job(name, corner, fresh, stamp, root)
    finally:
        with shared[3].get_lock():
            shared[3].value -= 1


from .results import FAILED  # noqa: E402  (one failure bound for the records and this scan)


def result_problems(ch: Char) -> list[str]:
    """Every field of a characterization result that holds a failed measurement (the decks'
    failure value, at or past -1e29 or 1e29), NaN or infinity, named by its place: delay and
    transition tables, energies, clock-pin energies, constraints, leakage, capacitances."""
    import math
    out = []

    def walk(where: str, x) -> None:
        if isinstance(x, dict):
            for k, v in x.items():
                walk(f"{where}[{k}]", v)
        elif isinstance(x, (list, tuple)):
            for k, v in enumerate(x):
                walk(f"{where}[{k}]", v)
        elif isinstance(x, (int, float)) and not isinstance(x, bool):
            if not math.isfinite(x) or abs(x) >= FAILED:
                out.append(f"{where} = {x!r}")
        else:
            out.append(f"{where} is {type(x).__name__}, not a number")
    for f in ("vdd", "temp", "slews", "loads", "cslews", "delay", "power", "clk_power", "constraints",
              "leakage", "caps", "stretch"):
        walk(f, getattr(ch, f))
    return out


def checked(ch: Char, name: str, corner: str) -> Char:
    """The result, or FailedMeasurement naming the cell, the corner and each failed field."""
    bad = result_problems(ch)
    if bad:
        raise FailedMeasurement(f"{name} {corner}: {len(bad)} failed measurement(s): {'; '.join(bad[:8])}"
                                f"{' ...' if len(bad) > 8 else ''} (nothing written; see {CHAR / name / corner})")
    return ch


class FailedMeasurement(RuntimeError):
    pass


def _run_job(name: str, corner: str, fresh: bool, stamp: dict, root: Path | None) -> tuple[str, str, float]:
    """Measure one (cell, corner) into its run folder build/char/<cell>/<corner>/ and store
    the record (results/cells/<cell>/<corner>.json); a stored record of the same input
    hash is kept unless fresh."""
    from . import results
    spec = get(name)
    t = time.time()
    net = BUILD / "pex" / name / f"{name}.pex.spice"
    run_dir = CHAR / name / corner
    terms = input_terms(name, corner)
    if not fresh and results.stored_hash("cells", name, corner, root) == results.hash_of(terms):
        return name, corner, 0.0
    if spec.kind in ("logic", "comb", "domino", "ff"):
        from .characterize_ff import characterize_ff
        fn = {"logic": characterize, "comb": characterize_comb, "domino": characterize_domino,
              "ff": characterize_ff}[spec.kind]
        data = asdict(checked(fn(spec, net, corner, run_dir), name, corner))
    else:
        leak = static_leakage(spec, net, corner, run_dir)
        if not math.isfinite(leak) or abs(leak) >= FAILED:
            raise FailedMeasurement(f"{name} {corner}: leakage = {leak!r} (nothing written; see {run_dir})")
        data = {"leakage": leak}
    results.write("cells", name, corner, terms, stamp, data, root)
    return name, corner, time.time() - t


CHARACTERIZED = ("logic", "comb", "domino", "ff", "tie")


def _cost(name: str) -> int:
    """Rough relative cost of a job (longest first keeps all workers busy)."""
    spec = get(name)
    net = BUILD / "pex" / name / f"{name}.pex.spice"
    size = len(net.read_text().splitlines()) if net.exists() else 50
    if spec.kind == "ff":                      # constraints of every data and async pin
        return size * (len(spec.inputs) + 1) * 8
    return size * (len(spec.inputs) + len(spec.outputs)) * (4 if spec.kind == "logic" else 1)


def run(specs: list[CellSpec] | None = None, corners=None, jobs: int | None = None,
        fresh: bool = False, pairs: list[tuple[str, str]] | None = None, root: Path | None = None,
        run_stamp: dict | None = None) -> dict:
    """Characterize every (cell, corner) of specs x corners (default: every corner of
    the spec), or the given pairs, in parallel, into the records under root (default
    results/); fresh=True measures every one, else only those whose stored record is
    missing or stale. run_stamp: the run to record (default: this one, as it starts)."""
    from .runstamp import command, stamp
    run_stamp = run_stamp or stamp(command())
    specs = specs or select(None)
    corners = list(CORNERS) if corners is None else corners
    work = pairs or [(s.name, c) for s in specs if s.kind in CHARACTERIZED for c in corners]
    for n in sorted({n for n, _ in work}):      # extraction is quick and serial
        build_cell(get(n))
        extract(gds_path(n), n)
    if not fresh:
        from . import results
        work = [(n, c) for n, c in work
                if results.stored_hash("cells", n, c, root) != input_hash(n, c)]
        print(f"  {len(work)} (cell, corner) records missing or stale", flush=True)
        if not work:
            return {}
    work.sort(key=lambda w: -_cost(w[0]))
    # the workers share one ngspice slot per core: a bench is cut into parts that wait for
    # a free slot, so the last long jobs fill the cores the finished ones leave
    import multiprocessing
    from .spec import spec
    from .util import cpus
    slots = max(1, min(jobs or cpus(), cpus()))
    ctx = multiprocessing.get_context("fork")
    sem, running = ctx.Semaphore(slots), ctx.Value("i", 0)
    print(f"  (cell, corner) characterizations, longest first, {slots} ngspice runs at once", flush=True)
    res = pool_progress(_job, [(n, c, fresh, run_stamp, root) for n, c in work],
                        lambda r: f"characterized {r[0]} at {r[1]} "
                        + (f"in {r[2]:.0f} s" if r[2] else "(unchanged inputs: stored result)"), slots,
                        initializer=share_cores, initargs=(sem, slots, int(spec("runs.part_min_cases")), running))
    return {(name, corner): dt for name, corner, dt in res}


def recorded_run(name: str, corner: str, root: Path | None = None) -> dict:
    """The run that measured a stored result (its record's run)."""
    from . import results
    return results.read("cells", name, corner, root)["run"]


def stored_hash(name: str, corner: str, root: Path | None = None) -> str:
    """The input hash of a stored characterization record ('' if none)."""
    from . import results
    return results.stored_hash("cells", name, corner, root)


def stale(corner: str, names: list[str] | None = None, netlists: dict[str, Path] | None = None,
          root: Path | None = None) -> list[str]:
    """A line per stored record at `corner` whose terms are not this checkout's, naming
    the terms that moved (a missing or unreadable record raises ResultError)."""
    from . import results
    names = names or [s.name for s in select(None) if s.kind in CHARACTERIZED]
    nets = netlists or {}
    out = []
    for n in names:
        line = results.stale_line("cells", n, corner, input_terms(n, corner, nets.get(n)), root)
        if line:
            out.append(line)
    return out


def load(corner: str, specs: list[CellSpec], root: Path | None = None) -> tuple[dict, dict]:
    """The stored records of the cells at a corner: {cell: Char}, {tie cell: leakage}."""
    from . import results
    chars, leak = {}, {}
    for s in specs:
        if s.kind in ("logic", "comb", "domino", "ff"):
            chars[s.name] = checked(results.read_as(Char, "cells", s.name, corner, root), s.name, corner)
        elif s.kind == "tie":
            data = results.read("cells", s.name, corner, root)["data"]
            if set(data) != {"leakage"}:
                raise results.ResultError(f"{results.path('cells', s.name, corner, root)}: a tie cell's "
                                          f"record holds its leakage alone, not {sorted(data)}; run `make views`")
            leak[s.name] = float(data["leakage"])
    return chars, leak


def write_all(corners=None, root: Path | None = None) -> list[Path]:
    """lib/uvtspcslice__<corner>.lib from the stored records."""
    specs = select(None)
    out = []
    for c in (list(CORNERS) if corners is None else corners):
        chars, leak = load(c, specs, root)
        hashes = {s.name: stored_hash(s.name, c, root) for s in specs}
        out.append(liberty.write(c, specs, chars, leak, hashes))
    return out
