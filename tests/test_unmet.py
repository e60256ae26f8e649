"""reports/unmet.md: every row names a bench that exists; nothing is skipped or marked
xfail anywhere in the tests (the session hook in conftest.py fails a run that skips)."""
import re
import subprocess
import sys

from uvtspcslice import ROOT, unmet

ROW = "| WL glitch at ss | <= 10 % VDD | 114 mV | `make bench` (`src/uvtspcslice/benches/macro_bench.py`) | open |"
HEAD = "| figure | target | measured now | bench | why |\n|---|---|---|---|---|\n"


def test_unmet_list_rows_name_existing_benches():
    text = unmet.PATH.read_text()
    assert unmet.problems(text) == []


def test_unmet_check_passes_a_good_row_and_fails_bad_ones():
    assert unmet.problems(HEAD + ROW) == []
    assert unmet.rows(HEAD + ROW)[0][0] == "WL glitch at ss"
    # a bench that does not exist, by make target and by file
    assert unmet.problems(HEAD + ROW.replace("make bench", "make nobench"))
    assert unmet.problems(HEAD + ROW.replace("macro_bench.py", "no_bench.py"))
    # no bench named, an empty column, a missing column
    assert unmet.problems(HEAD + ROW.replace("`make bench` (`src/uvtspcslice/benches/macro_bench.py`)", "the bench"))
    assert unmet.problems(HEAD + ROW.replace("| 114 mV |", "|  |"))
    assert unmet.problems(HEAD + ROW.replace("| open |", "|"))


_NOT_RUN = re.compile(r"pytest\.(skip|xfail|importorskip)\b|mark\.(skip|skipif|xfail)\b")


def _markers(text: str) -> list[str]:
    return [l.strip() for l in text.splitlines() if _NOT_RUN.search(l) and "_NOT_RUN" not in l]


def test_no_test_is_skipped_or_xfail_in_the_source():
    found = {p.name: _markers(p.read_text()) for p in (ROOT / "tests").rglob("*.py")}
    assert {k: v for k, v in found.items() if v} == {}
    mark, call = "@pytest.mark." + "skip(reason='later')\n", "    pytest." + "xfail('x')\n"
    assert _markers(mark) and _markers(call) and not _markers("    pytest.raises(KeyError)\n")


def test_a_skip_at_run_time_fails_the_session(tmp_path):
    """The conftest hook: a session with one skipped test exits non-zero."""
    (tmp_path / "conftest.py").write_text((ROOT / "tests" / "conftest.py").read_text())
    skip = "pytest." + "skip('no')"
    (tmp_path / "test_x.py").write_text(f"import pytest\n\ndef test_a():\n    {skip}\n\n"
                                        "def test_b():\n    assert True\n")
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                       capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode != 0 and "skipped or xfailed" in r.stdout, r.stdout[-800:]
    (tmp_path / "test_x.py").write_text("def test_b():\n    assert True\n")
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                       capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 0, r.stdout[-800:]
