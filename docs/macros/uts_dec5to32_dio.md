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
