# uts_or2_dio_x1

X = A | B, evaluated while CLK is high, held while CLK is low.

Variant: **diode-stacked TSPC** (see [docs/or2.md](../or2.md)).

Size: 5.28 x 3.78 um (11 sites of CoreSite), 19.96 um2. Schematic: [netlists/uts_or2_dio_x1.sp](../../netlists/uts_or2_dio_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_or2_dio_x1](../img/uts_or2_dio_x1.png)

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 7.77 / 6.89 |
| A | input | 1.26 / 1.51 |
| B | input | 1.31 / 1.48 |
| X | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; setup/hold at 100 ps data and CLK slews (pin A); energy per cycle at 500 MHz over every input pair (5 fF load); leakage with CLK low (clock-gated idle), per input state. Full tables: the Liberty files.

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->X rise (ps) | 175.2 | 271.1 | 122.0 |
| CLK->X fall (ps) | 71.0 | 105.2 | 53.9 |
| X rise transition (ps) | 91.6 | 141.4 | 60.6 |
| X fall transition (ps) | 64.7 | 104.8 | 46.5 |
| setup, input rising (ps) | -34.0 | -55.1 | -19.9 |
| setup, input falling (ps) | -125.4 | -164.1 | -97.3 |
| hold after CLK rise, input falling (ps) | 168.7 | 221.9 | 137.5 |
| hold after CLK fall, input rising (ps) | -86.7 | -118.0 | -59.4 |
| energy per cycle at 500 MHz (fJ) | 19.76 | 15.72 | 24.51 |
| leakage 25 C, !A&!B (pW) | 82.5 | 6.9 | 815.0 |
| leakage 25 C, !A&B (pW) | 48.9 | 5.2 | 372.7 |
| leakage 25 C, A&!B (pW) | 48.9 | 5.2 | 372.7 |
| leakage 25 C, A&B (pW) | 47.6 | 5.0 | 365.3 |
| leakage 110 C, !A&!B (pW) | 1710.5 | 193.5 | 11770.5 |
| leakage 110 C, !A&B (pW) | 562.2 | 50.2 | 3294.1 |
| leakage 110 C, A&!B (pW) | 562.2 | 50.2 | 3294.1 |
| leakage 110 C, A&B (pW) | 565.4 | 50.3 | 3309.1 |

## Dynamic-node hold

Slow corner (mos_ss, 1.08 V) at 110 C, every input low, CLK held high after a precharge: leakage through the input branches discharges the dynamic node until the latch flips X. X stays low for 73.4 us (DN 1.150 V one 2 ns period in), so CLK may stay high up to about 73.4 us: the cell works down to 7 kHz at 50 % duty.

## Against sg13g2_or2_1 (after extraction, one bench, tt)

Both cells extracted with Magic and simulated in one ngspice run with the same inputs (every input pair, 500 MHz, 5 fF). Ours is timed from CLK, sg13g2_or2_1 from its inputs.

| quantity | uts_or2_dio_x1 | sg13g2_or2_1 | ratio |
|---|---|---|---|
| area (um2) | 19.96 | 9.07 | 2.20 |
| mean delay, output rising (ps) | 121.6 | 70.7 | 1.72 |
| mean delay, output falling (ps) | 42.6 | 123.9 | 0.34 |
| energy per cycle (fJ) | 19.76 | 4.44 | 4.45 |
| mean leakage 25 C (pW) | 57.0 | 91.2 | 0.62 |
| mean leakage 110 C (pW) | 850.1 | 2258.3 | 0.38 |

The clocked cell spends energy every cycle (precharge and evaluation), whatever its inputs do; the static gate only when an input changes.
