# uts_and2_conv_x1

X = CLK & A & B: footed domino, X low while CLK is low.

Variant: **conventional domino** (see [docs/domino.md](../domino.md)).

Size: 3.36 x 3.78 um (7 sites of CoreSite), 12.70 um2. Schematic: [netlists/uts_and2_conv_x1.sp](../../netlists/uts_and2_conv_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_and2_conv_x1](../img/uts_and2_conv_x1.png)

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input | 2.55 / 2.52 |
| A | input | 1.16 / 1.24 |
| B | input | 1.17 / 1.37 |
| X | output (max load 100 fF) | - |

Domino rule: A and B must be stable, or rise only, while CLK is high; X falls only when CLK falls.

## Timing and power per corner

Delays at input slew 40 ps and load 12 fF; energy per cycle at 500 MHz over every input pair (5 fF); leakage with CLK low.

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->X rise (ps) | 138.3 | 212.8 | 95.8 |
| CLK->X fall (ps) | 151.4 | 232.3 | 103.3 |
| A->X rise (ps) | 128.4 | 197.8 | 89.4 |
| X rise transition (ps) | 80.4 | 124.8 | 52.4 |
| X fall transition (ps) | 70.5 | 116.2 | 47.7 |
| energy per cycle at 500 MHz (fJ) | 5.85 | 4.68 | 7.22 |
| leakage 25 C, !A&!B (pW) | 68.3 | 5.4 | 700.4 |
| leakage 25 C, !A&B (pW) | 65.9 | 5.4 | 681.9 |
| leakage 25 C, A&!B (pW) | 69.6 | 5.5 | 712.3 |
| leakage 25 C, A&B (pW) | 83.4 | 5.9 | 827.8 |
| leakage 110 C, !A&!B (pW) | 1628.5 | 180.7 | 11312.2 |
| leakage 110 C, !A&B (pW) | 1689.8 | 186.0 | 11563.1 |
| leakage 110 C, A&!B (pW) | 1707.4 | 188.0 | 11722.0 |
| leakage 110 C, A&B (pW) | 2257.5 | 235.4 | 14718.4 |

## Against sg13g2_and2_1 (after extraction, one bench, tt)

Both cells extracted with Magic and simulated in one ngspice run with the same inputs (every input pair, 500 MHz, 5 fF). Ours is timed from CLK, sg13g2_and2_1 from its inputs.

| quantity | uts_and2_conv_x1 | sg13g2_and2_1 | ratio |
|---|---|---|---|
| area (um2) | 12.70 | 9.07 | 1.40 |
| mean delay, output rising (ps) | 102.8 | 96.3 | 1.07 |
| mean delay, output falling (ps) | 1120.6 | 74.5 | 15.05 |
| energy per cycle (fJ) | 5.85 | 4.40 | 1.33 |
| mean leakage 25 C (pW) | 71.8 | 115.3 | 0.62 |
| mean leakage 110 C (pW) | 1820.8 | 2873.7 | 0.63 |

## Runs

Run: `python -m uvtspcslice views` (this page), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
