# uts_dffe_dio_x1

positive-edge D flip-flop with enable: E=1 loads D, E=0 keeps Q.

Variant: **diode-stacked TSPC** (see [docs/dff.md](../dff.md)).

Size: 10.08 x 3.78 um (21 sites of CoreSite), 38.10 um2. Schematic: [netlists/uts_dffe_dio_x1.sp](../../netlists/uts_dffe_dio_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_dffe_dio_x1](../img/uts_dffe_dio_x1.png)

Function: Q takes `(E&D)|(!E&Q)` at the rising edge of CLK.

Diode-stacked: stage 2 (the precharged dynamic stage) uses the reference gate's technique (precharge TPP, diode pair TLP/TLN between the input node and the footer node, stacked TS1/TS2). Stage 1 (a clocked p-stage), the n-latch and the output inverter have no precharged node with an evaluation stack, so the technique does not apply to them.

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 8.19 / 7.72 |
| D | input | 2.99 / 3.01 |
| E | input | 4.63 / 4.70 |
| Q | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; constraints at 100 ps data and CLK slews; leakage the mean over the static states (full tables: the Liberty files).

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->Q rise (ps) | 167.9 | 262.6 | 115.1 |
| CLK->Q fall (ps) | 187.9 | 292.4 | 131.1 |
| setup D rise (ps) | 82.0 | 145.3 | 4.7 |
| setup D fall (ps) | 208.6 | 300.0 | 145.3 |
| hold D rise (ps) | 60.9 | 82.0 | 50.4 |
| hold D fall (ps) | -139.5 | -192.2 | -97.3 |
| setup E rise (ps) | 236.7 | 342.2 | 166.4 |
| hold E rise (ps) | 32.8 | 39.8 | 29.3 |
| CLK max_transition (ps; see Clock slew) | 1000.0 | 1000.0 | 650.0 |
| mean leakage (pW) | 174.8 | 969.5 | 309.6 |

## Clock slew

Under a slow CLK edge both latches of a TSPC stage are partly open at once, so a bit that arrives from the stage before it soon after the edge can race through. The chain bench (`make chain`, [reports/chain.md](../../reports/chain.md)) runs 8-stage shift registers of this cell (alone and mixed with the other kinds) after extraction and finds the lowest CLK slew at which one shifts a wrong bit; the Liberty's CLK max_transition is 0.8 times that (at most the tables' 1000 ps). Run: python -m uvtspcslice chain; commit 34c935e, 2026-12-19 01:16 UTC.

| corner | lowest failing CLK slew (ps), where | CLK max_transition (ps) |
|---|---|---|
| tt | none up to 1250 (uts_dffe_dio_x1 passes) | 1000 |
| ss | none up to 1250 (uts_dffe_dio_x1 passes) | 1000 |
| ff | 812.5 (uts_dffe_dio_x1 fails) | 650 |

## Lowest clock frequency

The ss corner (mos_ss, 1.08 V) at 110 C: Q loaded to 0 and to 1, then the clock stopped low and high; the time until Q first moves by 10 % of VDD:

| clock stopped | Q = 0 | Q = 1 |
|---|---|---|
| low | held 100 us | 23.0 us |
| high | held 100 us | held 100 us |

So each clock phase must stay shorter than 23.0 us: the flop works down to **22 kHz** at 50 % duty.


## Against sg13g2_dfrbp_1 (after extraction, tt)

Both flops extracted with Magic. Energy and clock-to-Q from one ngspice run with the same 500 MHz clock and the same D at 10 % activity (5 fF loads); setup, hold and CLK capacitance from the same constraint and capacitance benches run on both netlists.

| quantity | uts_dffe_dio_x1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|
| area (um2) | 38.10 | 52.62 | 0.72 |
| clock-to-Q, mean (ps) | 147.7 | 219.9 | 0.67 |
| setup D (ps) | 208.6 | 187.5 | - |
| hold D (ps) | 60.9 | -37.5 | - |
| CLK capacitance (fF) | 7.95 | 4.41 | 1.80 |
| energy per cycle, 10 % activity (fJ) | 11.19 | 35.27 | 0.32 |
| mean leakage (pW) | 174.8 | 473.1 | 0.37 |

## Runs

Run: `python -m uvtspcslice views` (this page), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at the hold bench), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
