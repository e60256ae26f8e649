"""reports/unmet.md: the one list of figures the project has set or been given and does
not meet yet. `.ci/run` prints it; no release is cut while it holds a row.

Each row: | figure | target | measured now | bench | why not met / not in CI |. The
bench column names, in backticks, what measures the figure, one or more of:

* `make <target>`: a rule of the Makefile;
* `tests/test_<x>.py::<test>`: a test node that pytest collects (checked by collecting
  the file; a parametrized test is named without its brackets);
* `src/uvtspcslice/benches/<x>.py`: a bench module, beside a `make <target>` of the same
  row whose recipe runs it (`python -m uvtspcslice <command>`: the module is imported,
  directly or through the package's own modules, by that command's branch of
  `__main__.py`).

Anything else (a README, a folder, a test that does not exist) is refused. A make target
of a part not built yet (its recipe fails saying "not built yet:") must be named by a
row, so the list is empty only when every part is built. `problems()` lists what is
wrong.
"""
from __future__ import annotations

import ast
import re
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

from . import REPORTS, ROOT

PATH = REPORTS / "unmet.md"
COLUMNS = ("figure", "target", "measured now", "bench", "why")
PACKAGE = "uvtspcslice"
BENCHES = f"src/{PACKAGE}/benches/"
TEST_NODE = re.compile(r"^tests/test_\w+\.py::\w+(::\w+)?(\[[\w.\-]+\])?$")
NOT_BUILT = "not built yet:"
BENCH_FILE = re.compile(rf"^{re.escape(BENCHES)}\w+\.py$")
HOW = ("a bench is `make <target>`, a test node `tests/test_<x>.py::<test>`, or a bench "
       f"module `{BENCHES}<x>.py` beside the make target that runs it")


def rows(text: str) -> list[list[str]]:
    """The table rows (header and rule lines excluded) as lists of cell texts."""
    out = []
    for line in text.splitlines():
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells and (cells[0].lower() == COLUMNS[0] or set("".join(cells)) <= set("-: ")):
            continue
        out.append(cells)
    return out


GLITCH = re.compile(r"^unselected word-line glitch, (\w+), (\w+)$")


def glitch_rows(text: str) -> set[tuple[str, str]]:
    """{(macro, corner)} of the rows `unselected word-line glitch, <macro>, <corner>`."""
    return {m.groups() for r in rows(text) if r and (m := GLITCH.match(r[0]))}


def make_rules(makefile: str) -> dict[str, list[str]]:
    """{target: recipe lines} of every explicit rule (a name only listed in .PHONY is not
    a rule)."""
    out: dict[str, list[str]] = {}
    current: list[str] = []
    for line in makefile.splitlines():
        if line.startswith("\t"):
            current.append(line.strip())
            continue
        m = re.match(r"^([A-Za-z][\w\- ]*?)\s*:(?!=)", line)
        if m and not line.startswith("."):
            current = []
            for t in m.group(1).split():
                out.setdefault(t, current)
        elif line.strip() and not line.startswith("#"):
            current = []
    return out


def make_targets(makefile: str) -> set[str]:
    return set(make_rules(makefile))


def unbuilt_targets(makefile: str) -> set[str]:
    """Make targets of parts not built yet: their recipe fails saying NOT_BUILT."""
    return {t for t, recipe in make_rules(makefile).items() if any(NOT_BUILT in l for l in recipe)}


_COLLECTED_FILE: dict[tuple[str, str], frozenset[str]] = {}


@lru_cache(maxsize=None)
def collected(test_files: tuple[str, ...], root: Path = ROOT) -> frozenset[str]:
    """The node ids pytest collects from `test_files` (relative to `root`; one run). A
    file whose ids an earlier run of this process collected without error is not
    collected again: its ids are those of any run that holds it."""
    known = {f: _COLLECTED_FILE.get((str(root), f)) for f in test_files}
    todo = tuple(f for f in test_files if known[f] is None)
    if todo:
        p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                            *todo], capture_output=True, text=True, cwd=root)
        ids = frozenset(l.strip() for l in p.stdout.splitlines() if "::" in l)
        if p.returncode != 0 or not {i.split("::")[0] for i in ids} <= set(todo):
            # an error, or ids not told apart by file as named: this run's own, kept for none
            return ids | frozenset().union(*(v for v in known.values() if v is not None))
        for f in todo:
            known[f] = _COLLECTED_FILE[(str(root), f)] = frozenset(i for i in ids if i.split("::")[0] == f)
    return frozenset().union(*known.values())


def missing_test_nodes(nodes: list[str], root: Path = ROOT) -> list[str]:
    """Those of `nodes` (test files that exist) that pytest does not collect."""
    ids = collected(tuple(sorted({n.split("::")[0] for n in nodes})), root) if nodes else frozenset()
    return [n for n in nodes
            if not any(i == n or i.startswith(n + "[") or i.startswith(n + "::") for i in ids)]


def _module_file(name: str, root: Path) -> Path | None:
    base = root / "src" / Path(*name.split("."))
    for p in (base.with_suffix(".py"), base / "__init__.py"):
        if p.is_file():
            return p
    return None


