"""The cell list: one entry per cell, the name every tool relies on.

Naming: uts_<function>[_<variant>]_x<drive>
  variant conv = conventional TSPC, dio = diode-stacked (ULPD pair + stacked NMOS)
  physical cells: uts_tap, uts_tiehi, uts_tielo, uts_fill<N>
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

from .cells import dff, domino, drivers, physical, or_tspc, predecoder


@dataclass(frozen=True)
class CellSpec:
    name: str
    sites: int
    draw: Callable
    kind: str                      # logic | tap | tie | fill
    pins: tuple[str, ...]          # subckt port order (signal pins, then VDD VSS)
    function: str = ""             # human text
    clock: str | None = None       # clock pin of a clocked cell
    tie_contacts: bool = True
    variant: str | None = None     # conv | dio
    verilog: Callable | None = None  # name -> behavioural Verilog module text
    logic: str | None = None       # next-state / output function (Liberty syntax)
    functions: tuple[tuple[str, str], ...] = ()   # multi-output cells: (output, function)

    @property
    def signals(self) -> tuple[str, ...]:
        return tuple(p for p in self.pins if p not in ("VDD", "VSS"))

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(p for p in self.signals if p not in self.outputs and p != self.clock)

    @property
    def outputs(self) -> tuple[str, ...]:
        if self.functions:
            return tuple(o for o, _ in self.functions)
        return tuple(p for p in self.signals if p in ("X", "Q", "QN", "HI", "LO", "Y", "Z"))

    @property
    def funcs(self) -> dict[str, str]:
        """{output: function} (Liberty syntax) of a logic cell."""
        if self.functions:
            return dict(self.functions)
        return {self.outputs[0]: self.logic} if self.logic else {}


CELLS: dict[str, CellSpec] = {}


def register(spec: CellSpec) -> CellSpec:
    if spec.name in CELLS:
        raise ValueError(f"duplicate cell {spec.name}")
    CELLS[spec.name] = spec
    return spec


PV = physical.verilog
register(CellSpec("uts_tap", 2, physical.tap, "tap", ("VDD", "VSS"),
                  "strong substrate and well tie, two contacts each", verilog=PV))
register(CellSpec("uts_tiehi", 3, physical.tiehi, "tie", ("HI", "VDD", "VSS"),
                  "constant 1", verilog=PV))
register(CellSpec("uts_tielo", 3, physical.tielo, "tie", ("LO", "VDD", "VSS"),
                  "constant 0", verilog=PV))
for n in (1, 2, 4, 8):
    register(CellSpec(f"uts_fill{n}", n, physical.fill, "fill", ("VDD", "VSS"),
                      f"filler, {n} site(s), with contacted ties", verilog=PV))
register(CellSpec("uts_or2_conv_x1", or_tspc.OR2_CONV_SITES, or_tspc.or2_conv, "logic",
                  ("CLK", "A", "B", "X", "VDD", "VSS"),
                  "X = A | B, evaluated while CLK is high, held while CLK is low",
                  clock="CLK", variant="conv", verilog=or_tspc.verilog, logic="(A|B)"))
register(CellSpec("uts_or4_conv_x1", or_tspc.OR4_CONV_SITES, or_tspc.or4_conv, "logic",
                  ("CLK", "A", "B", "C", "D", "X", "VDD", "VSS"),
                  "X = A | B | C | D, evaluated while CLK is high, held while CLK is low",
                  clock="CLK", variant="conv", verilog=or_tspc.verilog, logic="(A|B|C|D)"))
register(CellSpec("uts_or4_dio_x1", or_tspc.OR4_DIO_SITES, or_tspc.or4_dio, "logic",
                  ("CLK", "A", "B", "C", "D", "X", "VDD", "VSS"),
                  "X = A | B | C | D, evaluated while CLK is high, held while CLK is low",
                  clock="CLK", variant="dio", verilog=or_tspc.verilog, logic="(A|B|C|D)"))
register(CellSpec("uts_or2_dio_x1", or_tspc.OR2_DIO_SITES, or_tspc.or2_dio, "logic",
                  ("CLK", "A", "B", "X", "VDD", "VSS"),
                  "X = A | B, evaluated while CLK is high, held while CLK is low",
                  clock="CLK", variant="dio", verilog=or_tspc.verilog, logic="(A|B)"))


class UnknownCell(KeyError):
    def __str__(self):
        return (f"unknown cell '{self.args[0]}'; known cells: "
                + ", ".join(sorted(CELLS)))


def get(name: str) -> CellSpec:
    try:
        return CELLS[name]
    except KeyError:
        raise UnknownCell(name) from None


def select(names: list[str] | None) -> list[CellSpec]:
    if not names:
        return list(CELLS.values())
    return [get(n) for n in names]

for n, sites in (("uts_wldrv_x2", 5), ("uts_wldrv_x4", 7)):
    register(CellSpec(n, sites, getattr(drivers, n[4:]), "comb", ("A", "Y", "VDD", "VSS"),
                      "Y = !A: static word-line driver", verilog=drivers.verilog, logic="(!A)"))
register(CellSpec("uts_clkbuf_x4", 10, drivers.clkbuf_x4, "comb", ("A", "Y", "VDD", "VSS"),
                  "Y = A: two-stage clock buffer", verilog=drivers.verilog, logic="(A)"))
for v, fn, sites in (("conv", domino.and2_conv, domino.SITES_CONV),
                     ("dio", domino.and2_dio, domino.SITES_DIO)):
    register(CellSpec(f"uts_and2_{v}_x1", sites, fn, "domino", ("CLK", "A", "B", "X", "VDD", "VSS"),
                      "X = CLK & A & B: footed domino, X low while CLK is low",
                      clock="CLK", variant=v, verilog=domino.verilog, logic="(CLK&A&B)"))

register(CellSpec("uts_dff_conv_x1", 9, dff.dff_conv, "ff", ("CLK", "D", "Q", "VDD", "VSS"),
                  "positive-edge D flip-flop", clock="CLK", variant="conv"))
register(CellSpec("uts_dff_dio_x1", 13, dff.dff_dio, "ff", ("CLK", "D", "Q", "VDD", "VSS"),
                  "positive-edge D flip-flop", clock="CLK", variant="dio"))
register(CellSpec("uts_dffr_conv_x1", 14, dff.dffr_conv, "ff", ("CLK", "D", "RN", "Q", "VDD", "VSS"),
                  "positive-edge D flip-flop, async reset (active low)", clock="CLK", variant="conv"))
register(CellSpec("uts_dffr_dio_x1", 17, dff.dffr_dio, "ff", ("CLK", "D", "RN", "Q", "VDD", "VSS"),
                  "positive-edge D flip-flop, async reset (active low)", clock="CLK", variant="dio"))
register(CellSpec("uts_dffs_conv_x1", dff.min_sites(dff.dffs_conv), dff.dffs_conv, "ff",
                  ("CLK", "D", "SN", "Q", "VDD", "VSS"),
                  "positive-edge D flip-flop, async set (active low)", clock="CLK", variant="conv"))
register(CellSpec("uts_dffs_dio_x1", dff.min_sites(dff.dffs_dio), dff.dffs_dio, "ff",
                  ("CLK", "D", "SN", "Q", "VDD", "VSS"),
                  "positive-edge D flip-flop, async set (active low)", clock="CLK", variant="dio"))
register(CellSpec("uts_dffe_conv_x1", dff.min_sites(dff.dffe_conv), dff.dffe_conv, "ff",
                  ("CLK", "D", "E", "Q", "VDD", "VSS"),
                  "positive-edge D flip-flop with enable", clock="CLK", variant="conv"))
register(CellSpec("uts_sdffr_conv_x1", dff.min_sites(dff.sdffr_conv), dff.sdffr_conv, "ff",
                  ("CLK", "D", "SI", "SE", "RN", "Q", "VDD", "VSS"),
                  "scan D flip-flop, async reset (active low)", clock="CLK", variant="conv"))
register(CellSpec("uts_dffe_dio_x1", dff.min_sites(dff.dffe_dio), dff.dffe_dio, "ff",
                  ("CLK", "D", "E", "Q", "VDD", "VSS"),
                  "positive-edge D flip-flop with enable", clock="CLK", variant="dio"))
register(CellSpec("uts_sdffr_dio_x1", dff.min_sites(dff.sdffr_dio), dff.sdffr_dio, "ff",
                  ("CLK", "D", "SI", "SE", "RN", "Q", "VDD", "VSS"),
                  "scan D flip-flop, async reset (active low)", clock="CLK", variant="dio"))
