"""Measured results as committed data, apart from the views written from them.

Every measurement a view, datasheet or report is written from is one record under
results/ (committed):

  results/cells/<cell>/<corner>.json     a cell's characterization (charlib)
  results/compare/<cell>/<corner>.json   its side-by-side bench against the kit cell
  results/compare/<cell>/hold.json       how long its dynamic node or flop holds
  results/compare/sg13g2_dfrbp_1/<corner>.json   the kit flop's figures
  results/macros/<macro>/<corner>.json   a decoder macro's characterization (macro_char)

A record holds its data, the run that measured it (runstamp: command, commit, date) and
the terms of what sets its numbers, each as a digest: the extracted netlist, each code
file that writes the decks and reads their output (its syntax tree less docstrings, so
a comment or docstring is no term), each spec value the code reads, the corner, the
toolchain (sim.toolchain_digest) and the part's own description. The record's hash is
that of its terms. A writer, a report or a check of a result is no term: the views are
written from the records alone (views/*, macro_views, report), and a record whose terms
have moved is stale, named with the terms that moved (`stale`).
"""
from __future__ import annotations

import ast
import functools
import hashlib
import json
import math
from pathlib import Path

from . import ROOT

RESULTS = ROOT / "results"
KINDS = ("cells", "compare", "macros")
FIELDS = ("kind", "name", "corner", "hash", "terms", "run", "data")


class ResultError(RuntimeError):
    """A record missing, unreadable, cut short, of another part, or holding a failed
    measurement; the message names the file and the fix."""


def short(data: bytes | str) -> str:
    if isinstance(data, str):
        data = data.encode()
    return hashlib.sha256(data).hexdigest()[:16]


def code_digest(path: Path | str, functions: tuple[str, ...] | None = None) -> str:
    """A code file's term: the digest of its syntax tree without docstrings (a comment,
    a docstring or a blank line moves nothing; any code change does); with functions,
    of those top-level definitions and what they use in the module (astread.closure)."""
    text = Path(path).read_text()
    return _code_digest(text, functions)


@functools.lru_cache(maxsize=256)
def _code_digest(text: str, functions: tuple[str, ...] | None) -> str:
    from .astread import closure
    tree = ast.parse(text)
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            b = node.body
            if b and isinstance(b[0], ast.Expr) and isinstance(b[0].value, ast.Constant) \
                    and isinstance(b[0].value.value, str):
                node.body = b[1:] or [ast.Pass()]
    if functions is not None:
        tree = ast.Module(body=closure(tree, functions), type_ignores=[])
    return short(ast.dump(tree))


def _split(m):
    """(module or path, functions or None) from a module, a path or such a pair."""
    return m if isinstance(m, tuple) else (m, None)


def code_terms(modules) -> dict[str, str]:
    """{'code <file under src/uvtspcslice>[:<functions>]': digest} of each module (or
    path, or (module, functions) pair)."""
    out = {}
    for item in modules:
        m, fns = _split(item)
        p = Path(m.__file__ if hasattr(m, "__file__") else m)
        if hasattr(m, "__name__"):
            name = m.__name__.split(".", 1)[1].replace(".", "/") + ".py"
        else:
            name = p.name
        out[f"code {name}" + (f":{','.join(sorted(fns))}" if fns else "")] = code_digest(p, fns)
    return out


def spec_terms(keys, corner: str | None = None) -> dict[str, str]:
    """{'spec <key>': digest of its value} of each key ('*' stands for the corner)."""
    from .spec import spec
    out = {}
    for k in sorted(keys):
        key = k.replace("*", corner) if corner else k
        out[f"spec {key}"] = short(repr(spec(key)))
    return out


def spec_keys(readers) -> set[str]:
    """The spec keys the code reads: (module or path, functions or None) pairs, as
    astread.spec_reads finds them."""
    from .astread import spec_reads
    keys: set[str] = set()
    for m, fns in readers:
        p = Path(m.__file__ if hasattr(m, "__file__") else m)
        keys |= spec_reads(p.read_text(), fns)
    return keys


