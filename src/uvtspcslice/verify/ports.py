"""One port order per cell (issue 30). The kit LVS of a cell matches its pins by name, so a
schematic whose `.SUBCKT` line lists two ports the other way round still matches the cell's
layout; it is wrong wherever the cell is instantiated by position: the macro's composed
schematic, the block's CDL, a user's netlist. Every view therefore lists a cell's ports in
one order, the cell's pins in the library (library.CellSpec.pins: signal pins, then VDD
and VSS): the schematic's (netlists/) `.SUBCKT` line, and the Verilog model's module
header (its signal pins). The LEF and the Liberty name their pins and carry no order.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import LIB, NETLISTS
from ..library import CellSpec, select
from ..netlist import subckt_ports


def verilog_ports(text: str, module: str) -> list[str]:
    """The port list of `module (a, b, ...);` in a Verilog text."""
    m = re.search(rf"^\s*module\s+{re.escape(module)}\s*\(([^)]*)\)\s*;", text, re.M)
    if not m:
        raise KeyError(f"module {module} not in the Verilog")
    return [p.strip() for p in m.group(1).split(",") if p.strip()]


def order_problems(cells: list[CellSpec] | None = None, netlists: Path = NETLISTS,
                   verilog: Path = LIB / "uvtspcslice.v") -> list[str]:
    """Each cell whose schematic or Verilog model lists its ports in another order than its
    pins, or lacks the subckt or module; a cell without a schematic file is not judged here
    (its LVS fails)."""
    vtext = verilog.read_text()
    out = []
    for s in cells if cells is not None else select(None):
        sch = netlists / f"{s.name}.sp"
        if sch.exists():
            try:
                got = subckt_ports(sch.read_text(), s.name)
            except KeyError:
                out.append(f"{s.name}: no .SUBCKT {s.name} in {sch.name}")
            else:
                if [p.upper() for p in got] != [p.upper() for p in s.pins]:
                    out.append(f"{s.name}: {sch.name} lists its ports {' '.join(got)}, the cell's pins are "
                               f"{' '.join(s.pins)}")
        if s.kind in ("tap", "fill"):
            continue
        try:
            got_v = verilog_ports(vtext, s.name)
        except KeyError as e:
            out.append(f"{s.name}: {e} ({verilog.name})")
            continue
        if got_v != list(s.signals):
            out.append(f"{s.name}: {verilog.name} lists its ports {', '.join(got_v)}, the cell's signal pins are "
                       f"{', '.join(s.signals)}")
    return out
