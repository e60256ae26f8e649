"""Kit LVS (KLayout sg13g2.lvs through run_lvs.py, deep mode).

run_lvs.py exits 0 whether or not the netlists match, so the verdict is read from
its log: a PASS needs both the comparator's "Netlists match" line and the summary's
"Comparison mode: PASS"; anything else is a failure.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import BUILD, NETLISTS, pdk
from ..netlist import to_cdl


@dataclass
class LvsResult:
    match: bool
    verdict: str
    log: Path

    def __bool__(self):
        return self.match


def parse_verdict(text: str) -> tuple[bool, str]:
    if "Netlists don't match" in text or "FAIL (netlists do not match)" in text:
        return False, "mismatch"
    if re.search(r"Comparison mode: PASS", text) and "Netlists match" in text:
        return True, "match"
    m = re.search(r"(ERROR.*)", text)
    return False, ("error: " + m.group(1)[:200]) if m else "no verdict in log"


def run_lvs(gds: Path, top: str, schematic: Path, run_dir: Path) -> LvsResult:
    """Compare the layout's top cell with its schematic (netlists/, M-device CDL, written
    apart from the layout)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cdl = run_dir / f"{top}.cdl"
    cdl.write_text(to_cdl(schematic.read_text()))
    cmd = [pdk.kit_python(), str(pdk.lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    proc = subprocess.run(cmd, env=pdk.tool_env(), capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    for log in run_dir.glob("*.log"):
        text += log.read_text(errors="replace")
    log = run_dir / "run_lvs.log"
    log.write_text(text)
    ok, verdict = parse_verdict(text)
    return LvsResult(ok, verdict, log)


def check_cell(name: str, gds: Path | None = None, run_dir: Path | None = None) -> LvsResult:
    gds = gds or BUILD / "gds" / f"{name}.gds"
    sch = NETLISTS / f"{name}.sp"
    if not sch.exists():
        raise FileNotFoundError(f"no schematic {sch}; write netlists/{name}.sp")
    return run_lvs(gds, name, sch, run_dir or BUILD / "lvs" / name)
