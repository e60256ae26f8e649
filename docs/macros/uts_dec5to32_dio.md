# uts_dec5to32_dio

5-to-32 line decoder macro, diode-stacked TSPC cells, with a scan-able input register (docs/macro.md).

Size 28.80 x 90.72 um (2613 um2). Kit DRC items: 0; kit LVS: match. Views: `lib/uvtspcslice_macros.lef`, `lib/uvtspcslice_macros__*.lib`, `lib/uvtspcslice_macros.v`.

![uts_dec5to32_dio](../img/uts_dec5to32_dio.png)

## Timing (from the extracted macro, CLK slew 0.15 ns, 25 fF per word line, 10 fF on SO: the Liberty's tables at those points, and the numbers of the Verilog model's specify block)

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->WL rise (ps) | 454 | 685 | 315 |
| CLK->WL fall (ps) | 488 | 736 | 336 |
| WL rise transition (ps) | 85 | 132 | 57 |
| CLK->SO, later edge (ps) | 503 | 768 | 347 |
| RN->SO clear (ps) | 262 | 390 | 187 |
| clock insertion delay to the register (ps) | 198 | 275 | 148 |
| setup A / EN (ps) | -7 | -10 | -10 |
| hold A / EN (ps) | 241 | 336 | 188 |
| setup / hold SE (ps) | 56 / 252 | 96 / 350 | 32 / 195 |
| setup / hold SI (ps) | 18 / 245 | 29 / 339 | 8 / 188 |
| RN recovery / removal (ps) | -127 / 220 | -158 / 301 | -108 / 164 |
| RN may not fall from ... before to ... after a rising edge (ps) | 453 / 16 | 828 / 16 | 250 / 16 |
| CLK pin capacitance (fF) | 18.3 | 17.6 | 19.1 |

Run: `scripts/bench_macro_char.py --before e681889 --only after` (the macro characterization at tt, ss, ff), commit 00fb568, 2026-12-20 13:57 UTC.

## How long the clock may stop

How long the clock may stay stopped, low (stopped after a falling edge) or high (after a rising edge), before a word line leaves its rail by 10 % of VDD (spec tolerances.wl_glitch_frac): the selected line falling or an unselected one rising. Nothing holds the row gates' outputs or the dynamic nodes while the clock is stopped: they drift by leakage, faster the hotter the die. Measured on the extracted macro in the state `make bench` leaves at the end of its ordered vector set (one word line selected, EN high), simulated to 300 us after the clock stopped, at each corner's process and supply (reports/macro_leakage.md); each figure is the last simulated instant before a word line is off its rail, rounded down; "> 300 us": no line left its rail within the run.

| corner | temperature | clock stopped low | clock stopped high | the shorter of the two |
|---|---|---|---|---|
| tt (mos_tt, 1.20 V) | 25 C (the corner's) | 150.3 us | 118.6 us | 118.6 us |
| tt (mos_tt, 1.20 V) | 110 C | 5.8 us | 2.0 us | 2.0 us |
| ss (mos_ss, 1.08 V) | 25 C | > 300 us | > 300 us | > 300 us |
| ss (mos_ss, 1.08 V) | 110 C | 40.7 us | 18.4 us | 18.4 us |
| ss (mos_ss, 1.08 V) | 125 C (the corner's) | 20.1 us | 9.2 us | 9.2 us |
| ff (mos_ff, 1.32 V) | -40 C (the corner's) | 133.0 us | > 300 us | 133.0 us |
| ff (mos_ff, 1.32 V) | 25 C | 17.3 us | 9.4 us | 9.4 us |
| ff (mos_ff, 1.32 V) | 110 C | 925 ns | 315 ns | 315 ns |

The shortest at each corner: tt 2.0 us (110 C, clock stopped high); ss 9.2 us (125 C, clock stopped high); ff 315 ns (110 C, clock stopped high). The shortest of all: 315 ns (ff, 110 C, clock stopped high).

A block that stops this macro's clock for longer than that must stop it only where no word line is read, and restart it with a reset (RN low) or a full clock cycle before the word lines are used again: past the limit a word line may have left its rail, and the gates whose inputs have drifted conduct from VDD to VSS, so the idle current rises (reports/macro_leakage.md; docs/macro.md, "Idle supply current and how long the clock may stop").

Run: `python -m uvtspcslice macro-leakage` (the hold times, reports/macro_leakage.json), commit 2d34456, 2026-12-21 11:03 UTC.

## Acceptance bench (extracted macro vs Icarus model, 500 MHz; reports/macro.md)

| corner | samples matching, ordered / random set | CLK->WL mean / max (ps) | energy per cycle (pJ) | unselected WL glitch, ordered / random set (mV) | idle leakage (nW) |
|---|---|---|---|---|---|
| tt | 3366/3366 / 4158/4158 | 402 / 403 | 2.300 | 18 / 19 | 141.7 |
| ss | 3366/3366 / 4158/4158 | 627 / 633 | 1.797 | 15 / 42 | 176.5 |
| ff | 3366/3366 / 4158/4158 | 272 / 273 | 2.882 | 28 / 28 | 145.7 |

## Highest clock (reduced random set; reports/macro.md)

| corner | every sample matching (MHz) | unselected WL within the glitch limit (MHz) | both (MHz) |
|---|---|---|---|
| tt | 800 | 800 | 800 |
| ss | 500 | 500 | 500 |
| ff | 1000 | 1200 | 1000 |

## Runs

The acceptance bench and the highest clock above: run not named yet (written by `make bench` before pages named their runs; reports/macro.md waits for `make bench`: reports/unmet.md).
