# uts_predec2to4_dio_x1

2-to-4 predecoder slice: YNi low when A1A0 = i, evaluated while CLK is high, held while CLK is low.

Variant: **diode-stacked TSPC** (see [docs/predecoder.md](../predecoder.md)).

Size: 24.96 x 3.78 um (52 sites of CoreSite), 94.35 um2. Schematic: [netlists/uts_predec2to4_dio_x1.sp](../../netlists/uts_predec2to4_dio_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_predec2to4_dio_x1](../img/uts_predec2to4_dio_x1.png)

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 36.77 / 34.54 |
| A0 | input | 15.40 / 15.60 |
| A1 | input | 12.65 / 12.93 |
| YN0 | output (max load 100 fF) | - |
| YN1 | output (max load 100 fF) | - |
| YN2 | output (max load 100 fF) | - |
| YN3 | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; setup/hold at 100 ps data and CLK slews (pin A0); energy per cycle at 500 MHz over every input pair (5 fF load); leakage with CLK low (clock-gated idle), per input state. Full tables: the Liberty files.

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->YN0 rise (ps) | 176.6 | 273.4 | 123.0 |
| CLK->YN0 fall (ps) | 71.4 | 105.8 | 54.1 |
| YN0 rise transition (ps) | 92.1 | 142.3 | 60.9 |
| YN0 fall transition (ps) | 65.0 | 105.4 | 46.6 |
| CLK->YN1 rise (ps) | 176.5 | 273.2 | 122.9 |
| CLK->YN1 fall (ps) | 71.4 | 105.8 | 54.1 |
| CLK->YN2 rise (ps) | 176.3 | 272.8 | 122.7 |
| CLK->YN2 fall (ps) | 71.5 | 105.9 | 54.2 |
| CLK->YN3 rise (ps) | 178.8 | 276.6 | 124.1 |
| CLK->YN3 fall (ps) | 71.2 | 105.4 | 53.9 |
| setup, input rising (ps) | -34.0 | -55.1 | -19.9 |
| setup, input falling (ps) | -125.4 | -164.1 | -97.3 |
| hold after CLK rise, input falling (ps) | 168.7 | 225.0 | 137.5 |
| hold after CLK fall, input rising (ps) | -86.7 | -121.9 | -59.4 |
| CLK max_transition (ps; see Clock slew) | 1000.0 | 1000.0 | 1000.0 |
| energy per cycle at 500 MHz (fJ) | 87.36 | 69.98 | 107.71 |
| leakage 25 C, !A0&!A1 (pW) | 308.4 | 32.0 | 2450.0 |
| leakage 25 C, !A0&A1 (pW) | 321.5 | 29.8 | 2833.9 |
| leakage 25 C, A0&!A1 (pW) | 321.5 | 29.8 | 2833.9 |
| leakage 25 C, A0&A1 (pW) | 334.6 | 27.5 | 3217.8 |
| leakage 110 C, !A0&!A1 (pW) | 4992.8 | 488.2 | 30235.1 |
| leakage 110 C, !A0&A1 (pW) | 6172.9 | 642.5 | 39567.5 |
| leakage 110 C, A0&!A1 (pW) | 6172.9 | 642.5 | 39567.5 |
| leakage 110 C, A0&A1 (pW) | 7353.1 | 796.7 | 48899.9 |

## Clock slew

Under a slow CLK edge both latches of a TSPC stage are partly open at once, so a bit that arrives from the stage before it soon after the edge can race through. The chain bench (`make chain`, [reports/chain.md](../../reports/chain.md)) runs 8-stage shift registers of this cell (alone and mixed with the other kinds) after extraction and finds the lowest CLK slew at which one shifts a wrong bit; the Liberty's CLK max_transition is 0.8 times that (at most the tables' 1000 ps). Run: python -m uvtspcslice chain; commit 34c935e, 2026-12-19 01:16 UTC.

| corner | lowest failing CLK slew (ps), where | CLK max_transition (ps) |
|---|---|---|
| tt | none up to 1250 (uts_predec2to4_dio_x1 passes) | 1000 |
| ss | none up to 1250 (uts_predec2to4_dio_x1 passes) | 1000 |
| ff | none up to 1250 (uts_predec2to4_dio_x1 passes) | 1000 |

## Dynamic-node hold

The ss corner (mos_ss, 1.08 V) at 110 C, every input low, CLK held high after a precharge: leakage through the input branches discharges the dynamic node until the latch flips YN0. YN0 stays low for 74.4 us (DN 1.151 V one 2 ns period in), so CLK may stay high up to about 74.4 us: the cell works down to 7 kHz at 50 % duty.

## Against kit_predec2to4 (after extraction, one bench, tt)

Both cells extracted with Magic and simulated in one ngspice run with the same inputs (every input pair, 500 MHz, 5 fF). Ours is timed from CLK, kit_predec2to4 from its inputs.

| quantity | uts_predec2to4_dio_x1 | kit_predec2to4 | ratio |
|---|---|---|---|
| area (um2) | 94.35 | 47.17 | 2.00 |
| mean delay, output rising (ps) | 122.8 | 91.3 | 1.35 |
| mean delay, output falling (ps) | 42.8 | 142.6 | 0.30 |
| energy per cycle (fJ) | 87.36 | 24.00 | 3.64 |
| mean leakage 25 C (pW) | 321.5 | 493.4 | 0.65 |
| mean leakage 110 C (pW) | 6172.9 | 11891.1 | 0.52 |

The clocked cell spends energy every cycle (precharge and evaluation), whatever its inputs do; the static gate only when an input changes.

## Runs

Run: `python -m uvtspcslice views` (this page), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at the hold bench), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
