# The 5-to-32 decoder macro

`uts_dec5to32_conv` and `uts_dec5to32_dio`: a tiled line decoder at 1.2 V built only from
this library's cells, with a scan-able input register. The tiler (`src/uvtspcslice/macro.py`)
is parametric in the number of address bits (`MacroSpec(bits, variant)`), but only the
5-to-32 macros are built and checked: `MacroSpec(6, "conv")` does not route yet (the
tiler finds no Metal4 track on the EN tile's A1 bus for the EN bit's line).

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
 CLK -> 4 x uts_clkbuf_x4 in parallel -> CLKR -> 3 x uts_wldrv_x4 (inverters) in parallel -> CLKB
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
from edge k+1 plus the latest CLK->WL rise of reports/macro.md (tt: 363 ps conventional,
403 ps diode-stacked; ss: 558 / 633 ps) until edge k+2.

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
  schematic composed from the leaf schematics, written apart from the layout (`macro.schematic_text`).
* Acceptance bench (`benches/macro_bench.py`): the Magic-extracted macro in ngspice against
  the Icarus model (`macro_model.py`) on the same vectors at 500 MHz, two sets of them: the
  ordered set (reset, every address, EN toggling, a scan shift through the register) and
  the seeded random set (an address change every cycle, every address enabled, EN random,
  a scan shift mid-run, a reset while the clock runs in each clock phase); every word line
  and SO sampled before every clock edge from the fourth cycle on (the first three, the
  reset and the register's first loads, are not compared: `macro_bench.run(skip=3)`), every
  unselected word line checked against the glitch limit over those cycles. CI runs one
  merged set instead (`macro_bench.ci_vectors`, tests/test_macro.py), once per variant at
  tt, ss and ff: the essentials of the reduced ordered and random sets in one run (every
  address selected once, the address changing every cycle from a seeded shuffle, EN
  toggling, a scan shift with SI toggling, a reset while the clock runs in each clock
  phase) and a scan-out right after a reset of a register holding all ones, so that a
  register bit that does not reset reaches SO (the reduced sets miss such a bit: EN's
  reset hides the address bits from the word lines, and no scan-out follows their
  resets); `macro_bench.ci_set_problems` checks each promise, and its deck steps by
  `macro_bench.ci_tstep_ns` with the KLU solver (`ci_options`; the comparison with the
  reduced sets' settings is reports/macro_bench_settings.md). `make bench` runs the full
  ordered and random sets at tt, ss and ff and the highest-clock sweep (the reduced random
  set), and writes reports/macro.md (the full sets in CI are a row of reports/unmet.md).
* Views in lib/: `uvtspcslice_macros.lef` (CLASS BLOCK), `uvtspcslice_macros__<corner>.lib`
  (timing model from ngspice runs of the extracted macro: CLK->WL and CLK->SO tables, the
  RN->SO clear arc and the RN-assertion window; input constraints from the register
  flop's tables shifted by the measured clock insertion delay; idle leakage measured by the characterization itself, CLK stopped low for 60 ns
  after word 0 was selected, the acceptance bench measuring it independently (both read it
  while the last edge's nodes still return, see "Idle supply current" below);
  max_transition 0.4 ns on the inputs and max_capacitance 0.05 pF on the outputs, the
  tables' largest index, spec `[macro_limits]`), `uvtspcslice_macros.v` (the Icarus model,
  with specify).

## Word-line glitch

An unselected word line must stay within `tolerances.wl_glitch_frac` of VDD (10 %: 120 mV at
tt, 108 mV at ss, 132 mV at ff) in every cycle: a word line that rises further starts to
open the access transistors of the row it selects. The acceptance bench checks every
unselected word line over every cycle, on both vector sets, at every corner.

### The row gates' own dip

At every rising edge each row gate's n-latch (MN4 on CLK, MN5 on DN) pulls its output X
down until the dynamic node DN has discharged, and an unselected row's word driver passes
that dip on to its word line. In the diode-stacked OR4, DN discharges late: through a
high input, NN charges to about VDD minus a threshold during precharge (0.70-0.82 V at
tt), and at the edge NN and DN must be emptied through the TS1/TS2 stack while the
row clock CLKR rises slowly (50 % about 170 ps after the macro's CLK at tt; the clock
also couples 0.77 fF into DN and lifts it to 1.26 V). With 0.8 um latch devices X fell
to 0.23-0.27 V at tt and unselected word lines rose to 0.61 V (1.07 V at ss). The OR
cells' latch NMOS are therefore 0.4 um wide (docs/or2.md): full acceptance bench after
extraction, before / after: unselected-WL glitch 609 / 19 mV at tt, 1070 / 269 mV at ss;
CLK->WL rise 323 / 388 ps at tt, 498 / 607 ps at ss; energy per cycle 2.88 / 2.24 pJ at
tt (the glitches themselves cost about 0.6 pJ a cycle).

### Clocking the predecoders

The remaining glitch at ss was a race between the predecoders and the rows, and the
seeded random vector set (an address change every cycle, EN random) made it much larger
than the ordered set had: 202 mV on the conventional and 747 mV (0.69 VDD, above VDD/2)
on the diode-stacked macro at ss, where the ordered set gave 114 and 269 mV. Measured on
the extracted conventional macro at ss (times from CLK's 50 % points): CLKR falls 277 ps
after CLK falls, and CLKB, made from it by one uts_wldrv_x4 driving the three tiles
(twelve OR2 stages; their CLK pins are 90 fF in today's typical Liberty, 3 x
uts_predec2to4_conv_x1's 29.9 fF, before wire), rose 190 ps later, at +467 ps, and fell 250 ps after
CLKR had risen. So the predecoders began evaluating late and were still evaluating while
the rows were; a predecoder line driving 8 or 16 row inputs (28-42 fF of wire besides
the gates) crossed VDD/2 up to 1162 ps after CLK fell, 162 ps after the next rising edge,
and the row that this line deselects evaluated on a half-risen input: its DN fell
slowly, its latch pulled X down, and its word line rose. When CLKB fell first the line
was left at its partial level (0.77 V in the diode-stacked macro).

Measured on the same vectors after extraction (the cycles around the worst glitch, ss):

| change | conv glitch (mV) | dio glitch (mV) | latest predecoder line at VDD/2, after CLK falls (ps) | cost |
|---|---|---|---|---|
| none (one CLKB inverter) | 202 | 747 | 1162 (conv), 1247 (dio) | - |
| two uts_wldrv_x4 on CLKB | 56 | | 1097 | none |
| three | 40 | 35 | 1062 (conv), 1137 (dio) | diode-stacked macro one register row taller (+4.3 % area) |
| four | 30 | | 1027 | both macros one row taller |
| predecoder output devices 1.6x (PMOS) / 1.2x (NMOS), netlist only | 15 | 14 | 872 | a new predecoder layout and its re-characterization |

Chosen: three uts_wldrv_x4 in parallel on CLKB (`macro.N_CLKINV`). CLKB now rises about
120 ps after CLKR falls and falls about 150 ps after CLKR rises, the predecoder lines
settle 200 ps (conventional) and about 100 ps (diode-stacked) before the rows evaluate at
ss, and no leaf cell changed. Full acceptance bench after extraction, 500 MHz, highest
unselected word line, before / after (mV; ordered set, then random set; the random set
before the change is the earlier 96-cycle draw, at tt and ss only):

| macro | tt | ss | ff |
|---|---|---|---|
| uts_dec5to32_conv | 17 / 17; 17 / 17 | 114 / 33; 202 / 33 | - / 23; - / 23 |
| uts_dec5to32_dio | 19 / 18; 24 / 19 | 269 / 15; 747 / 42 | - / 28; - / 28 |

What it cost (tt): CLK->WL rise 352 -> 362 ps (conventional) and 388 -> 402 ps
(diode-stacked), energy per cycle +2.8 % (2.212 -> 2.273 and 2.238 -> 2.300 pJ: the two
inverters and the larger CLKR load), and the diode-stacked macro's area 2504 -> 2613 um2
(one register row more; the conventional one keeps 2420 um2). The highest clock per corner
by both criteria (every sample right; every unselected word line within the limit) is in
reports/macro.md. A stronger predecoder output stage is the next step if the margin at ss
has to grow: the netlist experiment above shows what it buys.

## Idle supply current and how long the clock may stop

Measured by `make macro-leakage` (`python -m uvtspcslice macro-leakage`,
benches/macro_leakage.py); every figure below is in reports/macro_leakage.md, which
has the tables by instance role, the row OR4s' and predecoders' node levels and the
method. Each extracted macro with a 0 V source in every instance's VDD pin, the state
`make bench` leaves (address 22 selected, EN high), the clock then stopped low or high;
the currents at tt, 1.20 V; how long the word lines hold at tt, ss and ff.

**The diode-stacked macro's extra idle current is not leakage.** reports/macro.md reads
the idle current 40-60 ns after the clock stops (as does the macros' Liberty): 118.0 nA
diode-stacked against 75.0 nA conventional at 25 C with the clock low (1.57x). At that
instant the nodes the last clock edge drove past the rails are still returning: in every
unselected row OR4 the diode-stacked gate's NS (between TS1 and TS2) sits at -0.12 V, so
TS1 conducts with 0.12 V on its gate, 3.9 nA a row against 1.9-2.9 nA for the conventional
gate's footers (its FD at -0.11 V); the rows' X at 1.25-1.27 V; the selected predecoder
stage's DN at 1.34-1.36 V, returning 14-19 nA to VDD. The 31 unselected rows carry the
whole difference (row OR4s 121.6 against 77.7 nA). Once those nodes have settled the
diode-stacked macro draws no more than the conventional one: 11.19 against 11.42 nA 1 us
after the stop (0.98x), 10.48 against 12.86 nA after 10 us (0.82x, the rows 1.75 against
2.81 nA); with the clock high 11.55 against 13.12 nA after 10 us; at 110 C 500 against
704 nA after 1 us (clock low). That matches the cells: the diode-stacked OR2 leaks 0.76x
the conventional one at DC (reports/diode_sizing.md). No layout or sizing change is made
for it; what is wrong is the span the macro's idle figure is read at, a row of
reports/unmet.md.

**The clock may not stop for long.** Nothing holds a dynamic node or a latched output in
idle: with the clock low the row OR4s' outputs X float (their latch is off) and droop,
with it high the selected row's DN and the register flops' dynamic nodes do. How long
every word line stays within 10 % of VDD of its rail (the run's last point before the
first one leaves it: the selected one, WL[22], falling in every case),
at each corner's process and supply (`macro_leakage.hold_corners`), at the leakage
tables' 25 and 110 C and at the corner's own temperature (ss 125 C, ff -40 C); at ss and
ff from the long run alone, without the current breakdown:

| corner | temperature | conventional, clock low | conventional, clock high | diode-stacked, clock low | diode-stacked, clock high |
|---|---|---|---|---|---|
| tt (1.20 V) | 25 C | 188.6 us | 174.7 us | 150.4 us | 118.7 us |
| tt (1.20 V) | 110 C | 8.0 us | 3.0 us | 5.9 us | 2.0 us |
| ss (1.08 V) | 25 C | > 300 us | > 300 us | > 300 us | > 300 us |
| ss (1.08 V) | 110 C | 52.7 us | 27.7 us | 40.8 us | 18.5 us |
| ss (1.08 V) | 125 C | 25.7 us | 13.7 us | 20.2 us | 9.3 us |
| ff (1.32 V) | -40 C | 143.4 us | > 300 us | 133.0 us | > 300 us |
| ff (1.32 V) | 25 C | 20.2 us | 18.3 us | 17.4 us | 9.4 us |
| ff (1.32 V) | 110 C | 1.2 us | 541 ns | 926 ns | 316 ns |

("> 300 us": no line left its rail within the run.) At each corner the hottest
temperature gives the shortest hold; wherever a line leaves its rail within the run the
diode-stacked macro's hold is the shorter of the two, and the clock stopped high the
shorter level but at ff, -40 C. The shortest of all is at ff, 110 C (the fast process at
1.32 V, hot), with the clock stopped high: 316 ns diode-stacked, 541 ns conventional. At
ss the slower devices at 1.08 V leak less than at tt (18.5 against 2.0 us at 110 C,
diode-stacked, clock high): 9.3 us at the corner's own 125 C.

Past it the drivers of the drooping nets conduct both ways: at tt, 110 C, 10 us after the
clock stopped low, the macro draws 39 uA (the word-line drivers), high 9-13 uA (the
register flops). A block that stops this macro's clock for longer must first stop it
where nothing is read, and restart it with a reset or a full cycle before the word lines
are used. Each macro datasheet (docs/macros/, "How long the clock may stop") states the
limit at each corner and temperature, written from reports/macro_leakage.json by
src/uvtspcslice/macro_hold.py, each figure rounded down to 0.1 us (1 ns under 1 us).

## Inputs and reset

* Data inputs (A0..A4, EN, SI, SE) are taken at the rising edge by the register: each
  pin has its own setup and hold in the Liberty (the register flop's, shifted by the clock
  insertion delay) and the Verilog model's specify block states the same numbers
  (tests/test_macro.py). An input may change anywhere outside [edge - setup, edge + hold].
  The acceptance bench changes them 0.75 of the period after a rising edge; the block
  flow's SDC (`sdc.block.input_delay_frac`, 0.4) and the macro's own STA check
  (`sdc.macro_sta.input_delay_frac`, 0.25) let them change within the same window at every
  corner (tests/test_macro.py checks each SDC of the spec against every corner's Liberty).
* RN (active low) clears the register at once: SO falls after the Liberty's RN->SO
  `clear` arc. The word lines follow through the predecoders, which evaluate while CLK is
  low: if RN falls while CLK is low, at least `RN setup` (Liberty: a `setup_rising`
  `fall_constraint` on RN) before a rising edge, every word line is low after that edge;
  if it falls at least `RN hold` (`hold_rising` `fall_constraint`) after a rising edge,
  the selected word line stays up for that cycle and every line is low after the next
  edge. RN may not fall inside that window around a rising edge, where the word lines
  would clear part-way (the characterization bisects both bounds on the extracted macro
  at every corner; the datasheets give them). The Icarus model makes the same choice: its
  predecoder lines are a latch open while CLK is low, and its specify block checks the
  window (`$setuphold(posedge CLK, negedge RN, ...)`).
* RN rising (release) must meet recovery and removal to the rising edge, as the register
  flop's.
* The acceptance bench's random set and CI's merged set each reset while the clock runs
  twice, RN falling while CLK is low (`macro_bench.reset_low_at_frac`) and while it is
  high (`macro_bench.reset_high_at_frac`), both outside the window at every corner
  (tests/test_macro.py).

## Runs

Figures from reports/macro.md: run not named yet (reports/macro.md waits for `make bench`: reports/unmet.md).

Figures from reports/macro.md as committed in ec909a8 (before the OR latch resize): that page names no run; run not named yet.

Figures from reports/macro.md as committed in 7fb0566 (after the OR latch resize, before the three CLKB inverters): that page names no run; run not named yet.

Figures from reports/macro_leakage.md: Run: `python -m uvtspcslice macro-leakage`, commit 2d34456, 2026-12-21 11:03 UTC (every current and level as in the run of 69b77ec, 2026-12-18; the word lines' hold now the run's last point within the rail, which moved the tt 110 C conventional clock-high figure from 3.1 to 3.0 us).

Figures from lib/uvtspcslice__typ_1p20V_25C.lib (uts_predec2to4_conv_x1's CLK pin): Run: `python -m uvtspcslice views`, commit 69b77ec, 2026-12-18 22:13 UTC.

Figures from reports/diode_sizing.md: Run: `python -m uvtspcslice diode-sizing`, commit f8a4c5c, 2026-12-21 09:54 UTC.

Figures from src/uvtspcslice/slice.py and src/uvtspcslice/cells/or_tspc.py (the layout generator): Run: `make gds`, commit 69b77ec, 2026-12-18 21:18 UTC.

Figures from src/uvtspcslice/macro.py (the macro's tiler): run not named yet (the macro's layout and Liberty wait for `make macro`: reports/unmet.md).

Figures set in spec/uvtspcslice.toml, not measured.

Figures of the row-gate dip, the predecoder race and the inverter experiments (0.70-0.82 V, 170 ps, 0.77 fF, 1.26 V, 0.23-0.27 V, 0.61 / 1.07 V; 202 / 747 mV, 24 mV, 277 / 190 / 467 / 250 ps, 28-42 fF, 1162 / 162 / 1247 ps, 0.77 V; the two- to four-inverter table): from runs not kept; run not named yet.
