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
    next_state: str | None = None  # flip-flops: next state over data pins and IQ
    clear: str | None = None       # flip-flops: async clear condition, e.g. "!RN"
    preset: str | None = None      # flip-flops: async preset condition, e.g. "!SN"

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
for v, fn in (("conv", predecoder.predec_conv), ("dio", predecoder.predec_dio)):
    register(CellSpec(f"uts_predec2to4_{v}_x1", predecoder.sites(v == "dio"), fn, "logic",
                      ("CLK", "A0", "A1") + predecoder.OUTS + ("VDD", "VSS"),
                      "2-to-4 predecoder slice: YNi low when A1A0 = i, evaluated while CLK is "
                      "high, held while CLK is low", clock="CLK", variant=v,
                      verilog=or_tspc.verilog, functions=tuple(predecoder.FUNCTIONS.items())))


# TSPC D flip-flops (cells/dff.py): five front ends x two stage-2 variants
_FF = {
    "dff": (("CLK", "D", "Q"), "positive-edge D flip-flop", "D", None, None),
    "dffr": (("CLK", "D", "RN", "Q"), "positive-edge D flip-flop, async reset RN (active low)",
             "D", "!RN", None),
    "dffs": (("CLK", "D", "SN", "Q"), "positive-edge D flip-flop, async set SN (active low)",
             "D", None, "!SN"),
    "dffe": (("CLK", "D", "E", "Q"), "positive-edge D flip-flop with enable: E=1 loads D, "
                                     "E=0 keeps Q", "(E&D)|(!E&IQ)", None, None),
    "sdffr": (("CLK", "D", "SI", "SE", "RN", "Q"), "scan D flip-flop: SE=1 loads SI, SE=0 "
                                                   "loads D; async reset RN (active low)",
              "(SE&SI)|(!SE&D)", "!RN", None),
}
for _f, (_pins, _txt, _ns, _clr, _pre) in _FF.items():
    for _v in ("conv", "dio"):
        _fn = getattr(dff, f"{_f}_{_v}")
        register(CellSpec(f"uts_{_f}_{_v}_x1", dff.min_sites(_fn), _fn, "ff",
                          _pins + ("VDD", "VSS"), _txt, clock="CLK", variant=_v,
                          next_state=_ns, clear=_clr, preset=_pre))
