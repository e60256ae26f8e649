"""Parasitic extraction with Magic (the kit's ihp-sg13g2 tech): devices with their
junction areas and perimeters, and every node's capacitance (cthresh 0).

The extraction a corner is simulated with is the spec's corners.<c>.extraction, one of
EXTRACTIONS (the one place that knows them). One extracted netlist serves every corner
the benches simulate it at, so those corners must name the same extraction."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from .. import BUILD, pdk

# extraction name (spec corners.<c>.extraction) -> the ext2spice commands after
# `extract all`. magic_nominal: the kit's ihp-sg13g2.tech, its one (nominal) RC deck.
EXTRACTIONS = {
    "magic_nominal": ("ext2spice lvs", "ext2spice cthresh 0"),
}


class ExtractionError(RuntimeError):
    pass


def extraction_of(corners=None) -> str:
    """The extraction the given corners (sim.Corner; default every corner of the spec)
    name; ExtractionError naming the cause and the fix when one is unknown or when they
    differ."""
    if corners is None:
        from ..sim import CORNERS
        corners = CORNERS.values()
    corners = list(corners)
    for c in corners:
        if c.extraction not in EXTRACTIONS:
            raise ExtractionError(
                f"corner {c.name}: extraction '{c.extraction}' (spec corners.{c.name}.extraction) "
                f"is not one the code knows ({', '.join(sorted(EXTRACTIONS))}); set it to one of "
                f"them, or add its Magic commands to EXTRACTIONS in verify/extract.py")
    names = sorted({c.extraction for c in corners})
    if len(names) != 1:
        raise ExtractionError(
            f"the corners name {len(names)} extractions ({', '.join(names) or 'none'}) but one "
            f"extracted netlist serves every corner; give every spec corners.<c>.extraction the "
            f"same name, or extract per corner")
    return names[0]


def netlist_path(top: str, out_dir: Path | None = None) -> Path:
    """Where extract() writes <top>.pex.spice (default build/pex/<top>/)."""
    return (out_dir or BUILD / "pex" / top).resolve() / f"{top}.pex.spice"


def extract(gds: Path, top: str, out_dir: Path | None = None, corners=None) -> Path:
    """Return the path of <top>.pex.spice (subckt <top>, X devices, C parasitics),
    extracted as the corners (default: every corner of the spec) name (extraction_of)."""
    commands = EXTRACTIONS[extraction_of(corners)]
    # find the tools first: a missing tool or kit must not cost the previous result
    magic, rc, env = pdk.tool("magic"), pdk.magicrc(), pdk.tool_env()
    final = netlist_path(top, out_dir)
    final_dir = final.parent
    # Magic runs in a folder of this process's own (two workers may extract the same
    # cell, e.g. a kit peer several benches share); the netlist replaces the final one
    # in one step once complete
    out_dir = final_dir / f"run-{os.getpid()}"
    shutil.rmtree(out_dir, ignore_errors=True)
    out_dir.mkdir(parents=True)
    out = out_dir / f"{top}.pex.spice.tmp"
    script = out_dir / "extract.tcl"
    script.write_text(
        f"gds read {Path(gds).resolve()}\n"
        f"load {top}\n"
        "select top cell\n"
        f"extract path {out_dir}\n"
        "extract all\n"
        + "".join(f"{c}\n" for c in commands)
        + f"ext2spice -o {out}\n"
        "quit -noprompt\n")
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]
    proc = subprocess.run(cmd, env=env, capture_output=True, text=True, cwd=out_dir)
    log = final_dir / "magic.log"
    (out_dir / "magic.log").write_text(proc.stdout + proc.stderr)
    if not out.exists() or f".subckt {top}" not in out.read_text():
        os.replace(out_dir / "magic.log", log)
        raise ExtractionError(f"Magic extraction of {top} failed (exit {proc.returncode}); "
                              f"see {log}")
    tmp = final_dir / f"{top}.pex.spice.{os.getpid()}"
    tmp.write_text(canonical(out.read_text()))
    os.replace(tmp, final)
    os.replace(out_dir / "magic.log", log)
    for ext in out_dir.glob("*.ext"):
        os.replace(ext, final_dir / ext.name)
    shutil.rmtree(out_dir, ignore_errors=True)
    return final


def canonical(text: str) -> str:
    """Magic orders a netlist's device and capacitor lines differently depending on the
    directory it extracts into; sort them (and each capacitor's two nodes), renumber the
    capacitors, so that one layout always gives the same text (the characterization
    hashes rely on it). The circuit is unchanged."""
    out: list[str] = []
    body: list[str] = []
    inside = False
    lines = []
    for line in text.splitlines():                 # join continuation lines
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    def flush():
        xs = sorted(l for l in body if l[:1] in "Xx")
        cs = []
        for l in body:
            if l[:1] in "Cc":
                t = l.split()
                a, b = sorted(t[1:3])
                cs.append((a, b, " ".join(t[3:])))
        cs.sort()
        rest = [l for l in body if l[:1] not in "XxCc"]
        out.extend(rest + xs + [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(cs)])

    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            inside, body = True, []
            out.append(line)
        elif low.startswith(".ends") and inside:
            flush()
            out.append(line)
            inside = False
        elif inside:
            if line.strip():
                body.append(line)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def digest_text(netlist: Path) -> bytes:
    """The bytes a characterization hash is taken over: the canonical netlist with each
    capacitance rounded to 3 significant digits. Magic prints capacitances with 6
    digits, and the last one can differ between two extractions of the same layout
    (1.19899f vs 1.199f, measured on the 5-to-32 macro); 0.1 % of a parasitic is below
    anything characterization resolves, and devices and connectivity stay exact."""
    return digest_of(Path(netlist).read_text())


def digest_of(text: str) -> bytes:
    """digest_text of a netlist's text."""
    out = []
    for line in text.splitlines():
        t = line.split()
        if line[:1] in "Cc" and len(t) == 4:
            v = t[3]
            scale = 1e-15 if v.endswith("f") else 1.0
            try:
                x = float(v.rstrip("f")) * scale
            except ValueError:
                out.append(line)
                continue
            line = f"{t[0]} {t[1]} {t[2]} {x:.2e}"
        out.append(line)
    return ("\n".join(out) + "\n").encode()
