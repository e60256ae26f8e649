# uts_and2_dio_x1

X = CLK & A & B: footed domino, X low while CLK is low.

Variant: **diode-stacked domino** (see [docs/domino.md](../domino.md)).

Size: 4.80 x 3.78 um (10 sites of CoreSite), 18.14 um2. Schematic: [netlists/uts_and2_dio_x1.sp](../../netlists/uts_and2_dio_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_and2_dio_x1](../img/uts_and2_dio_x1.png)

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input | 4.00 / 3.70 |
| A | input | 1.16 / 1.24 |
| B | input | 1.17 / 1.28 |
| X | output (max load 100 fF) | - |

Domino rule: A and B must be stable, or rise only, while CLK is high; X falls only when CLK falls.

## Timing and power per corner

Delays at input slew 40 ps and load 12 fF; energy per cycle at 500 MHz over every input pair (5 fF); leakage with CLK low.

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->X rise (ps) | 172.0 | 265.2 | 121.0 |
| CLK->X fall (ps) | 157.8 | 242.1 | 107.5 |
| A->X rise (ps) | 146.2 | 228.2 | 101.2 |
| X rise transition (ps) | 84.3 | 130.9 | 55.6 |
| X fall transition (ps) | 70.8 | 116.7 | 47.9 |
| energy per cycle at 500 MHz (fJ) | 6.17 | 4.94 | 7.64 |
| leakage 25 C, !A&!B (pW) | 67.7 | 5.4 | 696.4 |
| leakage 25 C, !A&B (pW) | 65.9 | 5.4 | 681.8 |
| leakage 25 C, A&!B (pW) | 68.4 | 5.4 | 702.2 |
| leakage 25 C, A&B (pW) | 72.2 | 5.5 | 735.9 |
| leakage 110 C, !A&!B (pW) | 1605.4 | 178.5 | 11196.7 |
| leakage 110 C, !A&B (pW) | 1629.6 | 180.4 | 11260.2 |
| leakage 110 C, A&!B (pW) | 1649.1 | 182.6 | 11426.5 |
| leakage 110 C, A&B (pW) | 1818.6 | 197.3 | 12361.5 |

## Against sg13g2_and2_1 (after extraction, one bench, tt)

Both cells extracted with Magic and simulated in one ngspice run with the same inputs (every input pair, 500 MHz, 5 fF). Ours is timed from CLK, sg13g2_and2_1 from its inputs.

| quantity | uts_and2_dio_x1 | sg13g2_and2_1 | ratio |
|---|---|---|---|
| area (um2) | 18.14 | 9.07 | 2.00 |
| mean delay, output rising (ps) | 129.7 | 96.3 | 1.35 |
| mean delay, output falling (ps) | 1126.9 | 74.5 | 15.13 |
| energy per cycle (fJ) | 6.17 | 4.40 | 1.40 |
| mean leakage 25 C (pW) | 68.6 | 115.3 | 0.59 |
| mean leakage 110 C (pW) | 1675.7 | 2873.7 | 0.58 |

## Runs

Run: `python -m uvtspcslice views` (this page), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
