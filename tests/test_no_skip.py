"""Nothing is skipped, xfailed or deselected (reports/unmet.md is the one list of what is
not met yet). The session hooks of tests/conftest.py fail a run in which a test or a
module skips or xfails, at collection or at run time, in any spelling, or in which a test
is dropped from the run by anything but the command line's -k/-m/--deselect; a scan of
the test sources (syntax tree, so aliases count) finds the spellings before they run.

Planted: one test module per form, run by pytest in a temporary folder with the real
conftest (loaded by name, `-p tests.conftest`, so whatever it loads comes along); each
must fail the run and be named in its message. Its twin, the same module without the
lines marked `# planted`, must pass (the module twins in one run together, each module
its own; a folder's twin, with its conftest, in a run of its own)."""
import ast
import re
import subprocess
import sys

import pytest

from uvtspcslice import ROOT

_T = "def test_a():\n    assert True\n"
# the planted texts name the pytest calls through PYTEST. and SKIP_IF (filled in below), so
# that a text search of the test sources for a skip finds only what really skips
CASES = {
    "module_skip": "import pytest\nPYTEST.skip('no', allow_module_level=True)  # planted\n\n" + _T,
    "alias_module_skip": "import pytest as pt\npt.skip('no', allow_module_level=True)  # planted\n\n" + _T,
    "alias_call_skip": "import pytest as pt\n\n\ndef test_a():\n    pt.skip('no')  # planted\n"
                       "    assert pt is not None\n",
    "from_import_skip": "from pytest import skip  # planted\nskip('no', allow_module_level=True)  # planted\n"
                        "\n\n" + _T,
    "run_time_skip": "import pytest\n\n\ndef test_a():\n    PYTEST.skip('no')  # planted\n    assert pytest\n",
    "fixture_skip": "import pytest\n\n\n@pytest.fixture\ndef f():\n    PYTEST.skip('no')  # planted\n"
                    "    return 1\n\n\ndef test_a(f):\n    assert f == 1\n",
    "unittest_skip_decorator": "import unittest\n\n\n@unittest.skip('no')  # planted\n" + _T,
    "unittest_skiptest_module": "import unittest\nraise unittest.SkipTest('no')  # planted\n\n" + _T,
    "unittest_skiptest_call": "import unittest\n\n\ndef test_a():\n    raise unittest.SkipTest('no')  # planted\n"
                              "    assert unittest\n",
    "unittest_case_skip": "import unittest\n\n\nclass TestA(unittest.TestCase):\n"
                          "    @unittest.skip('no')  # planted\n    def test_a(self):\n"
                          "        self.assertTrue(True)\n",
    "importorskip": "import pytest\npytest.importorskip('uts_no_such_module')  # planted\n\n" + _T,
    "mark_skip": "import pytest\n\n\n@PYTEST.mark.skip(reason='no')  # planted\n" + _T,
    "mark_skip_if_true": "import pytest\n\n\n@PYTEST.mark.SKIP_IF(True, reason='no')  # planted\n" + _T,
    "module_mark_skip": "import pytest\npytestmark = PYTEST.mark.skip(reason='no')  # planted\n\n" + _T,
    "mark_xfail_passing": "import pytest\n\n\n@PYTEST.mark.xfail(reason='no')  # planted\n" + _T,
    "mark_xfail_failing": "import pytest\n\n\n@PYTEST.mark.xfail(reason='no')  # planted\n"
                          "def test_a():\n    assert 1 == 2  # planted\n    assert True\n",
    "call_xfail": "import pytest\n\n\ndef test_a():\n    PYTEST.xfail('no')  # planted\n    assert pytest\n",
}
CASES = {k: v.replace("PYTEST.", "pytest" + ".").replace("SKIP_IF", "skip" + "if") for k, v in CASES.items()}

# dropped from the run by a conftest of the planted folder: reported as deselected, and not
_DROP = ("def pytest_collection_modifyitems(config, items):\n"
         "    gone = [i for i in items if i.name == 'test_gone']\n")
FOLDERS = {
    "deselected": _DROP + "    config.hook.pytest_deselected(items=gone)  # planted\n"
                          "    items[:] = [i for i in items if i not in gone]  # planted\n",
    "dropped": _DROP + "    items[:] = [i for i in items if i not in gone]  # planted\n",
}
_GONE = "def test_gone():\n    assert True\n\n\n" + _T


def _twin(text: str) -> str:
    return "".join(l for l in text.splitlines(keepends=True) if not l.rstrip().endswith("# planted"))


def _run(folder, *args):
    """pytest on `folder` with the project's conftest as a plugin, nothing else."""
    (folder / "pytest.ini").write_text("[pytest]\n")
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        "-p", "tests.conftest", f"--rootdir={folder}", "-c", str(folder / "pytest.ini"),
                        *args, str(folder)], capture_output=True, text=True, cwd=ROOT)
    return r.returncode, r.stdout + r.stderr


