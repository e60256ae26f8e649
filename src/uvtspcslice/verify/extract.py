"""Parasitic extraction with Magic (the kit's ihp-sg13g2 tech): devices with their
junction areas and perimeters, and every node's capacitance (cthresh 0)."""
from __future__ import annotations

import subprocess
from pathlib import Path

from .. import BUILD, pdk


class ExtractionError(RuntimeError):
    pass


def extract(gds: Path, top: str, out_dir: Path | None = None) -> Path:
    """Return the path of <top>.pex.spice (subckt <top>, X devices, C parasitics)."""
    # find the tools first: a missing tool or kit must not cost the previous result
    magic, rc, env = pdk.tool("magic"), pdk.magicrc(), pdk.tool_env()
    out_dir = (out_dir or BUILD / "pex" / top).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    final = out_dir / f"{top}.pex.spice"
    out = out_dir / f"{top}.pex.spice.tmp"     # renamed to final once complete
    if out.exists():
        out.unlink()
    script = out_dir / "extract.tcl"
    script.write_text(
        f"gds read {Path(gds).resolve()}\n"
        f"load {top}\n"
        "select top cell\n"
        f"extract path {out_dir}\n"
        "extract all\n"
        "ext2spice lvs\n"
        "ext2spice cthresh 0\n"
        f"ext2spice -o {out}\n"
        "quit -noprompt\n")
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]
    proc = subprocess.run(cmd, env=env, capture_output=True, text=True,
                          cwd=out_dir, timeout=300)
    (out_dir / "magic.log").write_text(proc.stdout + proc.stderr)
    if not out.exists() or f".subckt {top}" not in out.read_text():
        raise ExtractionError(f"Magic extraction of {top} failed (exit {proc.returncode}); "
                              f"see {out_dir / 'magic.log'}")
    out.replace(final)
    return final