def netlist_digest(netlist: Path) -> str:
    """An extracted netlist's term: the digest of extract.digest_text (capacitances to 3
    digits), taken once a process for each text."""
    return _netlist_digest(Path(netlist).read_text())


@functools.lru_cache(maxsize=256)
def _netlist_digest(text: str) -> str:
    from .verify.extract import digest_of
    return short(digest_of(text))


def bench_terms(netlists: dict[str, Path], modules, corner: str, extra: dict[str, str] | None = None,
                sim_functions: tuple[str, ...] = ("header", "run_deck", "read_wrdata")) -> dict[str, str]:
    """The terms of a bench's record: each extracted netlist it simulates ('netlist
    <label>'), each code module that writes its decks and reads their output, each spec
    value those modules (and sim.py's functions they call) read, the corner, the
    toolchain, and the extra terms given (the part's own description, a record it reads)."""
    from . import sim
    terms = {f"netlist {k}" if k else "netlist": netlist_digest(v) for k, v in netlists.items()}
    terms.update(code_terms(modules))
    terms.update(spec_terms(spec_keys([_split(m) for m in modules] + [(sim, sim_functions)]), corner))
    terms["corner"] = short(repr(sim.CORNERS[corner]))
    terms["toolchain"] = sim.toolchain_digest()[:16]
    terms.update(extra or {})
    return terms


def hash_of(terms: dict[str, str]) -> str:
    return short(json.dumps(terms, sort_keys=True))


def path(kind: str, name: str, corner: str, root: Path | None = None) -> Path:
    if kind not in KINDS:
        raise ValueError(f"no result kind {kind!r} (one of {', '.join(KINDS)})")
    return (root or RESULTS) / kind / name / f"{corner}.json"


def write(kind: str, name: str, corner: str, terms: dict[str, str], run: dict, data,
          root: Path | None = None) -> Path:
    """The record, written whole (a temporary file renamed): a failed run leaves the
    stored one as it was."""
    from .util import atomic_write
    bad = problems(data)
    if bad:
        raise ResultError(f"{kind}/{name}/{corner}: {len(bad)} failed measurement(s): {'; '.join(bad[:6])} "
                          "(nothing written)")
    rec = {"kind": kind, "name": name, "corner": corner, "hash": hash_of(terms), "terms": terms,
           "run": run, "data": data}
    return atomic_write(path(kind, name, corner, root), json.dumps(rec, indent=1, sort_keys=True) + "\n")


FAILED = 1e29      # the decks' `let x = -1e30`: a measurement that failed reads as -1e30


def problems(data, where: str = "data") -> list[str]:
    """Every number of a record's data that is a failed measurement (at or past 1e29 in
    magnitude), NaN or infinity, or a value that is no number, text, list, table or null
    (a hold bench's "held to the end"), by its place."""
    out = []
    if isinstance(data, dict):
        for k, v in data.items():
            out += problems(v, f"{where}[{k}]")
    elif isinstance(data, (list, tuple)):
        for k, v in enumerate(data):
            out += problems(v, f"{where}[{k}]")
    elif data is None:
        pass                    # a hold bench's "held to the end of the run"
    elif isinstance(data, bool):
        out.append(f"{where} is {data!r}, not a number")
    elif isinstance(data, (int, float)):
        if not math.isfinite(data) or abs(data) >= FAILED:
            out.append(f"{where} = {data!r}")
    elif not isinstance(data, str):
        out.append(f"{where} is {type(data).__name__}")
    return out


