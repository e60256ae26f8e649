# Chains of the clocked cells under a slow clock edge

Run: `python -m uvtspcslice chain` (the chains and OpenSTA on them), commit 34c935e, 2026-12-19 01:16 UTC.

Both by src/uvtspcslice/benches/chain.py. The numbers are also in reports/chain.json, which the Liberty's CLK max_transition is derived from (src/uvtspcslice/clocklimit.py).

Each chain is 8 sampled stages of Magic-extracted cells (one more loads the last), the first driven by a seeded pattern (seed "chain", 16 clock edges), every other input tied so that the data pin alone sets the next state; one ideal linear clock at 200 MHz with the 20-80 % slew swept; the TSPC gates on the inverted clock of the stage that drives them (their inputs may rise only while their CLK is low); each capture clock later than its launch clock by the skew. Every stage's output is read before each of its clock's rising ramps and compared with the same chain of the Verilog models in Icarus. Search: the CLK slews 0.25, 0.5, 0.75, 1, 1.25 ns in turn up to the first that fails, then 2 bisections; 'fails at' is the lowest failing slew found, 'passes at' the highest passing one.

## Lowest failing clock slew (ps)

| chain | stages | tt, skew 0 ps | tt, skew 50 ps | ss, skew 0 ps | ss, skew 50 ps | ff, skew 0 ps | ff, skew 50 ps |
|---|---|---|---|---|---|---|---|
| mixed_conv | uts_dff_conv_x1.D, uts_dffr_conv_x1.D, uts_dffs_conv_x1.D, uts_dffe_conv_x1.D, uts_sdffr_conv_x1.D, uts_or2_conv_x1.A (CLKB), uts_or4_conv_x1.A, uts_predec2to4_conv_x1.A0 (CLKB) | **1187.5** (passes 1125; 10/92 wrong) | **750** (passes 687.5; 6/92 wrong) | none to 1250 | none to 1250 | **750** (passes 687.5; 10/92 wrong) | **312.5** (passes 250; 10/92 wrong) |
| mixed_dio | uts_dff_dio_x1.D, uts_dffr_dio_x1.D, uts_dffs_dio_x1.D, uts_dffe_dio_x1.D, uts_sdffr_dio_x1.D, uts_or4_dio_x1.A (CLKB), uts_or2_dio_x1.A, uts_predec2to4_dio_x1.A0 (CLKB) | **312.5** (passes 250; 10/92 wrong) | **62.5** (passes -; 10/92 wrong) | **500** (passes 437.5; 10/92 wrong) | **250** (passes 187.5; 10/92 wrong) | **187.5** (passes 125; 10/92 wrong) | **62.5** (passes -; 10/92 wrong) |
| sg13g2_dfrbp_1 | sg13g2_dfrbp_1.D | none to 1250 | none to 1250 | none to 1250 | none to 1250 | none to 1250 | none to 1250 |
| uts_dff_conv_x1 | uts_dff_conv_x1.D | none to 1250 | none to 1250 | none to 1250 | none to 1250 | **1000** (passes 937.5; 3/92 wrong) | **750** (passes 687.5; 3/92 wrong) |
| uts_dff_dio_x1 | uts_dff_dio_x1.D | none to 1250 | **812.5** (passes 750; 2/92 wrong) | none to 1250 | none to 1250 | **625** (passes 562.5; 1/92 wrong) | **62.5** (passes -; 22/92 wrong) |
| uts_dffe_conv_x1 | uts_dffe_conv_x1.D | none to 1250 | none to 1250 | none to 1250 | none to 1250 | **1125** (passes 1062.5; 5/92 wrong) | **875** (passes 812.5; 1/92 wrong) |
| uts_dffe_dio_x1 | uts_dffe_dio_x1.D | none to 1250 | none to 1250 | none to 1250 | none to 1250 | **812.5** (passes 750; 3/92 wrong) | **500** (passes 437.5; 3/92 wrong) |
| uts_dffr_conv_x1 | uts_dffr_conv_x1.D | none to 1250 | none to 1250 | none to 1250 | none to 1250 | **1062.5** (passes 1000; 3/92 wrong) | **875** (passes 812.5; 5/92 wrong) |
| uts_dffr_dio_x1 | uts_dffr_dio_x1.D | none to 1250 | **1062.5** (passes 1000; 1/92 wrong) | none to 1250 | none to 1250 | **750** (passes 687.5; 3/92 wrong) | **375** (passes 312.5; 1/92 wrong) |
| uts_dffs_conv_x1 | uts_dffs_conv_x1.D | none to 1250 | none to 1250 | none to 1250 | none to 1250 | **937.5** (passes 875; 7/92 wrong) | **625** (passes 562.5; 7/92 wrong) |
| uts_dffs_dio_x1 | uts_dffs_dio_x1.D | **562.5** (passes 500; 9/92 wrong) | **125** (passes 62.5; 9/92 wrong) | **812.5** (passes 750; 5/92 wrong) | **437.5** (passes 375; 7/92 wrong) | **375** (passes 312.5; 9/92 wrong) | **62.5** (passes -; 12/92 wrong) |
| uts_or2_conv_x1 | uts_or2_conv_x1.A | none to 1250 | none to 1250 | none to 1250 | none to 1250 | **1187.5** (passes 1125; 39/92 wrong) | **1000** (passes 937.5; 2/92 wrong) |
| uts_or2_dio_x1 | uts_or2_dio_x1.A | none to 1250 | none to 1250 | none to 1250 | none to 1250 | **1250** (passes 1187.5; 37/92 wrong) | **1062.5** (passes 1000; 26/92 wrong) |
| uts_or4_conv_x1 | uts_or4_conv_x1.A | none to 1250 | none to 1250 | none to 1250 | none to 1250 | none to 1250 | **1250** (passes 1187.5; 16/92 wrong) |
| uts_or4_dio_x1 | uts_or4_dio_x1.A | none to 1250 | none to 1250 | none to 1250 | none to 1250 | none to 1250 | none to 1250 |
| uts_predec2to4_conv_x1 | uts_predec2to4_conv_x1.A0 | none to 1250 | none to 1250 | none to 1250 | none to 1250 | none to 1250 | none to 1250 |
| uts_predec2to4_dio_x1 | uts_predec2to4_dio_x1.A0 | none to 1250 | none to 1250 | none to 1250 | none to 1250 | none to 1250 | none to 1250 |
| uts_sdffr_conv_x1 | uts_sdffr_conv_x1.D | none to 1250 | none to 1250 | none to 1250 | none to 1250 | **1125** (passes 1062.5; 6/92 wrong) | **937.5** (passes 875; 5/92 wrong) |
| uts_sdffr_conv_x1_scan | uts_sdffr_conv_x1.SI | none to 1250 | none to 1250 | none to 1250 | none to 1250 | **1125** (passes 1062.5; 7/92 wrong) | **937.5** (passes 875; 5/92 wrong) |
| uts_sdffr_dio_x1 | uts_sdffr_dio_x1.D | none to 1250 | none to 1250 | none to 1250 | none to 1250 | **812.5** (passes 750; 2/92 wrong) | **562.5** (passes 500; 3/92 wrong) |
| uts_sdffr_dio_x1_scan | uts_sdffr_dio_x1.SI | none to 1250 | **1250** (passes 1187.5; 2/92 wrong) | none to 1250 | none to 1250 | **812.5** (passes 750; 3/92 wrong) | **562.5** (passes 500; 5/92 wrong) |

