# uts_or4_dio_x1

X = A | B | C | D, evaluated while CLK is high, held while CLK is low.

Variant: **diode-stacked TSPC** (see [docs/or2.md](../or2.md)).

Size: 6.72 x 3.78 um (14 sites of CoreSite), 25.40 um2. Schematic: [netlists/uts_or4_dio_x1.sp](../../netlists/uts_or4_dio_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_or4_dio_x1](../img/uts_or4_dio_x1.png)

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 7.46 / 7.34 |
| A | input | 1.28 / 1.56 |
| B | input | 1.34 / 1.52 |
| C | input | 1.21 / 1.39 |
| D | input | 1.11 / 1.30 |
| X | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; setup/hold at 100 ps data and CLK slews (pin A); energy per cycle at 500 MHz over every input pair (5 fF load); leakage with CLK low (clock-gated idle), per input state. Full tables: the Liberty files.

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->X rise (ps) | 186.6 | 292.8 | 129.0 |
| CLK->X fall (ps) | 125.3 | 197.4 | 90.3 |
| X rise transition (ps) | 89.1 | 138.3 | 59.1 |
| X fall transition (ps) | 132.8 | 219.3 | 93.2 |
| setup, input rising (ps) | -44.5 | -69.1 | -27.0 |
| setup, input falling (ps) | -135.9 | -181.6 | -104.3 |
| hold after CLK rise, input falling (ps) | 184.4 | 246.9 | 146.9 |
| hold after CLK fall, input rising (ps) | -78.9 | -114.1 | -55.5 |
| CLK max_transition (ps; see Clock slew) | 1000.0 | 1000.0 | 1000.0 |
| energy per cycle at 500 MHz (fJ) | 22.61 | 18.00 | 28.08 |
| leakage 25 C, !A&!B&!C&!D (pW) | 68.2 | 5.4 | 694.3 |
| leakage 25 C, !A&!B&!C&D (pW) | 35.1 | 3.9 | 254.7 |
| leakage 25 C, !A&!B&C&!D (pW) | 35.1 | 3.9 | 254.7 |
| leakage 25 C, !A&!B&C&D (pW) | 34.0 | 3.7 | 247.8 |
| leakage 25 C, !A&B&!C&!D (pW) | 35.1 | 3.9 | 254.7 |
| leakage 25 C, !A&B&!C&D (pW) | 34.0 | 3.7 | 247.8 |
| leakage 25 C, !A&B&C&!D (pW) | 34.0 | 3.7 | 247.8 |
| leakage 25 C, !A&B&C&D (pW) | 32.7 | 3.5 | 239.7 |
| leakage 25 C, A&!B&!C&!D (pW) | 35.1 | 3.9 | 254.7 |
| leakage 25 C, A&!B&!C&D (pW) | 34.0 | 3.7 | 247.8 |
| leakage 25 C, A&!B&C&!D (pW) | 34.0 | 3.7 | 247.8 |
| leakage 25 C, A&!B&C&D (pW) | 32.7 | 3.5 | 239.7 |
| leakage 25 C, A&B&!C&!D (pW) | 34.0 | 3.7 | 247.8 |
| leakage 25 C, A&B&!C&D (pW) | 32.7 | 3.5 | 239.7 |
| leakage 25 C, A&B&C&!D (pW) | 32.7 | 3.5 | 239.7 |
| leakage 25 C, A&B&C&D (pW) | 31.3 | 3.3 | 231.2 |
| leakage 110 C, !A&!B&!C&!D (pW) | 1708.1 | 192.0 | 11696.0 |
| leakage 110 C, !A&!B&!C&D (pW) | 543.6 | 49.1 | 3120.1 |
| leakage 110 C, !A&!B&C&!D (pW) | 543.6 | 49.1 | 3120.1 |
| leakage 110 C, !A&!B&C&D (pW) | 546.9 | 49.2 | 3136.1 |
| leakage 110 C, !A&B&!C&!D (pW) | 543.6 | 49.1 | 3120.1 |
| leakage 110 C, !A&B&!C&D (pW) | 546.9 | 49.2 | 3136.1 |
| leakage 110 C, !A&B&C&!D (pW) | 546.9 | 49.2 | 3136.1 |
| leakage 110 C, !A&B&C&D (pW) | 547.6 | 49.1 | 3137.2 |
| leakage 110 C, A&!B&!C&!D (pW) | 543.6 | 49.1 | 3120.1 |
| leakage 110 C, A&!B&!C&D (pW) | 546.9 | 49.2 | 3136.1 |
| leakage 110 C, A&!B&C&!D (pW) | 546.9 | 49.2 | 3136.1 |
| leakage 110 C, A&!B&C&D (pW) | 547.6 | 49.1 | 3137.2 |
| leakage 110 C, A&B&!C&!D (pW) | 546.9 | 49.2 | 3136.1 |
| leakage 110 C, A&B&!C&D (pW) | 547.6 | 49.1 | 3137.2 |
| leakage 110 C, A&B&C&!D (pW) | 547.6 | 49.1 | 3137.2 |
| leakage 110 C, A&B&C&D (pW) | 547.0 | 48.8 | 3132.0 |

## Clock slew

Under a slow CLK edge both latches of a TSPC stage are partly open at once, so a bit that arrives from the stage before it soon after the edge can race through. The chain bench (`make chain`, [reports/chain.md](../../reports/chain.md)) runs 8-stage shift registers of this cell (alone and mixed with the other kinds) after extraction and finds the lowest CLK slew at which one shifts a wrong bit; the Liberty's CLK max_transition is 0.8 times that (at most the tables' 1000 ps). Run: python -m uvtspcslice chain; commit 34c935e, 2026-12-19 01:16 UTC.

| corner | lowest failing CLK slew (ps), where | CLK max_transition (ps) |
|---|---|---|
| tt | none up to 1250 (uts_or4_dio_x1 passes) | 1000 |
| ss | none up to 1250 (uts_or4_dio_x1 passes) | 1000 |
| ff | none up to 1250 (uts_or4_dio_x1 passes) | 1000 |

## Dynamic-node hold

The ss corner (mos_ss, 1.08 V) at 110 C, every input low, CLK held high after a precharge: leakage through the input branches discharges the dynamic node until the latch flips X. X stays low for 24.0 us (DN 1.158 V one 2 ns period in), so CLK may stay high up to about 24.0 us: the cell works down to 21 kHz at 50 % duty.

## Against sg13g2_or4_1 (after extraction, one bench, tt)

Both cells extracted with Magic and simulated in one ngspice run with the same inputs (every input pair, 500 MHz, 5 fF). Ours is timed from CLK, sg13g2_or4_1 from its inputs.

| quantity | uts_or4_dio_x1 | sg13g2_or4_1 | ratio |
|---|---|---|---|
| area (um2) | 25.40 | 14.52 | 1.75 |
| mean delay, output rising (ps) | 108.0 | 69.4 | 1.56 |
| mean delay, output falling (ps) | 74.6 | 226.6 | 0.33 |
| energy per cycle (fJ) | 22.61 | 1.91 | 11.81 |
| mean leakage 25 C (pW) | 35.9 | 83.1 | 0.43 |
| mean leakage 110 C (pW) | 618.8 | 1824.4 | 0.34 |

The clocked cell spends energy every cycle (precharge and evaluation), whatever its inputs do; the static gate only when an input changes.

## Runs

Run: `python -m uvtspcslice views` (this page), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at the hold bench), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
