# uts_or2_dio_x1

X = A | B, evaluated while CLK is high, held while CLK is low.

Variant: **diode-stacked TSPC** (see [docs/or2.md](../or2.md)).

Size: 5.28 x 3.78 um (11 sites of CoreSite), 19.96 um2. Schematic: [netlists/uts_or2_dio_x1.sp](../../netlists/uts_or2_dio_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_or2_dio_x1](../img/uts_or2_dio_x1.png)

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 7.02 / 6.55 |
| A | input | 1.26 / 1.51 |
| B | input | 1.31 / 1.48 |
| X | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; setup/hold at 100 ps data and CLK slews (pin A); energy per cycle at 500 MHz over every input pair (5 fF load); leakage with CLK low (clock-gated idle), per input state. Full tables: the Liberty files.

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->X rise (ps) | 161.9 | 250.4 | 112.7 |
| CLK->X fall (ps) | 124.2 | 195.2 | 89.6 |
| X rise transition (ps) | 86.1 | 132.9 | 56.6 |
| X fall transition (ps) | 131.9 | 218.0 | 92.7 |
| setup, input rising (ps) | -34.0 | -55.1 | -19.9 |
| setup, input falling (ps) | -118.4 | -139.5 | -90.2 |
| hold after CLK rise, input falling (ps) | 162.5 | 209.4 | 131.2 |
| hold after CLK fall, input rising (ps) | -71.1 | -102.3 | -51.6 |
| CLK max_transition (ps; see Clock slew) | 1000.0 | 1000.0 | 1000.0 |
| energy per cycle at 500 MHz (fJ) | 15.54 | 12.40 | 19.27 |
| leakage 25 C, !A&!B (pW) | 66.0 | 5.1 | 679.5 |
| leakage 25 C, !A&B (pW) | 32.3 | 3.4 | 237.2 |
| leakage 25 C, A&!B (pW) | 32.3 | 3.4 | 237.2 |
| leakage 25 C, A&B (pW) | 31.1 | 3.2 | 229.9 |
| leakage 110 C, !A&!B (pW) | 1685.3 | 190.8 | 11560.2 |
| leakage 110 C, !A&B (pW) | 537.0 | 47.6 | 3083.9 |
| leakage 110 C, A&!B (pW) | 537.0 | 47.6 | 3083.9 |
| leakage 110 C, A&B (pW) | 540.2 | 47.6 | 3098.8 |

## Clock slew

Under a slow CLK edge both latches of a TSPC stage are partly open at once, so a bit that arrives from the stage before it soon after the edge can race through. The chain bench (`make chain`, [reports/chain.md](../../reports/chain.md)) runs 8-stage shift registers of this cell (alone and mixed with the other kinds) after extraction and finds the lowest CLK slew at which one shifts a wrong bit; the Liberty's CLK max_transition is 0.8 times that (at most the tables' 1000 ps). Run: python -m uvtspcslice chain; commit 34c935e, 2026-12-19 01:16 UTC.

| corner | lowest failing CLK slew (ps), where | CLK max_transition (ps) |
|---|---|---|
| tt | none up to 1250 (uts_or2_dio_x1 passes) | 1000 |
| ss | none up to 1250 (uts_or2_dio_x1 passes) | 1000 |
| ff | 1250 (uts_or2_dio_x1 fails) | 1000 |

## Dynamic-node hold

The ss corner (mos_ss, 1.08 V) at 110 C, every input low, CLK held high after a precharge: leakage through the input branches discharges the dynamic node until the latch flips X. X stays low for 53.8 us (DN 1.149 V one 2 ns period in), so CLK may stay high up to about 53.8 us: the cell works down to 9 kHz at 50 % duty.

## Against sg13g2_or2_1 (after extraction, one bench, tt)

Both cells extracted with Magic and simulated in one ngspice run with the same inputs (every input pair, 500 MHz, 5 fF). Ours is timed from CLK, sg13g2_or2_1 from its inputs.

| quantity | uts_or2_dio_x1 | sg13g2_or2_1 | ratio |
|---|---|---|---|
| area (um2) | 19.96 | 9.07 | 2.20 |
| mean delay, output rising (ps) | 124.6 | 70.7 | 1.76 |
| mean delay, output falling (ps) | 69.0 | 123.9 | 0.56 |
| energy per cycle (fJ) | 15.54 | 4.44 | 3.50 |
| mean leakage 25 C (pW) | 40.4 | 91.2 | 0.44 |
| mean leakage 110 C (pW) | 824.9 | 2258.3 | 0.37 |

The clocked cell spends energy every cycle (precharge and evaluation), whatever its inputs do; the static gate only when an input changes.

## Runs

Run: `python -m uvtspcslice views` (this page), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at the hold bench), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
