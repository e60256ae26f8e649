"""reports/unmet.md: the one list of figures the project has set or been given and does
not meet yet. `.ci/run` prints it; no release is cut while it holds a row.

Each row: | figure | target | measured now | bench | why not met / not in CI |. The
bench column names, in backticks, what measures the figure: a `make <target>` of the
Makefile or a file of the repository; `problems()` checks that every row has all
columns and that what it names exists.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import REPORTS, ROOT

PATH = REPORTS / "unmet.md"
COLUMNS = ("figure", "target", "measured now", "bench", "why")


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


def make_targets(makefile: str) -> set[str]:
    return set(re.findall(r"^([A-Za-z][\w-]*)\s*:(?!=)", makefile, re.M)) | \
        {t for line in re.findall(r"^\.PHONY:(.*)$", makefile, re.M) for t in line.split()}


def problems(text: str, root: Path = ROOT) -> list[str]:
    """What is wrong with the list: a row without every column, or whose bench column
    names nothing, or names a make target or file that does not exist."""
    bad = []
    targets = make_targets((root / "Makefile").read_text())
    for r in rows(text):
        name = r[0] if r else "?"
        if len(r) != len(COLUMNS) or any(not c for c in r):
            bad.append(f"row '{name}': needs {len(COLUMNS)} non-empty columns, has {r}")
            continue
        refs = re.findall(r"`([^`]+)`", r[3])
        if not refs:
            bad.append(f"row '{name}': the bench column names no bench in backticks")
        for ref in refs:
            if ref.startswith("make "):
                t = ref.split()[1]
                if t not in targets:
                    bad.append(f"row '{name}': no make target '{t}'")
            elif not (root / ref.split("::")[0]).exists():
                bad.append(f"row '{name}': no file {ref}")
    return bad
