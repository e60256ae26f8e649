# uts_or4_dio_x1

X = A | B | C | D, evaluated while CLK is high, held while CLK is low.

Variant: **diode-stacked TSPC** (see [docs/or2.md](../or2.md)).

Size: 6.72 x 3.78 um (14 sites of CoreSite), 25.40 um2. Schematic: [netlists/uts_or4_dio_x1.sp](../../netlists/uts_or4_dio_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_or4_dio_x1](../img/uts_or4_dio_x1.png)

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 8.21 / 7.63 |
| A | input | 1.28 / 1.56 |
| B | input | 1.34 / 1.52 |
| C | input | 1.21 / 1.39 |
| D | input | 1.12 / 1.30 |
| X | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; setup/hold at 100 ps data and CLK slews (pin A); energy per cycle at 500 MHz over every input pair (5 fF load); leakage with CLK low (clock-gated idle), per input state. Full tables: the Liberty files.

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->X rise (ps) | 199.9 | 313.2 | 138.4 |
| CLK->X fall (ps) | 71.6 | 106.2 | 54.2 |
| X rise transition (ps) | 94.7 | 146.6 | 63.0 |
| X fall transition (ps) | 65.0 | 105.4 | 46.7 |
| setup, input rising (ps) | -44.5 | -72.7 | -30.5 |
| setup, input falling (ps) | -146.5 | -192.2 | -111.3 |
| hold after CLK rise, input falling (ps) | 190.6 | 259.4 | 153.1 |
| hold after CLK fall, input rising (ps) | -94.5 | -129.7 | -63.3 |
| energy per cycle at 500 MHz (fJ) | 28.72 | 22.88 | 35.54 |
| leakage 25 C, !A&!B&!C&!D (pW) | 84.8 | 7.2 | 829.7 |
| leakage 25 C, !A&!B&!C&D (pW) | 51.7 | 5.7 | 390.1 |
| leakage 25 C, !A&!B&C&!D (pW) | 51.7 | 5.7 | 390.1 |
| leakage 25 C, !A&!B&C&D (pW) | 50.5 | 5.5 | 383.2 |
| leakage 25 C, !A&B&!C&!D (pW) | 51.7 | 5.7 | 390.1 |
| leakage 25 C, !A&B&!C&D (pW) | 50.5 | 5.5 | 383.2 |
| leakage 25 C, !A&B&C&!D (pW) | 50.5 | 5.5 | 383.2 |
| leakage 25 C, !A&B&C&D (pW) | 49.2 | 5.3 | 375.2 |
| leakage 25 C, A&!B&!C&!D (pW) | 51.7 | 5.7 | 390.1 |
| leakage 25 C, A&!B&!C&D (pW) | 50.5 | 5.5 | 383.2 |
| leakage 25 C, A&!B&C&!D (pW) | 50.5 | 5.5 | 383.2 |
| leakage 25 C, A&!B&C&D (pW) | 49.2 | 5.3 | 375.2 |
| leakage 25 C, A&B&!C&!D (pW) | 50.5 | 5.5 | 383.2 |
| leakage 25 C, A&B&!C&D (pW) | 49.2 | 5.3 | 375.2 |
| leakage 25 C, A&B&C&!D (pW) | 49.2 | 5.3 | 375.2 |
| leakage 25 C, A&B&C&D (pW) | 47.8 | 5.1 | 366.7 |
| leakage 110 C, !A&!B&!C&!D (pW) | 1733.3 | 194.6 | 11906.3 |
| leakage 110 C, !A&!B&!C&D (pW) | 568.8 | 51.7 | 3330.3 |
| leakage 110 C, !A&!B&C&!D (pW) | 568.8 | 51.7 | 3330.3 |
| leakage 110 C, !A&!B&C&D (pW) | 572.2 | 51.8 | 3346.4 |
| leakage 110 C, !A&B&!C&!D (pW) | 568.8 | 51.7 | 3330.3 |
| leakage 110 C, !A&B&!C&D (pW) | 572.2 | 51.8 | 3346.4 |
| leakage 110 C, !A&B&C&!D (pW) | 572.2 | 51.8 | 3346.4 |
| leakage 110 C, !A&B&C&D (pW) | 572.8 | 51.7 | 3347.5 |
| leakage 110 C, A&!B&!C&!D (pW) | 568.8 | 51.7 | 3330.3 |
| leakage 110 C, A&!B&!C&D (pW) | 572.2 | 51.8 | 3346.4 |
| leakage 110 C, A&!B&C&!D (pW) | 572.2 | 51.8 | 3346.4 |
| leakage 110 C, A&!B&C&D (pW) | 572.8 | 51.7 | 3347.5 |
| leakage 110 C, A&B&!C&!D (pW) | 572.2 | 51.8 | 3346.4 |
| leakage 110 C, A&B&!C&D (pW) | 572.8 | 51.7 | 3347.5 |
| leakage 110 C, A&B&C&!D (pW) | 572.8 | 51.7 | 3347.5 |
| leakage 110 C, A&B&C&D (pW) | 572.3 | 51.5 | 3342.3 |

## Dynamic-node hold

Slow corner (mos_ss, 1.08 V) at 110 C, every input low, CLK held high after a precharge: leakage through the input branches discharges the dynamic node until the latch flips X. X stays low for 29.5 us (DN 1.158 V one 2 ns period in), so CLK may stay high up to about 29.5 us: the cell works down to 17 kHz at 50 % duty.

## Against sg13g2_or4_1 (after extraction, one bench, tt)

Both cells extracted with Magic and simulated in one ngspice run with the same inputs (every input pair, 500 MHz, 5 fF). Ours is timed from CLK, sg13g2_or4_1 from its inputs.

| quantity | uts_or4_dio_x1 | sg13g2_or4_1 | ratio |
|---|---|---|---|
| area (um2) | 25.40 | 14.52 | 1.75 |
| mean delay, output rising (ps) | 138.9 | 69.4 | 2.00 |
| mean delay, output falling (ps) | 42.9 | 226.6 | 0.19 |
| energy per cycle (fJ) | 28.72 | 1.91 | 15.01 |
| mean leakage 25 C (pW) | 52.5 | 83.1 | 0.63 |
| mean leakage 110 C (pW) | 644.1 | 1824.4 | 0.35 |

The clocked cell spends energy every cycle (precharge and evaluation), whatever its inputs do; the static gate only when an input changes.
