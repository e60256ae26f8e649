# uts_or4_conv_x1

X = A | B | C | D, evaluated while CLK is high, held while CLK is low.

Variant: **conventional TSPC** (see [docs/or2.md](../or2.md)).

Size: 6.24 x 3.78 um (13 sites of CoreSite), 23.59 um2. Schematic: [netlists/uts_or4_conv_x1.sp](../../netlists/uts_or4_conv_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_or4_conv_x1](../img/uts_or4_conv_x1.png)

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 10.14 / 9.61 |
| A | input | 1.40 / 1.51 |
| B | input | 1.29 / 1.41 |
| C | input | 1.24 / 1.35 |
| D | input | 1.40 / 1.52 |
| X | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; setup/hold at 100 ps data and CLK slews (pin A); energy per cycle at 500 MHz over every input pair (5 fF load); leakage with CLK low (clock-gated idle), per input state. Full tables: the Liberty files.

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->X rise (ps) | 147.6 | 228.8 | 101.0 |
| CLK->X fall (ps) | 70.5 | 104.4 | 53.6 |
| X rise transition (ps) | 88.5 | 136.3 | 58.0 |
| X fall transition (ps) | 63.8 | 103.2 | 45.9 |
| setup, input rising (ps) | -5.9 | -19.9 | 4.7 |
| setup, input falling (ps) | -100.8 | -128.9 | -72.7 |
| hold after CLK rise, input falling (ps) | 143.7 | 187.5 | 115.6 |
| hold after CLK fall, input rising (ps) | -94.5 | -129.7 | -67.2 |
| CLK max_transition (ps; see Clock slew) | 1000.0 | 1000.0 | 1000.0 |
| energy per cycle at 500 MHz (fJ) | 22.53 | 18.14 | 27.58 |
| leakage 25 C, !A&!B&!C&!D (pW) | 97.5 | 7.8 | 927.9 |
| leakage 25 C, !A&!B&!C&D (pW) | 69.9 | 6.3 | 531.1 |
| leakage 25 C, !A&!B&C&!D (pW) | 69.9 | 6.3 | 531.1 |
| leakage 25 C, !A&!B&C&D (pW) | 83.5 | 6.7 | 646.8 |
| leakage 25 C, !A&B&!C&!D (pW) | 69.9 | 6.3 | 531.1 |
| leakage 25 C, !A&B&!C&D (pW) | 83.5 | 6.7 | 646.8 |
| leakage 25 C, !A&B&C&!D (pW) | 83.5 | 6.7 | 646.8 |
| leakage 25 C, !A&B&C&D (pW) | 97.2 | 7.1 | 762.4 |
| leakage 25 C, A&!B&!C&!D (pW) | 69.9 | 6.3 | 531.1 |
| leakage 25 C, A&!B&!C&D (pW) | 83.5 | 6.7 | 646.8 |
| leakage 25 C, A&!B&C&!D (pW) | 83.5 | 6.7 | 646.8 |
| leakage 25 C, A&!B&C&D (pW) | 97.2 | 7.1 | 762.4 |
| leakage 25 C, A&B&!C&!D (pW) | 83.5 | 6.7 | 646.8 |
| leakage 25 C, A&B&!C&D (pW) | 97.2 | 7.1 | 762.4 |
| leakage 25 C, A&B&C&!D (pW) | 97.2 | 7.1 | 762.4 |
| leakage 25 C, A&B&C&D (pW) | 110.9 | 7.6 | 878.1 |
| leakage 110 C, !A&!B&!C&!D (pW) | 2276.8 | 239.9 | 14690.3 |
| leakage 110 C, !A&!B&!C&D (pW) | 1389.3 | 126.9 | 7457.1 |
| leakage 110 C, !A&!B&C&!D (pW) | 1389.3 | 126.9 | 7457.1 |
| leakage 110 C, !A&!B&C&D (pW) | 1951.5 | 175.2 | 10514.1 |
| leakage 110 C, !A&B&!C&!D (pW) | 1389.3 | 126.9 | 7457.1 |
| leakage 110 C, !A&B&!C&D (pW) | 1951.5 | 175.2 | 10514.1 |
| leakage 110 C, !A&B&C&!D (pW) | 1951.5 | 175.2 | 10514.1 |
| leakage 110 C, !A&B&C&D (pW) | 2513.6 | 223.5 | 13571.1 |
| leakage 110 C, A&!B&!C&!D (pW) | 1389.3 | 126.9 | 7457.1 |
| leakage 110 C, A&!B&!C&D (pW) | 1951.5 | 175.2 | 10514.1 |
| leakage 110 C, A&!B&C&!D (pW) | 1951.5 | 175.2 | 10514.1 |
| leakage 110 C, A&!B&C&D (pW) | 2513.6 | 223.5 | 13571.1 |
| leakage 110 C, A&B&!C&!D (pW) | 1951.5 | 175.2 | 10514.1 |
| leakage 110 C, A&B&!C&D (pW) | 2513.6 | 223.5 | 13571.1 |
| leakage 110 C, A&B&C&!D (pW) | 2513.6 | 223.5 | 13571.1 |
| leakage 110 C, A&B&C&D (pW) | 3075.7 | 271.9 | 16627.9 |

## Clock slew

Under a slow CLK edge both latches of a TSPC stage are partly open at once, so a bit that arrives from the stage before it soon after the edge can race through. The chain bench (`make chain`, [reports/chain.md](../../reports/chain.md)) runs 8-stage shift registers of this cell (alone and mixed with the other kinds) after extraction and finds the lowest CLK slew at which one shifts a wrong bit; the Liberty's CLK max_transition is 0.8 times that (at most the tables' 1000 ps). Run: python -m uvtspcslice chain; commit 34c935e, 2026-12-19 01:16 UTC.

| corner | lowest failing CLK slew (ps), where | CLK max_transition (ps) |
|---|---|---|
| tt | none up to 1250 (uts_or4_conv_x1 passes) | 1000 |
| ss | none up to 1250 (mixed_conv passes) | 1000 |
| ff | none up to 1250 (uts_or4_conv_x1 passes) | 1000 |

## Dynamic-node hold

The ss corner (mos_ss, 1.08 V) at 110 C, every input low, CLK held high after a precharge: leakage through the input branches discharges the dynamic node until the latch flips X. X stays low for 23.4 us (DN 1.183 V one 2 ns period in), so CLK may stay high up to about 23.4 us: the cell works down to 21 kHz at 50 % duty.

## Against sg13g2_or4_1 (after extraction, one bench, tt)

Both cells extracted with Magic and simulated in one ngspice run with the same inputs (every input pair, 500 MHz, 5 fF). Ours is timed from CLK, sg13g2_or4_1 from its inputs.

| quantity | uts_or4_conv_x1 | sg13g2_or4_1 | ratio |
|---|---|---|---|
| area (um2) | 23.59 | 14.52 | 1.62 |
| mean delay, output rising (ps) | 79.6 | 69.4 | 1.15 |
| mean delay, output falling (ps) | 45.3 | 226.6 | 0.20 |
| energy per cycle (fJ) | 22.53 | 1.91 | 11.77 |
| mean leakage 25 C (pW) | 86.1 | 83.1 | 1.04 |
| mean leakage 110 C (pW) | 2042.1 | 1824.4 | 1.12 |

The clocked cell spends energy every cycle (precharge and evaluation), whatever its inputs do; the static gate only when an input changes.

## Runs

Run: `python -m uvtspcslice views` (this page), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at the hold bench), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