First wrong sample at each failing slew:

- mixed_conv, tt, skew 0 ps, 1187.5 ps: stage 2 after edge 9: model 0, bench 1 (1.200 V)
- mixed_conv, tt, skew 50 ps, 750 ps: stage 2 after edge 9: model 0, bench 1 (1.200 V)
- mixed_conv, ff, skew 0 ps, 750 ps: stage 2 after edge 9: model 0, bench 1 (1.320 V)
- mixed_conv, ff, skew 50 ps, 312.5 ps: stage 2 after edge 9: model 0, bench 1 (1.320 V)
- mixed_dio, tt, skew 0 ps, 312.5 ps: stage 2 after edge 9: model 0, bench 1 (1.200 V)
- mixed_dio, tt, skew 50 ps, 62.5 ps: stage 2 after edge 9: model 0, bench 1 (1.200 V)
- mixed_dio, ss, skew 0 ps, 500 ps: stage 2 after edge 9: model 0, bench 1 (1.080 V)
- mixed_dio, ss, skew 50 ps, 250 ps: stage 2 after edge 9: model 0, bench 1 (1.080 V)
- mixed_dio, ff, skew 0 ps, 187.5 ps: stage 2 after edge 9: model 0, bench 1 (1.320 V)
- mixed_dio, ff, skew 50 ps, 62.5 ps: stage 2 after edge 9: model 0, bench 1 (1.320 V)
- uts_dff_conv_x1, ff, skew 0 ps, 1000 ps: stage 5 after edge 12: model 0, bench 1 (1.320 V)
- uts_dff_conv_x1, ff, skew 50 ps, 750 ps: stage 5 after edge 12: model 0, bench 1 (1.320 V)
- uts_dff_dio_x1, tt, skew 50 ps, 812.5 ps: stage 6 after edge 13: model 0, bench 1 (1.197 V)
- uts_dff_dio_x1, ff, skew 0 ps, 625 ps: stage 7 after edge 14: model 0, bench 1 (1.320 V)
- uts_dff_dio_x1, ff, skew 50 ps, 62.5 ps: stage 1 after edge 8: model 0, bench 1 (1.320 V)
- uts_dffe_conv_x1, ff, skew 0 ps, 1125 ps: stage 4 after edge 11: model 0, bench 1 (1.320 V)
- uts_dffe_conv_x1, ff, skew 50 ps, 875 ps: stage 7 after edge 14: model 0, bench x (0.783 V)
- uts_dffe_dio_x1, ff, skew 0 ps, 812.5 ps: stage 5 after edge 12: model 0, bench 1 (1.320 V)
- uts_dffe_dio_x1, ff, skew 50 ps, 500 ps: stage 5 after edge 12: model 0, bench 1 (1.320 V)
- uts_dffr_conv_x1, ff, skew 0 ps, 1062.5 ps: stage 5 after edge 12: model 0, bench 1 (1.320 V)
- uts_dffr_conv_x1, ff, skew 50 ps, 875 ps: stage 4 after edge 11: model 0, bench 1 (1.320 V)
- uts_dffr_dio_x1, tt, skew 50 ps, 1062.5 ps: stage 7 after edge 14: model 0, bench 1 (1.183 V)
- uts_dffr_dio_x1, ff, skew 0 ps, 750 ps: stage 5 after edge 12: model 0, bench 1 (1.320 V)
- uts_dffr_dio_x1, ff, skew 50 ps, 375 ps: stage 7 after edge 14: model 0, bench 1 (1.320 V)
- uts_dffs_conv_x1, ff, skew 0 ps, 937.5 ps: stage 3 after edge 10: model 0, bench 1 (1.320 V)
- uts_dffs_conv_x1, ff, skew 50 ps, 625 ps: stage 3 after edge 10: model 0, bench 1 (1.320 V)
- uts_dffs_dio_x1, tt, skew 0 ps, 562.5 ps: stage 2 after edge 9: model 0, bench 1 (1.200 V)
- uts_dffs_dio_x1, tt, skew 50 ps, 125 ps: stage 2 after edge 9: model 0, bench 1 (1.200 V)
- uts_dffs_dio_x1, ss, skew 0 ps, 812.5 ps: stage 4 after edge 11: model 0, bench 1 (1.080 V)
- uts_dffs_dio_x1, ss, skew 50 ps, 437.5 ps: stage 3 after edge 10: model 0, bench 1 (1.080 V)
- uts_dffs_dio_x1, ff, skew 0 ps, 375 ps: stage 2 after edge 9: model 0, bench 1 (1.320 V)
- uts_dffs_dio_x1, ff, skew 50 ps, 62.5 ps: stage 1 after edge 8: model 0, bench 1 (1.320 V)
- uts_or2_conv_x1, ff, skew 0 ps, 1187.5 ps: stage 2 after edge 5: model 1, bench x (0.921 V)
- uts_or2_conv_x1, ff, skew 50 ps, 1000 ps: stage 7 after edge 9: model 1, bench x (0.924 V)
- uts_or2_dio_x1, ff, skew 0 ps, 1250 ps: stage 2 after edge 5: model 1, bench x (0.914 V)
- uts_or2_dio_x1, ff, skew 50 ps, 1062.5 ps: stage 3 after edge 7: model 1, bench x (0.924 V)
- uts_or4_conv_x1, ff, skew 50 ps, 1250 ps: stage 2 after edge 7: model 1, bench x (0.900 V)
- uts_sdffr_conv_x1, ff, skew 0 ps, 1125 ps: stage 4 after edge 11: model 0, bench 1 (1.320 V)
- uts_sdffr_conv_x1, ff, skew 50 ps, 937.5 ps: stage 4 after edge 11: model 0, bench x (0.572 V)
- uts_sdffr_conv_x1_scan, ff, skew 0 ps, 1125 ps: stage 4 after edge 11: model 0, bench 1 (1.320 V)
- uts_sdffr_conv_x1_scan, ff, skew 50 ps, 937.5 ps: stage 4 after edge 11: model 0, bench 1 (1.320 V)
- uts_sdffr_dio_x1, ff, skew 0 ps, 812.5 ps: stage 6 after edge 13: model 0, bench 1 (1.320 V)
- uts_sdffr_dio_x1, ff, skew 50 ps, 562.5 ps: stage 5 after edge 12: model 0, bench 1 (1.320 V)
- uts_sdffr_dio_x1_scan, tt, skew 50 ps, 1250 ps: stage 6 after edge 13: model 0, bench 1 (1.109 V)
- uts_sdffr_dio_x1_scan, ff, skew 0 ps, 812.5 ps: stage 5 after edge 12: model 0, bench 1 (1.296 V)
- uts_sdffr_dio_x1_scan, ff, skew 50 ps, 562.5 ps: stage 4 after edge 11: model 0, bench 1 (1.320 V)

