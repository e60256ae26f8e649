# uts_predec2to4_conv_x1

2-to-4 predecoder slice: YNi low when A1A0 = i, evaluated while CLK is high, held while CLK is low.

Variant: **conventional TSPC** (see [docs/predecoder.md](../predecoder.md)).

Size: 19.20 x 3.78 um (40 sites of CoreSite), 72.58 um2. Schematic: [netlists/uts_predec2to4_conv_x1.sp](../../netlists/uts_predec2to4_conv_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_predec2to4_conv_x1](../img/uts_predec2to4_conv_x1.png)

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 30.49 / 29.40 |
| A0 | input | 13.46 / 13.69 |
| A1 | input | 11.68 / 11.90 |
| YN0 | output (max load 100 fF) | - |
| YN1 | output (max load 100 fF) | - |
| YN2 | output (max load 100 fF) | - |
| YN3 | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; setup/hold at 100 ps data and CLK slews (pin A0); energy per cycle at 500 MHz over every input pair (5 fF load); leakage with CLK low (clock-gated idle), per input state. Full tables: the Liberty files.

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->YN0 rise (ps) | 133.5 | 204.9 | 91.5 |
| CLK->YN0 fall (ps) | 71.9 | 106.6 | 54.4 |
| YN0 rise transition (ps) | 88.3 | 136.1 | 57.6 |
| YN0 fall transition (ps) | 65.1 | 105.6 | 46.7 |
| CLK->YN1 rise (ps) | 133.4 | 204.7 | 91.4 |
| CLK->YN1 fall (ps) | 72.0 | 106.8 | 54.5 |
| CLK->YN2 rise (ps) | 133.4 | 204.7 | 91.4 |
| CLK->YN2 fall (ps) | 71.9 | 106.6 | 54.4 |
| CLK->YN3 rise (ps) | 137.3 | 211.3 | 93.5 |
| CLK->YN3 fall (ps) | 71.3 | 105.7 | 54.0 |
| setup, input rising (ps) | -2.3 | -12.9 | 8.2 |
| setup, input falling (ps) | -79.7 | -97.3 | -58.6 |
| hold after CLK rise, input falling (ps) | 131.2 | 165.6 | 103.1 |
| hold after CLK fall, input rising (ps) | -82.8 | -114.1 | -59.4 |
| CLK max_transition (ps; see Clock slew) | 1000.0 | 1000.0 | 1000.0 |
| energy per cycle at 500 MHz (fJ) | 67.78 | 54.67 | 82.80 |
| leakage 25 C, !A0&!A1 (pW) | 359.2 | 34.0 | 2842.8 |
| leakage 25 C, !A0&A1 (pW) | 372.3 | 31.7 | 3226.6 |
| leakage 25 C, A0&!A1 (pW) | 372.3 | 31.7 | 3226.6 |
| leakage 25 C, A0&A1 (pW) | 385.4 | 29.4 | 3610.5 |
| leakage 110 C, !A0&!A1 (pW) | 7052.4 | 669.2 | 40688.9 |
| leakage 110 C, !A0&A1 (pW) | 8232.6 | 823.4 | 50021.3 |
| leakage 110 C, A0&!A1 (pW) | 8232.6 | 823.4 | 50021.3 |
| leakage 110 C, A0&A1 (pW) | 9412.8 | 977.7 | 59353.8 |

## Clock slew

Under a slow CLK edge both latches of a TSPC stage are partly open at once, so a bit that arrives from the stage before it soon after the edge can race through. The chain bench (`make chain`, [reports/chain.md](../../reports/chain.md)) runs 8-stage shift registers of this cell (alone and mixed with the other kinds) after extraction and finds the lowest CLK slew at which one shifts a wrong bit; the Liberty's CLK max_transition is 0.8 times that (at most the tables' 1000 ps). Run: python -m uvtspcslice chain; commit 34c935e, 2026-12-19 01:16 UTC.

| corner | lowest failing CLK slew (ps), where | CLK max_transition (ps) |
|---|---|---|
| tt | none up to 1250 (uts_predec2to4_conv_x1 passes) | 1000 |
| ss | none up to 1250 (mixed_conv passes) | 1000 |
| ff | none up to 1250 (uts_predec2to4_conv_x1 passes) | 1000 |

## Dynamic-node hold

The ss corner (mos_ss, 1.08 V) at 110 C, every input low, CLK held high after a precharge: leakage through the input branches discharges the dynamic node until the latch flips YN0. YN0 stays low for 48.0 us (DN 1.140 V one 2 ns period in), so CLK may stay high up to about 48.0 us: the cell works down to 10 kHz at 50 % duty.

## Against kit_predec2to4 (after extraction, one bench, tt)

Both cells extracted with Magic and simulated in one ngspice run with the same inputs (every input pair, 500 MHz, 5 fF). Ours is timed from CLK, kit_predec2to4 from its inputs.

| quantity | uts_predec2to4_conv_x1 | kit_predec2to4 | ratio |
|---|---|---|---|
| area (um2) | 72.58 | 47.17 | 1.54 |
| mean delay, output rising (ps) | 95.4 | 91.3 | 1.04 |
| mean delay, output falling (ps) | 43.6 | 142.6 | 0.31 |
| energy per cycle (fJ) | 67.78 | 24.00 | 2.82 |
| mean leakage 25 C (pW) | 372.3 | 493.4 | 0.75 |
| mean leakage 110 C (pW) | 8232.6 | 11891.1 | 0.69 |

The clocked cell spends energy every cycle (precharge and evaluation), whatever its inputs do; the static gate only when an input changes.

## Runs

Run: `python -m uvtspcslice views` (this page), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at the hold bench), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
