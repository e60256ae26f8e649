# uts_clkbuf_x4

Y = A: two-stage clock buffer.

Size: 4.80 x 3.78 um (10 sites of CoreSite), 18.14 um2. Schematic: [netlists/uts_clkbuf_x4.sp](../../netlists/uts_clkbuf_x4.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_clkbuf_x4](../img/uts_clkbuf_x4.png)

A static CMOS driver has no dynamic node: the conventional / diode-stacked variants do not apply (see docs/drivers.md).

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| A | input | 3.99 / 4.00 |
| Y | output (max load 400 fF) | - |

## Timing and power per corner

Delays at input slew 40 ps and load 48 fF (the stated load is 50 fF); energy per cycle with a 500 MHz square wave on A into 50 fF; leakage per input state.

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| A->Y rise (ps) | 124.6 | 188.9 | 88.3 |
| A->Y fall (ps) | 139.6 | 209.7 | 95.9 |
| Y rise transition (ps) | 68.5 | 106.4 | 45.3 |
| Y fall transition (ps) | 59.6 | 95.1 | 40.2 |
| energy per cycle at 500 MHz (fJ) | 112.19 | 90.16 | 137.04 |
| leakage 25 C, !A (pW) | 337.1 | 25.0 | 3464.5 |
| leakage 25 C, A (pW) | 202.1 | 19.8 | 1611.7 |
| leakage 110 C, !A (pW) | 8205.8 | 913.4 | 55886.0 |
| leakage 110 C, A (pW) | 4986.3 | 491.9 | 29664.6 |

## Against sg13g2_buf_4 (after extraction, one bench, tt)

Both cells extracted with Magic and simulated in one ngspice run: the same 500 MHz square wave on A, 50 fF on the output.

| quantity | uts_clkbuf_x4 | sg13g2_buf_4 | ratio |
|---|---|---|---|
| area (um2) | 18.14 | 14.52 | 1.25 |
| mean delay, output rising (ps) | 121.9 | 123.5 | 0.99 |
| mean delay, output falling (ps) | 136.8 | 109.5 | 1.25 |
| energy per cycle (fJ) | 112.19 | 116.11 | 0.97 |
| mean leakage 25 C (pW) | 269.6 | 308.5 | 0.87 |
| mean leakage 110 C (pW) | 6596.1 | 7644.5 | 0.86 |

## Runs

Run: `python -m uvtspcslice views` (this page), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