## CLK max_transition in the Liberty (ps)

chain.margin_frac (0.8) times the lowest failing slew, without clock skew, of the chains that speak for the cell at the corner (where none failed, the least of their highest passing slews), at most limits.max_transition_clock_ns (1000 ps), rounded down to 1 ps (src/uvtspcslice/clocklimit.py). A chain speaks for the cells of its stages up to the first whose output was wrong at its failing slew (that stage and the ones that launch into it), and for every cell of a chain that did not fail: a stage after the first wrong one received a wrong bit and is not what failed, and each cell has a chain of its own. A failure with skew between neighbours is a hold failure at any slew: it is judged by OpenSTA's hold check with that skew (below), not by the slew limit.

| cell | tt | ss | ff |
|---|---|---|---|
| uts_dff_conv_x1 | 950 (1187.5: mixed_conv fails) | 1000 (1250: mixed_conv passes) | 600 (750: mixed_conv fails) |
| uts_dff_dio_x1 | 250 (312.5: mixed_dio fails) | 400 (500: mixed_dio fails) | 150 (187.5: mixed_dio fails) |
| uts_dffe_conv_x1 | 1000 (1250: uts_dffe_conv_x1 passes) | 1000 (1250: mixed_conv passes) | 900 (1125: uts_dffe_conv_x1 fails) |
| uts_dffe_dio_x1 | 1000 (1250: uts_dffe_dio_x1 passes) | 1000 (1250: uts_dffe_dio_x1 passes) | 650 (812.5: uts_dffe_dio_x1 fails) |
| uts_dffr_conv_x1 | 950 (1187.5: mixed_conv fails) | 1000 (1250: mixed_conv passes) | 600 (750: mixed_conv fails) |
| uts_dffr_dio_x1 | 250 (312.5: mixed_dio fails) | 400 (500: mixed_dio fails) | 150 (187.5: mixed_dio fails) |
| uts_dffs_conv_x1 | 950 (1187.5: mixed_conv fails) | 1000 (1250: mixed_conv passes) | 600 (750: mixed_conv fails) |
| uts_dffs_dio_x1 | 250 (312.5: mixed_dio fails) | 400 (500: mixed_dio fails) | 150 (187.5: mixed_dio fails) |
| uts_or2_conv_x1 | 1000 (1250: uts_or2_conv_x1 passes) | 1000 (1250: mixed_conv passes) | 950 (1187.5: uts_or2_conv_x1 fails) |
| uts_or2_dio_x1 | 1000 (1250: uts_or2_dio_x1 passes) | 1000 (1250: uts_or2_dio_x1 passes) | 1000 (1250: uts_or2_dio_x1 fails) |
| uts_or4_conv_x1 | 1000 (1250: uts_or4_conv_x1 passes) | 1000 (1250: mixed_conv passes) | 1000 (1250: uts_or4_conv_x1 passes) |
| uts_or4_dio_x1 | 1000 (1250: uts_or4_dio_x1 passes) | 1000 (1250: uts_or4_dio_x1 passes) | 1000 (1250: uts_or4_dio_x1 passes) |
| uts_predec2to4_conv_x1 | 1000 (1250: uts_predec2to4_conv_x1 passes) | 1000 (1250: mixed_conv passes) | 1000 (1250: uts_predec2to4_conv_x1 passes) |
| uts_predec2to4_dio_x1 | 1000 (1250: uts_predec2to4_dio_x1 passes) | 1000 (1250: uts_predec2to4_dio_x1 passes) | 1000 (1250: uts_predec2to4_dio_x1 passes) |
| uts_sdffr_conv_x1 | 1000 (1250: uts_sdffr_conv_x1 passes) | 1000 (1250: mixed_conv passes) | 900 (1125: uts_sdffr_conv_x1 fails) |
| uts_sdffr_dio_x1 | 1000 (1250: uts_sdffr_dio_x1 passes) | 1000 (1250: uts_sdffr_dio_x1 passes) | 650 (812.5: uts_sdffr_dio_x1 fails) |

