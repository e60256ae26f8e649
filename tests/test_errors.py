"""User errors give one clear line naming the cause and the fix."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from uvtspcslice import pdk, sim
from uvtspcslice.library import UnknownCell, get
from uvtspcslice.util import atomic_write

ROOT = Path(__file__).resolve().parents[1]


def _cli(*args, env=None):
    e = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "uvtspcslice", *args], capture_output=True,
                          text=True, env=e, cwd=ROOT)


def test_bad_cell_name():
    with pytest.raises(UnknownCell) as e:
        get("uts_or3_conv_x1")
    assert "known cells" in str(e.value)
    r = _cli("lvs", "uts_nope")
    assert r.returncode == 2 and "unknown cell 'uts_nope'" in r.stderr


def test_pdk_root_wrong(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.SetupError) as e:
        pdk.kit_dir()
    assert "PDK_ROOT" in str(e.value) and "ihp-sg13g2" in str(e.value)
    r = _cli("sim", "uts_or2_conv_x1", env={"PDK_ROOT": str(tmp_path)})
    assert r.returncode == 3 and "PDK_ROOT" in r.stderr


def test_missing_tool(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(pdk.SetupError) as e:
        pdk.tool("ngspice")
    assert "ngspice" in str(e.value) and "PATH" in str(e.value)


def test_pdk_forced_for_tools(monkeypatch):
    """A wrong kit name in the shell (the made-up `nokit`) never reaches a tool."""
    monkeypatch.setenv("PDK", "nokit")
    assert pdk.tool_env()["PDK"] == "ihp-sg13g2"


def test_wrong_kit_name_under_pdk_root(monkeypatch, tmp_path):
    """A PDK_ROOT holding only a kit of another name (`nokit`) is refused with the fix."""
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.SetupError) as e:
        pdk.kit_dir()
    assert "ihp-sg13g2" in str(e.value) and str(tmp_path) in str(e.value)


def test_failed_simulation_names_the_cause(tmp_path):
    deck = "* broken\nVx a 0 DC 1\nXbad a 0 no_such_subckt\n.tran 1p 1n\n.end\n"
    with pytest.raises(sim.SimError) as e:
        sim.run_deck(deck, tmp_path)
    assert "ngspice failed" in str(e.value) and "bench.sp" in str(e.value)


def test_atomic_write_leaves_no_half_file(tmp_path, monkeypatch):
    target = tmp_path / "lib" / "x.lib"
    atomic_write(target, "old\n")

    def boom(*a, **k):
        raise OSError("disk full")
    monkeypatch.setattr(os, "replace", boom)
    with pytest.raises(OSError):
        atomic_write(target, "new\n")
    assert target.read_text() == "old\n"
    assert [p.name for p in target.parent.iterdir()] == ["x.lib"]
