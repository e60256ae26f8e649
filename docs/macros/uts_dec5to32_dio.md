# uts_dec5to32_dio

5-to-32 line decoder macro, diode-stacked TSPC cells, with a scan-able input register (docs/macro.md).

Size 28.80 x 86.94 um (2504 um2). Kit DRC items: 0; kit LVS: match. Views: `lib/uvtspcslice_macros.lef`, `lib/uvtspcslice_macros__*.lib`, `lib/uvtspcslice_macros.v`.

![uts_dec5to32_dio](../img/uts_dec5to32_dio.png)

## Timing (from the extracted macro, CLK slew 0.15 ns, 25 fF per word line)

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->WL rise (ps) | 440 | 665 | 306 |
| CLK->WL fall (ps) | 475 | 714 | 328 |
| WL rise transition (ps) | 84 | 132 | 57 |
| CLK->SO rise (ps) | 550 | 841 | 376 |
| clock insertion delay to the register (ps) | 192 | 266 | 144 |
| setup A / EN (ps) | -1 | -1 | -6 |
| hold A / EN (ps) | 190 | 246 | 146 |
| RN recovery (ps) | -121 | -148 | -105 |
| CLK pin capacitance (fF) | 18.7 | 18.0 | 19.5 |

## Acceptance bench (extracted macro vs Icarus model, 500 MHz)

| corner | samples matching | CLK->WL mean / max (ps) | energy per cycle (pJ) | unselected WL glitch (mV) | idle leakage (nW) |
|---|---|---|---|---|---|
| tt | 3366/3366 | 388 / 392 | 2.238 | 19 | 143.3 |
| ss | 3366/3366 | 607 / 613 | 1.748 | 269 | 177.7 |
