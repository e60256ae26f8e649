"""Characterize every cell at every corner (in parallel) and write the Liberty files.

Results are kept in build/char/<cell>/<corner>.json; the Liberty writer reads them.
"""
from __future__ import annotations

import json
import math
import time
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


def spec_values(corner: str) -> str:
    """The spec values a characterization (and its Liberty) reads: its tables and
    criteria, the constraint load, the limits the Liberty states and the corner (the
    run settings are in sim.toolchain_digest)."""
    from .spec import spec
    keys = ("characterization", "limits", "loads.constraint_pf", "thresholds", "liberty",
            "clocks.clock_transition_ns", f"corners.{corner}")
    return repr([(k, spec(k)) for k in keys])


def input_hash(name: str, corner: str, netlist: Path | None = None) -> str:
    """What a characterization result depends on: the extracted netlist, the
    characterization code (characterize.py, logic.py, and characterize_ff.py for a
    flop), the netlist reader, the Liberty writer, the deck header and toolchain
    (ngspice version, model files, thread count: sim.toolchain_digest), the spec values
    it reads and the cell's spec. A stored result with the same hash is reused by
    `make views` (a clean checkout, as in CI, always recomputes). Not a term: the CLK
    max_transition the Liberty writer takes from the chain bench's results
    (clocklimit.py, reports/chain.json), which no characterization reads;
    tests/test_chain.py holds every committed one to those results instead."""
    import hashlib
    from . import characterize, logic, netlist as netlist_mod
    from .sim import toolchain_digest
    from .views import liberty as liberty_mod
    spec = get(name)
    h = hashlib.sha256()
    from .verify.extract import digest_text
    h.update(digest_text(netlist or BUILD / "pex" / name / f"{name}.pex.spice"))
    for mod in (characterize, logic, netlist_mod, liberty_mod):   # benches, reader, writer
        h.update(Path(mod.__file__).read_bytes())
    if spec.kind == "ff":
        from . import characterize_ff
        h.update(Path(characterize_ff.__file__).read_bytes())
        h.update(repr((spec.next_state, spec.clear, spec.preset)).encode())
    h.update(repr((spec.kind, spec.pins, spec.clock, spec.logic, spec.functions,
                   spec.inputs, spec.outputs, spec.funcs, liberty_mod.area(spec))).encode())
    h.update(repr(CORNERS[corner]).encode())
    h.update(spec_values(corner).encode())
    h.update(toolchain_digest().encode())
    return h.hexdigest()[:16]


def _job(name: str, corner: str) -> tuple[str, str, float]:
    from . import characterize as char_mod
    shared = char_mod._SLOTS
    if shared is None:
        return _run_job(name, corner)
    with shared[3].get_lock():
        shared[3].value += 1
    try:
        return _run_job(name, corner)
    finally:
        with shared[3].get_lock():
            shared[3].value -= 1


FAILED = 1e29      # the decks' `let x = -1e30`: a measurement that failed reads as -1e30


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


def _run_job(name: str, corner: str) -> tuple[str, str, float]:
    spec = get(name)
    t = time.time()
    net = BUILD / "pex" / name / f"{name}.pex.spice"
    run_dir = CHAR / name / corner
    stamp = CHAR / name / f"{corner}.hash"
    key = input_hash(name, corner)
    out = CHAR / name / (f"{corner}.json" if spec.kind != "tie" else f"{corner}.leak")
    if stamp.exists() and stamp.read_text() == key and out.exists():
        return name, corner, 0.0
    if spec.kind in ("logic", "comb", "domino", "ff"):
        from .characterize_ff import characterize_ff
        fn = {"logic": characterize, "comb": characterize_comb, "domino": characterize_domino,
              "ff": characterize_ff}[spec.kind]
        ch = checked(fn(spec, net, corner, run_dir), name, corner)
        ch.save(CHAR / name / f"{corner}.json")
    else:
        leak = static_leakage(spec, net, corner, run_dir)
        if not math.isfinite(leak) or abs(leak) >= FAILED:
            raise FailedMeasurement(f"{name} {corner}: leakage = {leak!r} (nothing written; see {run_dir})")
        (CHAR / name).mkdir(parents=True, exist_ok=True)
        (CHAR / name / f"{corner}.leak").write_text(f"{leak!r}\n")
    from .runstamp import command, stamp as run_stamp
    (CHAR / name / f"{corner}.run").write_text(json.dumps(run_stamp(command())) + "\n")
    stamp.write_text(key)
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
        fresh: bool = False, pairs: list[tuple[str, str]] | None = None) -> dict:
    """Characterize every (cell, corner) of specs x corners (default: every corner of
    the spec), or the given pairs, in parallel; fresh=True ignores stored results (the
    regeneration test)."""
    specs = specs or select(None)
    corners = list(CORNERS) if corners is None else corners
    work = pairs or [(s.name, c) for s in specs if s.kind in CHARACTERIZED for c in corners]
    if fresh:
        for n, c in work:
            (CHAR / n / f"{c}.hash").unlink(missing_ok=True)
    for n in sorted({n for n, _ in work}):      # extraction is quick and serial
        build_cell(get(n))
        extract(gds_path(n), n)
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
    res = pool_progress(_job, work, lambda r: f"characterized {r[0]} at {r[1]} "
                        + (f"in {r[2]:.0f} s" if r[2] else "(unchanged inputs: stored result)"), slots,
                        initializer=share_cores, initargs=(sem, slots, int(spec("runs.part_min_cases")), running))
    return {(name, corner): dt for name, corner, dt in res}


def recorded_run(name: str, corner: str) -> dict:
    """The run that measured a stored result (runstamp.stamp, written beside it)."""
    p = CHAR / name / f"{corner}.run"
    if not p.exists():
        raise FileNotFoundError(f"{p} missing: the stored result of {name} at {corner} names no run; "
                                "run `make views` (or `python -m uvtspcslice liberty`) to measure it again")
    return json.loads(p.read_text())


def stored_hash(name: str, corner: str) -> str:
    """The input hash of a stored characterization result ('' if none)."""
    stamp = CHAR / name / f"{corner}.hash"
    return stamp.read_text() if stamp.exists() else ""


def load(corner: str, specs: list[CellSpec]) -> tuple[dict, dict]:
    chars, leak = {}, {}
    for s in specs:
        if s.kind in ("logic", "comb", "domino", "ff"):
            chars[s.name] = checked(Char.load(CHAR / s.name / f"{corner}.json"), s.name, corner)
        elif s.kind == "tie":
            leak[s.name] = float((CHAR / s.name / f"{corner}.leak").read_text())
            if not math.isfinite(leak[s.name]) or abs(leak[s.name]) >= FAILED:
                raise FailedMeasurement(f"{s.name} {corner}: stored leakage {leak[s.name]!r}")
    return chars, leak


def write_all(corners=None) -> list[Path]:
    specs = select(None)
    out = []
    for c in (list(CORNERS) if corners is None else corners):
        chars, leak = load(c, specs)
        hashes = {s.name: stored_hash(s.name, c) for s in specs}
        out.append(liberty.write(c, specs, chars, leak, hashes))
    return out