def _imports(nodes, package: str, root: Path) -> set[str]:
    """Modules of the project imported by the statements `nodes` of a module in `package`."""
    out = set()
    for node in (n for top in nodes for n in ast.walk(top)):
        if isinstance(node, ast.ImportFrom):
            parts = package.split(".")
            base = ".".join(parts[:len(parts) - node.level + 1] if node.level else [])
            base = ".".join(x for x in (base, node.module or "") if x)
            for a in node.names:
                sub = f"{base}.{a.name}"
                out.add(sub if _module_file(sub, root) else base)
        elif isinstance(node, ast.Import):
            out |= {a.name for a in node.names}
    return {m for m in out if m.split(".")[0] == PACKAGE and _module_file(m, root)}


def _closure(mods: set[str], root: Path) -> set[str]:
    seen, todo = set(), list(mods)
    while todo:
        m = todo.pop()
        if m in seen:
            continue
        seen.add(m)
        f = _module_file(m, root)
        pkg = m if f.name == "__init__.py" else m.rpartition(".")[0]
        todo += _imports(ast.parse(f.read_text()).body, pkg, root) - seen
    return seen


def _command_branch(main: ast.Module, cmd: str) -> list[ast.stmt]:
    """The statements `__main__.main` runs for `cmd` (the `if cmd == ...` / `cmd in (...)`
    branches naming it, and the module's functions they call)."""
    funcs = {f.name: f for f in main.body if isinstance(f, ast.FunctionDef)}
    out = []
    for node in ast.walk(main):
        if isinstance(node, ast.If) and isinstance(node.test, ast.Compare) and \
                cmd in {c.value for c in ast.walk(node.test) if isinstance(c, ast.Constant)}:
            out += node.body
    calls = {c.func.id for n in out for c in ast.walk(n)
             if isinstance(c, ast.Call) and isinstance(c.func, ast.Name)}
    return out + [funcs[c] for c in calls if c in funcs]


@lru_cache(maxsize=None)
def modules_run_by(target: str, root: Path = ROOT) -> frozenset[str]:
    """The project's modules a make target's recipe runs (`python -m uvtspcslice <cmd>`
    or `python -m uvtspcslice.<module>`), with what they import of the project."""
    recipe = make_rules((root / "Makefile").read_text()).get(target, [])
    main = ast.parse((root / "src" / PACKAGE / "__main__.py").read_text())
    mods = set()
    for line in recipe:
        m = re.search(rf"-m\s+({PACKAGE}(?:\.[\w.]+)?)(?:\s+([\w-]+))?", line)
        if not m:
            continue
        if m.group(1) != PACKAGE:
            mods.add(m.group(1))
        elif m.group(2):
            mods |= _imports(_command_branch(main, m.group(2)), PACKAGE, root)
    return frozenset(_closure({m for m in mods if _module_file(m, root)}, root))


def problems(text: str, root: Path = ROOT) -> list[str]:
    """What is wrong with the list: its rows (row_problems) and a make target of a part
    not built yet that no row names."""
    named = {t for r in rows(text) if len(r) > 3 for t in re.findall(r"`make ([\w-]+)`", r[3])}
    return row_problems(text, root) + [
        f"make {t} says '{NOT_BUILT}' and no row of the list names it: add its row"
        for t in sorted(unbuilt_targets((root / "Makefile").read_text()) - named)]


def row_problems(text: str, root: Path = ROOT) -> list[str]:
    """What is wrong with the rows: a row without every column, or whose bench column
    names nothing, or names something that is not a bench of the project (HOW)."""
    bad, nodes = [], []
    rules = make_rules((root / "Makefile").read_text())
    for r in rows(text):
        name = r[0] if r else "?"
        if len(r) != len(COLUMNS) or any(not c for c in r):
            bad.append(f"row '{name}': needs {len(COLUMNS)} non-empty columns, has {r}")
            continue
        refs = re.findall(r"`([^`]+)`", r[3])
        if not refs:
            bad.append(f"row '{name}': the bench column names no bench in backticks ({HOW})")
        targets = [ref.split()[1] for ref in refs if re.fullmatch(r"make [\w-]+", ref)]
        for ref in refs:
            if re.fullmatch(r"make [\w-]+", ref):
                if ref.split()[1] not in rules:
                    bad.append(f"row '{name}': no make target '{ref.split()[1]}' in the Makefile")
            elif TEST_NODE.match(ref):
                if not (root / ref.split("::")[0]).is_file():
                    bad.append(f"row '{name}': no test file {ref.split('::')[0]}")
                else:
                    nodes.append((name, ref))
            elif BENCH_FILE.match(ref):
                mod = ref.removeprefix("src/").removesuffix(".py").replace("/", ".")
                if not (root / ref).is_file():
                    bad.append(f"row '{name}': no bench module {ref}")
                elif not any(mod in modules_run_by(t, root) for t in targets if t in rules):
                    bad.append(f"row '{name}': {ref} is run by no make target of the row "
                               f"({', '.join(targets) or 'none named'})")
            else:
                bad.append(f"row '{name}': `{ref}` is not a bench: {HOW}")
    missing = set(missing_test_nodes([ref for _, ref in nodes], root))
    return bad + [f"row '{name}': pytest collects no test {ref}" for name, ref in nodes if ref in missing]
