# uts_wldrv_x2

Y = !A: static word-line driver.

Size: 2.40 x 3.78 um (5 sites of CoreSite), 9.07 um2. Schematic: [netlists/uts_wldrv_x2.sp](../../netlists/uts_wldrv_x2.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_wldrv_x2](../img/uts_wldrv_x2.png)

A static CMOS driver has no dynamic node: the conventional / diode-stacked variants do not apply (see docs/drivers.md).

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| A | input | 8.08 / 8.09 |
| Y | output (max load 200 fF) | - |

## Timing and power per corner

Delays at input slew 40 ps and load 24 fF (the stated load is 25 fF); energy per cycle with a 500 MHz square wave on A into 25 fF; leakage per input state.

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| A->Y rise (ps) | 60.8 | 86.3 | 43.9 |
| A->Y fall (ps) | 52.8 | 76.4 | 40.4 |
| Y rise transition (ps) | 55.7 | 86.0 | 36.7 |
| Y fall transition (ps) | 40.6 | 67.2 | 29.1 |
| energy per cycle at 500 MHz (fJ) | 43.39 | 35.31 | 52.26 |
| leakage 25 C, !A (pW) | 80.5 | 9.6 | 524.2 |
| leakage 25 C, A (pW) | 106.6 | 5.0 | 1292.0 |
| leakage 110 C, !A (pW) | 1592.2 | 144.0 | 8567.1 |
| leakage 110 C, A (pW) | 3952.7 | 452.6 | 27232.0 |

## Against sg13g2_inv_2 (after extraction, one bench, tt)

Both cells extracted with Magic and simulated in one ngspice run: the same 500 MHz square wave on A, 25 fF on the output.

| quantity | uts_wldrv_x2 | sg13g2_inv_2 | ratio |
|---|---|---|---|
| area (um2) | 9.07 | 7.26 | 1.25 |
| mean delay, output rising (ps) | 58.0 | 57.6 | 1.01 |
| mean delay, output falling (ps) | 49.5 | 49.8 | 0.99 |
| energy per cycle (fJ) | 43.39 | 43.75 | 0.99 |
| mean leakage 25 C (pW) | 93.6 | 94.8 | 0.99 |
| mean leakage 110 C (pW) | 2772.4 | 2805.3 | 0.99 |

## Runs

Run: `python -m uvtspcslice views` (this page), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
