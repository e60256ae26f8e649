# uts_wldrv_x4

Y = !A: static word-line driver.

Size: 3.36 x 3.78 um (7 sites of CoreSite), 12.70 um2. Schematic: [netlists/uts_wldrv_x4.sp](../../netlists/uts_wldrv_x4.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_wldrv_x4](../img/uts_wldrv_x4.png)

A static CMOS driver has no dynamic node: the conventional / diode-stacked variants do not apply (see docs/drivers.md).

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| A | input | 15.97 / 15.99 |
| Y | output (max load 400 fF) | - |

## Timing and power per corner

Delays at input slew 40 ps and load 48 fF (the stated load is 50 fF); energy per cycle with a 500 MHz square wave on A into 50 fF; leakage per input state.

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| A->Y rise (ps) | 60.8 | 86.4 | 43.9 |
| A->Y fall (ps) | 52.8 | 76.4 | 40.4 |
| Y rise transition (ps) | 55.7 | 86.0 | 36.7 |
| Y fall transition (ps) | 40.6 | 67.3 | 29.1 |
| energy per cycle at 500 MHz (fJ) | 86.80 | 70.65 | 104.56 |
| leakage 25 C, !A (pW) | 161.0 | 19.1 | 1048.4 |
| leakage 25 C, A (pW) | 213.3 | 10.1 | 2584.0 |
| leakage 110 C, !A (pW) | 3184.4 | 288.0 | 17134.3 |
| leakage 110 C, A (pW) | 7905.4 | 905.1 | 54464.0 |

## Against sg13g2_inv_4 (after extraction, one bench, tt)

Both cells extracted with Magic and simulated in one ngspice run: the same 500 MHz square wave on A, 50 fF on the output.

| quantity | uts_wldrv_x4 | sg13g2_inv_4 | ratio |
|---|---|---|---|
| area (um2) | 12.70 | 10.89 | 1.17 |
| mean delay, output rising (ps) | 58.0 | 57.9 | 1.00 |
| mean delay, output falling (ps) | 49.5 | 50.1 | 0.99 |
| energy per cycle (fJ) | 86.80 | 87.81 | 0.99 |
| mean leakage 25 C (pW) | 187.1 | 189.5 | 0.99 |
| mean leakage 110 C (pW) | 5544.9 | 5610.6 | 0.99 |

## Runs

Run: `python -m uvtspcslice views` (this page), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