def read(kind: str, name: str, corner: str, root: Path | None = None) -> dict:
    """The record, checked whole: it exists, parses, holds every field, is of this part,
    its hash is that of its terms and its data holds no failed measurement."""
    p = path(kind, name, corner, root)
    fix = f"run `make views` (it measures {kind}/{name} at {corner} again)"
    if not p.exists():
        raise ResultError(f"{p} missing: no stored result of {name} at {corner}; {fix}")
    try:
        rec = json.loads(p.read_text())
    except (ValueError, UnicodeDecodeError) as e:
        raise ResultError(f"{p} is garbled or cut short ({e}); {fix}") from e
    if not isinstance(rec, dict) or any(f not in rec for f in FIELDS):
        miss = [f for f in FIELDS if not isinstance(rec, dict) or f not in rec]
        raise ResultError(f"{p} lacks {', '.join(miss)}; {fix}")
    if (rec["kind"], rec["name"], rec["corner"]) != (kind, name, corner):
        raise ResultError(f"{p} holds {rec['kind']}/{rec['name']}/{rec['corner']}, not {kind}/{name}/{corner}; {fix}")
    if not isinstance(rec["terms"], dict) or rec["hash"] != hash_of(rec["terms"]):
        raise ResultError(f"{p}: its hash {rec['hash']} is not that of its terms (the file was changed after results.write wrote it); {fix}")
    for f in ("command", "commit", "started"):
        if not isinstance(rec["run"], dict) or f not in rec["run"]:
            raise ResultError(f"{p}: its run names no {f}; {fix}")
    bad = problems(rec["data"])
    if bad:
        raise ResultError(f"{p}: {len(bad)} failed measurement(s): {'; '.join(bad[:6])}; {fix}")
    return rec


def read_as(cls, kind: str, name: str, corner: str, root: Path | None = None):
    """A record's data as the dataclass it was stored from (a field missing or unknown:
    ResultError naming the file)."""
    data = read(kind, name, corner, root)["data"]
    try:
        return cls(**data)
    except TypeError as e:
        raise ResultError(f"{path(kind, name, corner, root)}: not a {cls.__name__} ({e}); run `make views`") from e


def runs_of(kind: str, name: str, corners, root: Path | None = None) -> list[tuple[dict, list[str]]]:
    """The runs that measured a part's records at the corners given, each with the
    corners it measured, in the order first met (a missing record: ResultError)."""
    by: dict[str, tuple[dict, list[str]]] = {}
    for c in corners:
        st = read(kind, name, c, root)["run"]
        by.setdefault(json.dumps(st, sort_keys=True), (st, []))[1].append(c)
    return list(by.values())


def stored_hash(kind: str, name: str, corner: str, root: Path | None = None) -> str:
    """The hash of a stored record, '' if there is none or it cannot be read."""
    try:
        return read(kind, name, corner, root)["hash"]
    except ResultError:
        return ""


def moved(stored: dict[str, str], now: dict[str, str]) -> list[str]:
    """The terms that differ between a record and this checkout (added, gone or changed)."""
    return sorted(k for k in set(stored) | set(now) if stored.get(k) != now.get(k))


def stale_line(kind: str, name: str, corner: str, terms_now: dict[str, str], root: Path | None = None) -> str:
    """'' when the stored record's terms are this checkout's, else a line naming the
    record and the terms that moved."""
    rec = read(kind, name, corner, root)
    m = moved(rec["terms"], terms_now)
    if not m:
        return ""
    return f"{kind}/{name}/{corner}: stale, moved: {', '.join(m)} (run `make` to measure it again)"


def within(a, b, rel: float, abs_: float, where: str = "data") -> list[str]:
    """Where two results' data differ: a number off by more than rel x the larger
    magnitude plus abs_, or a different shape or key."""
    if isinstance(a, dict) and isinstance(b, dict):
        out = [f"{where}[{k}] only in one" for k in sorted(set(a) ^ set(b), key=str)]
        for k in sorted(set(a) & set(b), key=str):
            out += within(a[k], b[k], rel, abs_, f"{where}[{k}]")
        return out
    if isinstance(a, (list, tuple)) and isinstance(b, (list, tuple)):
        if len(a) != len(b):
            return [f"{where}: {len(a)} entries vs {len(b)}"]
        return [x for i, (u, v) in enumerate(zip(a, b)) for x in within(u, v, rel, abs_, f"{where}[{i}]")]
    if isinstance(a, (int, float)) and isinstance(b, (int, float)) and not isinstance(a, bool) \
            and not isinstance(b, bool):
        if not (math.isfinite(a) and math.isfinite(b)) or abs(a - b) > rel * max(abs(a), abs(b)) + abs_:
            return [f"{where}: {a!r} vs {b!r}"]
        return []
    return [] if a == b else [f"{where}: {a!r} vs {b!r}"]
