# The 5-to-32 decoder macro

`uts_dec5to32_conv` and `uts_dec5to32_dio`: a tiled line decoder at 1.2 V built only from
this library's cells, with a scan-able input register. The tiler (`src/uvtspcslice/macro.py`)
is parametric in the number of address bits: `MacroSpec(6, "conv")` is the 6-to-64 decoder
(built, DRC-clean and LVS-matched by the same code), not a rewrite.

## Pins

| pin | dir | what |
|---|---|---|
| CLK | in | clock (rising edge), 500 MHz |
| A0..A4 | in | address |
| EN | in | enable: EN = 0 keeps every word line low |
| SI, SE | in | scan in, scan enable (SE = 1 shifts SI -> A0 -> ... -> A4 -> EN -> SO) |
| RN | in | async reset of the register (active low) |
| SO | out | scan out (the EN bit) |
| WL[31:0] | out | word lines, active high |
| VDD, VSS | | Metal5 straps over every rail |

## Circuit and clocking

```
 CLK -> 4 x uts_clkbuf_x4 in parallel -> CLKR -> uts_wldrv_x4 (inverter) -> CLKB
 A, EN, SI, SE, RN -> 6 x uts_sdffr (CLKR)          register: takes {EN, A} at the rising edge
                   -> 3 x uts_predec2to4 (CLKB)     evaluate while CLK is low, hold while high
                   -> 32 x uts_or4 (CLKR) + tielo   evaluate while CLK is high, hold while low
                   -> 32 x uts_wldrv_x2             WL = !X
```

Address bits pair up into 2-to-4 predecoders (A1A0, A3A2); the odd bit A4 pairs with EN
(that tile's lines YN2 = !EN|A4 and YN3 = !EN|!A4 are low only when enabled). Each row gate
ORs one active-low line of each group, its fourth input tied low by a tie cell; its
output is low only for the selected row, and the word driver inverts it.

TSPC gates need their inputs stable (or only rising) while their clock is high. The
register launches at the rising edge, so its outputs settle while CLK is high; the
predecoders are clocked by CLKB and evaluate while CLK is low, when those outputs are
stable, then hold their lines while CLK is high, which is when the row gates evaluate.
CLKB is made from CLKR (not from CLK) so the predecoders start evaluating only after
the row gates have stopped. The word line for the address taken at rising edge k is valid
from about 0.7 ns after edge k+1 until edge k+2 (see reports/macro.md).

## Floorplan

Rows of 3.78 um, alternately N and FS, every row ending in `uts_tap` cells at both edges:

* register rows: the six scan flops, the clock buffer and the clock inverter;
* predecoder rows: one tile each;
* word rows: two word lines each, `[tap | drv | tie | OR4 | channel | OR4 | tie | drv | tap]`,
  the left half mirrored so both OR gates face the channel of fill cells in the middle.

## Routing (all from the tiler, no external router)

* A cell pin (a Metal1 bar) reaches Metal3 through a Via1 / Metal2 stub / Via2 stack on
  the bar (where a flop's own Metal2 strap passes, the stub keeps the 0.21 um spacing or
  uses the flop's own Via1);
* Metal3 runs horizontally inside a row on allocated tracks (7 per row; 4 over a
  predecoder tile, which keeps those free);
* Metal4 runs vertically, one line per net per region (register / predecoder / word rows);
  the lines of one net in two regions are joined by a Metal5 jog;
* Metal5 straps over every rail carry VDD/VSS; Metal4 straps at the left (VSS) and right
  (VDD) edges tie all rails of a net through Via1..Via4 stacks in the edge taps.
* Pins: inputs and SO on Metal4 at the bottom edge, WL[i] on Metal3 at the left/right edges.

## Checks and views

* Kit DRC (`--no_density`) zero and kit LVS match on the whole macro, against the
  schematic composed from the hand-written leaf schematics (`macro.schematic_text`).
* Acceptance bench (`benches/macro_bench.py`): the Magic-extracted macro in ngspice against
  the Icarus model (`macro_model.py`) on the same vectors at 500 MHz: reset, every address,
  EN toggling, a scan shift through the register; every word line and SO sampled before
  every clock edge. CI runs a reduced vector set at tt, ss and ff for both variants; `make
  bench` runs the full set and writes reports/macro.md (the full set in CI is a row of
  reports/unmet.md).
* Views in lib/: `uvtspcslice_macros.lef` (CLASS BLOCK), `uvtspcslice_macros__<corner>.lib`
  (timing model from ngspice runs of the extracted macro: CLK->WL and CLK->SO tables; input
  constraints from the register flop's tables shifted by the measured clock insertion
  delay; idle leakage measured by the characterization itself, CLK stopped low for 60 ns
  after word 0 was selected, the acceptance bench measuring it independently;
  max_transition 0.4 ns on the inputs and max_capacitance 0.05 pF on the outputs, the
  tables' largest index, spec `[macro_limits]`), `uvtspcslice_macros.v` (the Icarus model,
  with specify).

## Word-line glitch of the diode-stacked macro

At every rising edge each row gate's n-latch (MN4 on CLK, MN5 on DN) pulls its output X
down until the dynamic node DN has discharged, and an unselected row's word driver passes
that dip on to its word line. In the diode-stacked OR4, DN discharges late: through a
high input, NN charges to about VDD minus a threshold during precharge (0.70-0.82 V at
tt), and at the edge NN and DN must be emptied through the TS1/TS2 stack while the
row clock CLKR rises slowly (50 % about 170 ps after the macro's CLK at tt; the clock
also couples 0.77 fF into DN and lifts it to 1.26 V). With 0.8 um latch devices X fell
to 0.23-0.27 V at tt and unselected word lines rose to 0.61 V (1.07 V at ss).

The OR cells' latch NMOS are therefore 0.4 um wide (docs/or2.md). Full acceptance bench
after extraction, before / after: unselected-WL glitch 609 / 19 mV at tt, 1070 / 269 mV
at ss; CLK->WL rise 323 / 388 ps at tt, 498 / 607 ps at ss; energy per cycle 2.88 / 2.24
pJ at tt (the glitches themselves cost about 0.6 pJ a cycle). The remaining ss glitch is
a different race: at ss the predecoder outputs (evaluated while CLK is low, clocked by
CLKB, and each driving 8 or 16 row inputs) still cross VDD/2 up to 190 ps after the
macro's rising CLK edge, so a row that turns unselected sees its input late. Speeding the
predecoder's output stage (it keeps 0.8 um latch NMOS) is the next step if that matters.
