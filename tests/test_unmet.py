"""reports/unmet.md: every row names a bench of the project that exists: a make target,
a test node pytest collects, or a bench module the row's make target runs (nothing
skipped or xfailed: tests/test_no_skip.py)."""
import re
import subprocess

import pytest

from uvtspcslice import unmet

BENCH = "`make bench` (`src/uvtspcslice/benches/macro_bench.py`)"
ROW = f"| WL glitch at ss | <= 10 % VDD | 114 mV | {BENCH} | open |"
HEAD = "| figure | target | measured now | bench | why |\n|---|---|---|---|---|\n"
NODE = "tests/test_macro.py::test_macro_bench_matches_model"


def _with(bench: str) -> str:
    return HEAD + ROW.replace(BENCH, bench)


def test_unmet_list_rows_name_existing_benches():
    text = unmet.PATH.read_text()
    assert unmet.problems(text) == []


@pytest.mark.parametrize("bench", [BENCH, "`make bench`", f"`{NODE}`", f"`make bench`, `{NODE}`",
                                   "`tests/test_unmet.py::test_unmet_list_rows_name_existing_benches`",
                                   "`make views` (`src/uvtspcslice/benches/kit_compare.py`)"])
def test_a_real_bench_passes(bench):
    assert unmet.row_problems(_with(bench)) == []
    assert unmet.rows(_with(bench))[0][0] == "WL glitch at ss"


@pytest.mark.parametrize("bench, why", [
    ("`README.md`", "is not a bench"),                              # an existing file
    ("`..`", "is not a bench"),                                     # an existing folder
    ("`src/uvtspcslice/unmet.py`", "is not a bench"),               # code, not a bench
    ("`tests/test_macro.py`", "is not a bench"),                    # a file without a node
    ("`make nobench`", "no make target 'nobench'"),
    ("`tests/test_macro.py::test_no_such_test`", "pytest collects no test"),
    ("`tests/test_macro.py::test_macro_bench_match`", "pytest collects no test"),   # a prefix
    ("`tests/test_nosuch.py::test_x`", "no test file"),
    ("`make bench` (`src/uvtspcslice/benches/no_bench.py`)", "no bench module"),
    ("`src/uvtspcslice/benches/macro_bench.py`", "run by no make target of the row (none named)"),
    ("`make gds` (`src/uvtspcslice/benches/macro_bench.py`)", "run by no make target of the row (gds)"),
    ("the bench", "names no bench"),
])
def test_a_bench_that_is_not_one_fails(bench, why):
    found = unmet.row_problems(_with(bench))
    assert len(found) == 1 and why in found[0], found


def test_rows_need_every_column():
    assert unmet.row_problems(HEAD + ROW) == []
    assert unmet.row_problems(HEAD + ROW.replace("| 114 mV |", "|  |"))
    assert unmet.row_problems(HEAD + ROW.replace("| open |", "|"))


def test_make_rules_are_rules_not_phony_names():
    rules = unmet.make_rules(".PHONY: a b c\na b: x\n\techo $@\nc:\n\tfalse\nV := 1\n")
    assert rules == {"a": ["echo $@"], "b": ["echo $@"], "c": ["false"]}
    assert "c" not in unmet.make_rules(".PHONY: c\n")


# -- parts not built yet: a make target that fails saying so, and a row naming it --------

UNBUILT: set[str] = set()      # every part with a make target of its own is built


def test_unbuilt_parts_have_a_failing_make_target_naming_the_issue():
    makefile = (unmet.ROOT / "Makefile").read_text()
    assert unmet.unbuilt_targets(makefile) == UNBUILT
    for t in sorted(UNBUILT):
        r = subprocess.run(["make", "-s", "--no-print-directory", t], capture_output=True, text=True,
                           cwd=unmet.ROOT)
        assert r.returncode != 0 and re.search(r"not built yet: .+\(use case \d, issue \d+\)", r.stderr), \
            (t, r.returncode, r.stderr)


PLANTED_MAKEFILE = (".PHONY: planted\n"
                    "planted:\n"
                    "\t@echo \"not built yet: a planted part (use case 9, issue 99)\" >&2; exit 1\n")
PLANTED_ROW = "| a planted part | built | not built | `make planted` | not built yet (issue 99) |"


def test_the_list_without_the_row_of_an_unbuilt_target_fails(tmp_path):
    """A Makefile written here with one target of a part not built yet: the list naming it
    in a row passes, the list without that row fails naming the target."""
    (tmp_path / "Makefile").write_text(PLANTED_MAKEFILE)
    assert unmet.unbuilt_targets(PLANTED_MAKEFILE) == {"planted"}
    head = "| " + " | ".join(unmet.COLUMNS) + " |\n|---|---|---|---|---|\n"
    assert unmet.problems(head + PLANTED_ROW + "\n", tmp_path) == []
    assert unmet.problems(head, tmp_path) == [
        "make planted says 'not built yet:' and no row of the list names it: add its row"]


def test_glitch_rows_parse_as_macro_and_corner():
    from uvtspcslice.macro_views import MACROS
    from uvtspcslice.sim import CORNERS
    text = unmet.PATH.read_text()
    pairs = unmet.glitch_rows(text)
    assert len(pairs) == sum(r[0].startswith("unselected word-line glitch") for r in unmet.rows(text))
    assert {m for m, _ in pairs} <= {ms.name for ms in MACROS} and {c for _, c in pairs} <= set(CORNERS)
    two = HEAD + "".join(ROW.replace("WL glitch at ss", f"unselected word-line glitch, {ms.name}, ss") + "\n"
                         for ms in MACROS)
    assert unmet.glitch_rows(two) == {(ms.name, "ss") for ms in MACROS}
    assert unmet.glitch_rows(HEAD + ROW.replace("WL glitch at ss",
                                                "unselected word-line glitch, uts_dec5to32_conv, ss")) \
        == {("uts_dec5to32_conv", "ss")}
    assert unmet.glitch_rows(HEAD + ROW) == set()
