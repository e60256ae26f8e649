"""OpenSTA on our Liberty: every file reads with no more errors and warnings than the
spec allows (tolerances.sta_warnings_max), and a timed path goes through every cell (a
one-cell design per cell, clocked at 500 MHz)."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import BUILD, pdk
from ..library import CellSpec
from ..spec import load as load_spec, lookup
from .sdc import sdc_lines


@dataclass
class StaResult:
    lib: Path
    ok: bool
    problems: list[str]
    paths: dict[str, float]       # cell -> worst setup slack (ns) of a path through it
    log: Path


def design_verilog(specs: list[CellSpec]) -> str:
    out = []
    for s in specs:
        ins = list(s.inputs) + ([s.clock] if s.clock else [])
        ports = ins + list(s.outputs)
        out.append(f"module top_{s.name} ({', '.join(ports)});")
        out += [f"  input {p};" for p in ins] + [f"  output {p};" for p in s.outputs]
        conn = ", ".join(f".{p}({p})" for p in s.signals)
        out += [f"  {s.name} u0 ({conn});", "endmodule", ""]
    return "\n".join(out)


def check(lib: Path, specs: list[CellSpec], run_dir: Path | None = None) -> StaResult:
    run_dir = run_dir or BUILD / "sta" / lib.stem
    run_dir.mkdir(parents=True, exist_ok=True)
    timed = [s for s in specs if s.kind in ("logic", "comb", "domino", "ff")]
    tcl = [f"read_liberty {lib.resolve()}"]
    for s in timed:
        ins = [p for p in s.inputs]
        v = run_dir / f"top_{s.name}.v"
        v.write_text(design_verilog([s]))
        if s.kind == "domino":     # CLK is a data input of the combinational model
            ins = [s.clock] + ins
        clock = s.clock if s.kind in ("logic", "ff") else None      # else a virtual clock
        tcl += [f"read_verilog {v}", f"link_design top_{s.name}"]
        tcl += sdc_lines("cell_sta", clock, ins, list(s.outputs))    # spec [sdc.cell_sta]
        tcl += [f'puts "== {s.name}"',
                f"report_checks -path_delay max -through [get_pins u0/{s.outputs[0]}] -format full",
                f"report_checks -path_delay min -through [get_pins u0/{s.inputs[0]}] -format full",
                f"report_checks -path_delay max -through [get_pins u0/{s.inputs[0]}] -format full"]
    tcl.append("exit")
    (run_dir / "run.tcl").write_text("\n".join(tcl) + "\n")
    proc = subprocess.run([pdk.tool("sta"), "-no_init", "-no_splash", "-exit", str(run_dir / "run.tcl")],
                          capture_output=True, text=True, cwd=run_dir)
    text = proc.stdout + proc.stderr
    log = run_dir / "sta.log"
    log.write_text(text)
    problems, paths = parse_report(text, [(s.name, s.outputs[0]) for s in timed], proc.returncode)
    return StaResult(lib, not problems, problems, paths, log)


def over_limit(lines: list[str], data: dict | None = None) -> list[str]:
    """The warning and error lines of an OpenSTA run when there are more of them than
    tolerances.sta_warnings_max (each line names its cause), else none."""
    limit = int(lookup(data or load_spec(), "tolerances.sta_warnings_max"))
    return list(lines) if len(lines) > limit else []


def warning_problems(text: str, data: dict | None = None) -> list[str]:
    """Every line of an OpenSTA log naming a Warning or Error, when they are more than
    the spec allows (over_limit)."""
    return over_limit([l for l in text.splitlines() if re.search(r"\b(Warning|Error)\b", l)], data)


def parse_report(text: str, cells: list[tuple[str, str]],
                 exit_code: int = 0, data: dict | None = None) -> tuple[list[str], dict[str, float]]:
    """Judge the log of check()'s run. cells: (cell name, first output) of each timed
    cell. Returns (problems, paths): the lines naming a Warning or Error when they are
    more than tolerances.sta_warnings_max (of the spec, or of `data`), a non-zero exit
    code, and each cell whose "== <cell>" block lacks its u0/<output> pin or three
    reported slacks; paths[cell] = the least slack (ns) of its block."""
    problems = warning_problems(text, data)
    if exit_code:
        problems.append(f"sta exit {exit_code}")
    paths = {}
    for name, out in cells:
        m = re.search(rf"== {name}\n(.*?)(?:\n== |\Z)", text, re.S)
        block = m.group(1) if m else ""
        slacks = [float(x) for x in re.findall(r"(-?\d+\.\d+)\s+slack", block)]
        if f"u0/{out}" not in block or len(slacks) < 3:
            problems.append(f"{name}: no timed path through the cell")
        else:
            paths[name] = min(slacks)
    return problems, paths
