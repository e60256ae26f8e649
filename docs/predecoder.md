# 2-to-4 predecoder slice

`uts_predec2to4_conv_x1` and `uts_predec2to4_dio_x1` are the tile the decoder macro
repeats once per pair of address bits. Inputs A1 A0 and CLK; outputs YN0..YN3,
active low:

| A1 A0 | YN0 | YN1 | YN2 | YN3 |
|---|---|---|---|---|
| 0 0 | **0** | 1 | 1 | 1 |
| 0 1 | 1 | **0** | 1 | 1 |
| 1 0 | 1 | 1 | **0** | 1 |
| 1 1 | 1 | 1 | 1 | **0** |

`YN0 = A1|A0`, `YN1 = A1|!A0`, `YN2 = !A1|A0`, `YN3 = !A1|!A0`: each line is a TSPC OR2
of two address literals, the form the row gates want (a row is selected when every
predecoded line it takes is low, so the row gate is an OR too and the word driver
inverts its output).

## Circuit

Two static inverters (0.74/1.10 um, one finger) make !A0 and !A1. Four OR2 stages,
each a copy of the library's OR2 of the same variant, make the lines:

* `conv`: each stage is `uts_or2_conv_x1` (precharge PMOS, one footer per input branch,
  n-latch);
* `dio`: each stage is `uts_or2_dio_x1` (precharge TPP, the TLP/TLN diode pair between the
  input node NN and the footer node NF, the TS1/TS2 stack, n-latch), see [or2.md](or2.md).

The schematics (`netlists/uts_predec2to4_*.sp`) are written out device by device;
stage k's internal nodes carry the suffix k.

## Layout

One row, abutted: `| INV A0 | INV A1 | OR2 -> YN0 | OR2 -> YN1 | OR2 -> YN2 | OR2 -> YN3 |`,
19.20 um (40 sites) conventional, 24.96 um (52 sites) diode-stacked. The OR2 and
inverter drawings are the library's own, pasted at their x offsets (`Canvas.paste`);
their pin labels are dropped and the tile labels its own pins.

The literals A0, !A0, A1, !A1 and CLK run as five Metal3 buses (y = 0.60, 1.02, 1.44,
1.86, 2.28 um, 0.42 apart) across the tile; Metal3 tracks at y = 0.18, 2.70, 3.12 and
3.54 um stay free over the whole tile, so the macro can take each output away on its own
track. Every OR2 input bar, every OR2 CLK bar and both inverter
pins reach their bus through a Via1 / vertical Metal2 stub / Via2 stack placed on the
Metal1 bar. Metal2 holds only these stubs, one per Metal1 track, so they never meet.
The LEF lists the Metal2 stubs and Metal3 buses in the PORT of the pin they join
(views/lef.py): A0 and A1 (the inverter inputs) and CLK (the first stage's clock bar)
hold their Metal1 bars, their Via1/Metal2/Via2 stacks and their Metal3 bus; YNi are the
stages' Metal1 output bars, as in every cell.

## Clocking in the macro

The tile's lines switch while its CLK is high and hold while it is low, like every
TSPC cell. A row OR gate needs its inputs stable, or only rising, while *its* clock is
high, so the macro clocks the predecoders on the opposite phase of the row gates
(an inverted clock): the lines then settle while the rows precharge and hold while the
rows evaluate. The address register launches on the rising CLK edge, so its outputs settle while
CLK is high and are stable while the predecoders evaluate (CLK low).

## Characterization notes

* Each YNi has its own CLK->YNi tables, measured while one address bit toggles with the
  other at the value that lets it steer YNi.
* Each address bit steers some lines directly and others through its inverter, so its
  setup/hold are measured for both polarities and the Liberty keeps, per edge, the
  larger requirement (`hold_rising` and `hold_falling` get both rise and fall
  constraints).
* Any address change switches two lines (one rises, one falls). The energy of such a
  cycle is shared equally between the two lines' `internal_power` tables, so a power
  tool that adds the two gets the measured total.
* The clock pin's internal power is the mean over the two measured states with all
  outputs steady.

## Runs

Figures from src/uvtspcslice/cells/predecoder.py and src/uvtspcslice/cells/drivers.py (the layout generator): Run: `make gds`, commit 69b77ec, 2026-12-18 21:18 UTC.
