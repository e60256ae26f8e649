"""reports/unmet.md: every row names a bench that exists (nothing skipped or xfailed:
tests/test_no_skip.py)."""
from uvtspcslice import unmet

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
