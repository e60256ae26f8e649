# uts_dec5to32_conv

5-to-32 line decoder macro, conventional TSPC cells, with a scan-able input register (docs/macro.md).

Size 27.84 x 86.94 um (2420 um2). Kit DRC items: 0; kit LVS: match. Views: `lib/uvtspcslice_macros.lef`, `lib/uvtspcslice_macros__*.lib`, `lib/uvtspcslice_macros.v`.

![uts_dec5to32_conv](../img/uts_dec5to32_conv.png)

## Timing (from the extracted macro, CLK slew 0.15 ns, 25 fF per word line, 10 fF on SO: the Liberty's tables at those points, and the numbers of the Verilog model's specify block)

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->WL rise (ps) | 411 | 611 | 287 |
| CLK->WL fall (ps) | 414 | 619 | 286 |
| WL rise transition (ps) | 70 | 108 | 47 |
| CLK->SO, later edge (ps) | 538 | 821 | 368 |
| RN->SO clear (ps) | 258 | 383 | 183 |
| clock insertion delay to the register (ps) | 213 | 296 | 160 |
| setup A / EN (ps) | -22 | -27 | -22 |
| hold A / EN (ps) | 225 | 307 | 168 |
| setup / hold SE (ps) | 44 / 239 | 78 / 325 | 24 / 179 |
| setup / hold SI (ps) | 6 / 229 | 12 / 314 | -1 / 172 |
| RN recovery / removal (ps) | -146 / 201 | -189 / 279 | -117 / 144 |
| RN may not fall from ... before to ... after a rising edge (ps) | 328 / 16 | 703 / 16 | 172 / 16 |
| CLK pin capacitance (fF) | 21.4 | 20.7 | 22.2 |

Run: `scripts/bench_macro_char.py --before e681889 --only after` (the macro characterization at tt, ss, ff), commit 00fb568, 2026-12-20 13:57 UTC.

## Acceptance bench (extracted macro vs Icarus model, 500 MHz; reports/macro.md)

| corner | samples matching, ordered / random set | CLK->WL mean / max (ps) | energy per cycle (pJ) | unselected WL glitch, ordered / random set (mV) | idle leakage (nW) |
|---|---|---|---|---|---|
| tt | 3366/3366 / 4158/4158 | 362 / 363 | 2.273 | 17 / 17 | 90.7 |
| ss | 3366/3366 / 4158/4158 | 555 / 558 | 1.784 | 33 / 33 | 136.7 |
| ff | 3366/3366 / 4158/4158 | 242 / 243 | 2.849 | 23 / 23 | 95.5 |

## Highest clock (reduced random set; reports/macro.md)

| corner | every sample matching (MHz) | unselected WL within the glitch limit (MHz) | both (MHz) |
|---|---|---|---|
| tt | 800 | 800 | 800 |
| ss | 500 | 500 | 500 |
| ff | 1000 | 1200 | 1000 |

## Runs

The acceptance bench and the highest clock above: run not named yet (written by `make bench` before pages named their runs; reports/macro.md waits for `make bench`: reports/unmet.md).
