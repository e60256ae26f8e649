"""Committed views equal the regenerated ones; the Verilog compiles in Icarus."""
import subprocess

from uvtspcslice import LIB, pdk
from uvtspcslice.views import verilog


def test_verilog_committed_equals_generated():
    assert (LIB / "uvtspcslice.v").read_text() == verilog.text(), \
        "lib/uvtspcslice.v is stale: run `make views` and commit it"


def test_verilog_compiles(tmp_path):
    r = subprocess.run([pdk.tool("iverilog"), "-g2012", "-o", str(tmp_path / "a"),
                        str(LIB / "uvtspcslice.v")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