def _write(folder, name: str, planted: bool) -> None:
    if name in CASES:
        text = CASES[name]
        (folder / f"test_{name}.py").write_text(text if planted else _twin(text))
    else:
        (folder / "conftest.py").write_text(FOLDERS[name] if planted else _twin(FOLDERS[name]))
        (folder / f"test_{name}.py").write_text(_GONE)


@pytest.fixture(scope="module")
def twins(tmp_path_factory):
    """The twins of every module form (CASES) side by side in one folder, one pytest run
    (each a module of its own, no conftest, so that none sees another): its exit code and
    output, with a PASSED line per test (-rA)."""
    good = tmp_path_factory.mktemp("twins")
    for name in CASES:
        _write(good, name, False)
    return _run(good, "-rA")


@pytest.mark.parametrize("name", list(CASES) + list(FOLDERS))
def test_planted_skip_fails_the_run_and_its_twin_passes(name, tmp_path, twins):
    """The planted module (or folder) alone fails the run, named. Its twin passes: a
    folder's twin in a run of its own (its conftest is the folder's); a module's in the
    one run of every module twin (`twins`), which passes with one test passed per twin
    and nothing skipped, this twin's test among them."""
    bad, good = tmp_path / "planted", tmp_path / "twin"
    bad.mkdir()
    _write(bad, name, True)
    code, out = _run(bad)
    assert code != 0 and "error: tests skipped, xfailed or deselected" in out, out[-1500:]
    assert f"test_{name}.py" in out.split("error: tests skipped")[1], out[-1500:]
    if name in FOLDERS:
        good.mkdir()
        _write(good, name, False)
        code, out = _run(good)
        assert code == 0 and "error:" not in out, out[-1500:]
        assert "2 passed" in out and "skipped" not in out, out[-1500:]
        return
    code, out = twins
    assert code == 0 and "error:" not in out, out[-1500:]
    assert f"{len(CASES)} passed" in out and "skipped" not in out, out[-1500:]
    assert len(re.findall(rf"^PASSED (?:\S*/)?test_{name}\.py::\S+$", out, re.M)) == 1, out[-3000:]


def test_selection_asked_on_the_command_line_is_allowed(tmp_path):
    """-k is the developer's own choice of tests: the run passes; the full run (CI's
    `make test`) gives no -k."""
    (tmp_path / "test_pick.py").write_text(_GONE)
    code, out = _run(tmp_path, "-k", "not test_gone")
    assert code == 0 and "1 passed, 1 deselected" in out, out[-1500:]


@pytest.mark.parametrize("source", ["PYTEST_ADDOPTS", "addopts"])
def test_selection_not_typed_on_the_command_line_fails_the_run(tmp_path, source):
    """The same -k put in by the environment or by the ini file's addopts: a run that
    deselects silently (exit 0 before) must fail, naming the test it dropped."""
    import os
    (tmp_path / "test_pick.py").write_text(_GONE)
    env = {**os.environ}
    if source == "PYTEST_ADDOPTS":
        env["PYTEST_ADDOPTS"] = "-k 'not test_gone'"
        ini = "[pytest]\n"
    else:
        ini = "[pytest]\naddopts = -k 'not test_gone'\n"
    (tmp_path / "pytest.ini").write_text(ini)
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "tests.conftest",
                        f"--rootdir={tmp_path}", "-c", str(tmp_path / "pytest.ini"), str(tmp_path)],
                       capture_output=True, text=True, cwd=ROOT, env=env)
    out = r.stdout + r.stderr
    assert r.returncode != 0 and "test_gone (deselected, not by -k/-m/--deselect on the command line)" in out, \
        out[-1500:]


# -- the source scan --------------------------------------------------------------------
SPELLINGS = {"skip", "skip" + "if", "xfail", "importorskip", "SkipTest", "skipTest", "skipIf",
             "skipUnless", "expectedFailure"}


def skip_spellings(source: str) -> list[str]:
    """Every name, attribute or import of a skip/xfail spelling in a Python source, with
    its line: a skip call of pytest or an alias of it, `from pytest import skip`, a skip mark,
    `unittest.SkipTest` ... (text in strings does not count)."""
    out = []
    for node in ast.walk(ast.parse(source)):
        names = []
        if isinstance(node, ast.Attribute):
            names = [node.attr]
        elif isinstance(node, ast.Name):
            names = [node.id]
        elif isinstance(node, (ast.ImportFrom, ast.Import)):
            names = [a.name.split(".")[-1] for a in node.names] + [a.asname for a in node.names if a.asname]
        out += [f"line {node.lineno}: {n}" for n in names if n in SPELLINGS]
    return sorted(set(out))


def test_no_test_source_spells_a_skip_or_xfail():
    found = {str(p.relative_to(ROOT)): skip_spellings(p.read_text()) for p in (ROOT / "tests").rglob("*.py")}
    assert {k: v for k, v in found.items() if v} == {}


@pytest.mark.parametrize("name", list(CASES))
def test_source_scan_finds_each_planted_spelling_and_not_its_twin(name):
    """The source forms (the dropping conftests are caught by the session hook alone)."""
    assert skip_spellings(CASES[name]), name
    assert not skip_spellings(_twin(CASES[name])), _twin(CASES[name])
