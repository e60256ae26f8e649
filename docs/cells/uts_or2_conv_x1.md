# uts_or2_conv_x1

X = A | B, evaluated while CLK is high, held while CLK is low.

Variant: **conventional TSPC** (see [docs/or2.md](../or2.md)).

Size: 3.84 x 3.78 um (8 sites of CoreSite), 14.52 um2. Schematic: [netlists/uts_or2_conv_x1.sp](../../netlists/uts_or2_conv_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_or2_conv_x1](../img/uts_or2_conv_x1.png)

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 6.63 / 5.90 |
| A | input | 1.40 / 1.51 |
| B | input | 1.38 / 1.49 |
| X | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; setup/hold at 100 ps data and CLK slews (pin A); energy per cycle at 500 MHz over every input pair (5 fF load); leakage with CLK low (clock-gated idle), per input state. Full tables: the Liberty files.

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->X rise (ps) | 132.6 | 203.3 | 90.9 |
| CLK->X fall (ps) | 71.3 | 105.6 | 54.0 |
| X rise transition (ps) | 87.8 | 135.2 | 57.2 |
| X fall transition (ps) | 64.9 | 105.1 | 46.5 |
| setup, input rising (ps) | -2.3 | -16.4 | 8.2 |
| setup, input falling (ps) | -83.2 | -100.8 | -62.1 |
| hold after CLK rise, input falling (ps) | 131.2 | 165.6 | 106.2 |
| hold after CLK fall, input rising (ps) | -82.8 | -110.2 | -55.5 |
| CLK max_transition (ps; see Clock slew) | 1000.0 | 1000.0 | 950.0 |
| energy per cycle at 500 MHz (fJ) | 15.22 | 12.21 | 18.68 |
| leakage 25 C, !A&!B (pW) | 87.0 | 7.2 | 848.3 |
| leakage 25 C, !A&B (pW) | 59.3 | 5.6 | 451.5 |
| leakage 25 C, A&!B (pW) | 59.3 | 5.6 | 451.5 |
| leakage 25 C, A&B (pW) | 73.0 | 6.0 | 567.2 |
| leakage 110 C, !A&!B (pW) | 1890.0 | 204.0 | 12690.3 |
| leakage 110 C, !A&B (pW) | 1002.6 | 90.9 | 5458.1 |
| leakage 110 C, A&!B (pW) | 1002.6 | 90.9 | 5458.1 |
| leakage 110 C, A&B (pW) | 1564.8 | 139.3 | 8515.0 |

## Clock slew

Under a slow CLK edge both latches of a TSPC stage are partly open at once, so a bit that arrives from the stage before it soon after the edge can race through. The chain bench (`make chain`, [reports/chain.md](../../reports/chain.md)) runs 8-stage shift registers of this cell (alone and mixed with the other kinds) after extraction and finds the lowest CLK slew at which one shifts a wrong bit; the Liberty's CLK max_transition is 0.8 times that (at most the tables' 1000 ps). Run: python -m uvtspcslice chain; commit 34c935e, 2026-12-19 01:16 UTC.

| corner | lowest failing CLK slew (ps), where | CLK max_transition (ps) |
|---|---|---|
| tt | none up to 1250 (uts_or2_conv_x1 passes) | 1000 |
| ss | none up to 1250 (mixed_conv passes) | 1000 |
| ff | 1187.5 (uts_or2_conv_x1 fails) | 950 |

## Dynamic-node hold

The ss corner (mos_ss, 1.08 V) at 110 C, every input low, CLK held high after a precharge: leakage through the input branches discharges the dynamic node until the latch flips X. X stays low for 47.4 us (DN 1.138 V one 2 ns period in), so CLK may stay high up to about 47.4 us: the cell works down to 11 kHz at 50 % duty.

## Against sg13g2_or2_1 (after extraction, one bench, tt)

Both cells extracted with Magic and simulated in one ngspice run with the same inputs (every input pair, 500 MHz, 5 fF). Ours is timed from CLK, sg13g2_or2_1 from its inputs.

| quantity | uts_or2_conv_x1 | sg13g2_or2_1 | ratio |
|---|---|---|---|
| area (um2) | 14.52 | 9.07 | 1.60 |
| mean delay, output rising (ps) | 94.0 | 70.7 | 1.33 |
| mean delay, output falling (ps) | 43.0 | 123.9 | 0.35 |
| energy per cycle (fJ) | 15.22 | 4.44 | 3.43 |
| mean leakage 25 C (pW) | 69.7 | 91.2 | 0.76 |
| mean leakage 110 C (pW) | 1365.0 | 2258.3 | 0.60 |

The clocked cell spends energy every cycle (precharge and evaluation), whatever its inputs do; the static gate only when an input changes.

## Runs

Run: `python -m uvtspcslice views` (this page), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at the hold bench), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
