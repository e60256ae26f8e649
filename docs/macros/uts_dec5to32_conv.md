# uts_dec5to32_conv

5-to-32 line decoder macro, conventional TSPC cells, with a scan-able input register (docs/macro.md).

Size 27.84 x 86.94 um (2420 um2). Kit DRC items: 0; kit LVS: match. Views: `lib/uvtspcslice_macros.lef`, `lib/uvtspcslice_macros__*.lib`, `lib/uvtspcslice_macros.v`.

![uts_dec5to32_conv](../img/uts_dec5to32_conv.png)

## Timing (from the extracted macro, CLK slew 0.15 ns, 25 fF per word line)

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->WL rise (ps) | 402 | 599 | 282 |
| CLK->WL fall (ps) | 408 | 613 | 282 |
| WL rise transition (ps) | 70 | 108 | 47 |
| CLK->SO rise (ps) | 593 | 908 | 403 |
| clock insertion delay to the register (ps) | 209 | 288 | 157 |
| setup A / EN (ps) | -18 | -20 | -19 |
| hold A / EN (ps) | 171 | 226 | 130 |
| RN recovery (ps) | -141 | -182 | -114 |
| CLK pin capacitance (fF) | 21.3 | 20.6 | 22.1 |

## Acceptance bench (extracted macro vs Icarus model, 500 MHz)

| corner | samples matching | CLK->WL mean / max (ps) | energy per cycle (pJ) | unselected WL glitch (mV) | idle leakage (nW) |
|---|---|---|---|---|---|
| tt | 3366/3366 | 352 / 353 | 2.212 | 17 | 93.6 |
| ss | 3366/3366 | 543 / 548 | 1.732 | 114 | 138.0 |