## OpenSTA on the chains

The worst stage-to-stage hold slack (ps) OpenSTA finds on each chain's netlist with the committed Liberty of the corner, at the chain's lowest failing slew (where it lies within the tables' CLK slews) and at its highest passing one; ideal wires, the clock slew at every CLK pin, each stage's clock late by the skew (set_clock_latency). Where the chain fails, the hold check must fail too.

| chain | tt, skew 0 ps: at failing / passing slew | tt, skew 50 ps: at failing / passing slew | ss, skew 0 ps: at failing / passing slew | ss, skew 50 ps: at failing / passing slew | ff, skew 0 ps: at failing / passing slew | ff, skew 50 ps: at failing / passing slew |
|---|---|---|---|---|---|---|
| mixed_conv | - / +18.3 | -4.0 / +2.9 | - / +77.9 | - / +27.9 | -25.3 / -13.9 | -8.1 / -5.8 |
| mixed_dio | +9.1 / +15.5 | -16.5 / - | +0.1 / +15.1 | -10.4 / -4.0 | +1.6 / +8.0 | -33.2 / - |
| uts_dff_conv_x1 | - / +174.2 | - / +124.2 | - / +251.5 | - / +201.5 | +9.2 / +15.7 | -14.6 / -7.9 |
| uts_dff_dio_x1 | - / +54.9 | +14.0 / +17.0 | - / +86.7 | - / +36.7 | -16.0 / -5.0 | -19.2 / - |
| uts_dffe_conv_x1 | - / +206.6 | - / +156.6 | - / +297.3 | - / +247.3 | - / +42.5 | +4.0 / +9.8 |
| uts_dffe_dio_x1 | - / +91.8 | - / +41.8 | - / +141.2 | - / +91.2 | -15.8 / -5.7 | -15.2 / -5.0 |
| uts_dffr_conv_x1 | - / +190.3 | - / +140.3 | - / +275.7 | - / +225.7 | - / +24.9 | -11.4 / -4.4 |
| uts_dffr_dio_x1 | - / +71.3 | - / +21.3 | - / +112.1 | - / +62.1 | -19.3 / -8.3 | -6.7 / -4.9 |
| uts_dffs_conv_x1 | - / +101.5 | - / +51.5 | - / +175.8 | - / +125.8 | +12.0 / +19.3 | -1.4 / +6.0 |
| uts_dffs_dio_x1 | +11.6 / +23.2 | -2.4 / +2.9 | +8.0 / +17.9 | +17.1 / +24.3 | +5.1 / +10.8 | -19.7 / - |
| uts_or2_conv_x1 | - / +364.7 | - / +314.7 | - / +557.0 | - / +507.0 | - / +209.5 | +159.5 / +155.0 |
| uts_or2_dio_x1 | - / +466.3 | - / +416.3 | - / +692.2 | - / +642.2 | - / +288.6 | - / +238.6 |
| uts_or4_conv_x1 | - / +429.9 | - / +379.9 | - / +648.1 | - / +598.1 | - / +255.8 | - / +205.8 |
| uts_or4_dio_x1 | - / +511.2 | - / +461.2 | - / +754.0 | - / +704.0 | - / +320.9 | - / +270.9 |
| uts_predec2to4_conv_x1 | - / +443.6 | - / +393.6 | - / +666.1 | - / +616.1 | - / +266.4 | - / +216.4 |
| uts_predec2to4_dio_x1 | - / +591.6 | - / +541.6 | - / +856.3 | - / +806.3 | - / +369.7 | - / +319.7 |
| uts_sdffr_conv_x1 | - / +210.1 | - / +160.1 | - / +306.6 | - / +256.6 | - / +42.4 | -0.7 / +6.2 |
| uts_sdffr_conv_x1_scan | - / +200.7 | - / +150.7 | - / +291.4 | - / +241.4 | - / +36.7 | -6.5 / +0.3 |
| uts_sdffr_dio_x1 | - / +92.7 | - / +42.7 | - / +140.6 | - / +90.6 | -13.2 / -2.5 | -20.3 / -9.5 |
| uts_sdffr_dio_x1_scan | - / +82.2 | - / +32.2 | - / +128.9 | - / +78.9 | -18.6 / -7.7 | -24.9 / -14.0 |

Chains that fail at a CLK slew within their cells' CLK max_transition where OpenSTA's hold check passes (STA would pass a failing chain): 
- uts_dffe_conv_x1 at ff, skew 50 ps: fails at 0.875 ns, OpenSTA hold slack +4.0 ps

Chains that fail above their cells' CLK max_transition (where OpenSTA's max_transition check flags the clock) while the hold check alone passes: 
- mixed_dio at ff, skew 0 ps: fails at 0.1875 ns, OpenSTA hold slack +1.6 ps (CLK max_transition 150 ps)
- mixed_dio at ss, skew 0 ps: fails at 0.5 ns, OpenSTA hold slack +0.1 ps (CLK max_transition 400 ps)
- mixed_dio at tt, skew 0 ps: fails at 0.3125 ns, OpenSTA hold slack +9.1 ps (CLK max_transition 250 ps)
- uts_dff_conv_x1 at ff, skew 0 ps: fails at 1 ns, OpenSTA hold slack +9.2 ps (CLK max_transition 600 ps)
- uts_dff_dio_x1 at tt, skew 50 ps: fails at 0.8125 ns, OpenSTA hold slack +14.0 ps (CLK max_transition 250 ps)
- uts_dffs_conv_x1 at ff, skew 0 ps: fails at 0.9375 ns, OpenSTA hold slack +12.0 ps (CLK max_transition 600 ps)
- uts_dffs_dio_x1 at ff, skew 0 ps: fails at 0.375 ns, OpenSTA hold slack +5.1 ps (CLK max_transition 150 ps)
- uts_dffs_dio_x1 at ss, skew 0 ps: fails at 0.8125 ns, OpenSTA hold slack +8.0 ps (CLK max_transition 400 ps)
- uts_dffs_dio_x1 at ss, skew 50 ps: fails at 0.4375 ns, OpenSTA hold slack +17.1 ps (CLK max_transition 400 ps)
- uts_dffs_dio_x1 at tt, skew 0 ps: fails at 0.5625 ns, OpenSTA hold slack +11.6 ps (CLK max_transition 250 ps)
- uts_or2_conv_x1 at ff, skew 50 ps: fails at 1 ns, OpenSTA hold slack +159.5 ps (CLK max_transition 950 ps)
