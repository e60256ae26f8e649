"""The tests' own ngspice runs: a deck written by a test (never by the package's benches),
run by ngspice in batch in a folder of its own with the kit's .spiceinit."""
from __future__ import annotations

import subprocess
from pathlib import Path

from uvtspcslice import pdk
from uvtspcslice.sim import spiceinit_text


def ngspice(lines: list[str], run_dir: Path) -> str:
    """Write the deck to run_dir/b.sp, run it; the run's stdout (a failed run fails the test)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit_text())
    (run_dir / "b.sp").write_text("\n".join(lines) + "\n")
    p = subprocess.run([pdk.tool("ngspice"), "-b", "b.sp"], cwd=run_dir, capture_output=True, text=True,
                       env=pdk.tool_env())
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return p.stdout
