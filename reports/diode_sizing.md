# Diode sizing of the diode-stacked OR2 (use case 3)

Written by `python -m uvtspcslice diode-sizing` (src/uvtspcslice/benches/diode_sizing.py), commit db79940 with uncommitted changes, started 2026-12-18 08:15 UTC.

TLN and TLP at a factor times 0.4 um, their width in the library's uts_or2_dio_x1 (the footer TEN's); each size drawn by the generator, kit DRC and kit LVS against its own schematic (netlists/sizing/), Magic-extracted. Energy per cycle and mean CLK->X delays over every input pair at 500 MHz into 5 fF; idle leakage from the VDD source at DC, CLK low, X held at its value (the clock-high idle of the reference is not measured yet).

Not drawn: 2.5x (TLP 1 um is past the 0.78 um the 11-site cell holds: a second finger needed).

## tt (mos_tt, 1.20 V, 25 C)

| cell | diodes TLN / TLP (um) | DRC items | LVS | energy per cycle (fJ) | CLK->X rise (ps) | CLK->X fall (ps) |
|---|---|---|---|---|---|---|
| uts_or2_conv_x1 | - | 0 | match | 15.22 | 94.0 | 43.0 |
| uts_or2_dio_x1 | 1x: 0.4 / 0.4 | 0 | match | 15.54 | 124.6 | 69.0 |
| uts_or2_dio_d15_x1 | 1.5x: 0.6 / 0.6 | 0 | match | 15.74 | 125.4 | 69.0 |
| uts_or2_dio_d20_x1 | 2x: 0.8 / 0.78 | 0 | match | 15.97 | 126.3 | 69.0 |

Idle leakage (pW):

| cell | 25 C, inputs low, CLK low | 25 C, inputs high, CLK low | 110 C, inputs low, CLK low | 110 C, inputs high, CLK low |
|---|---|---|---|---|
| uts_or2_conv_x1 | 87.0 | 73.0 | 1890.0 | 1564.8 |
| uts_or2_dio_x1 | 66.0 | 31.1 | 1685.3 | 540.2 |
| uts_or2_dio_d15_x1 | 66.1 | 31.1 | 1693.0 | 542.7 |
| uts_or2_dio_d20_x1 | 66.1 | 31.2 | 1698.4 | 544.0 |

## ss (mos_ss, 1.08 V, 125 C)

| cell | diodes TLN / TLP (um) | DRC items | LVS | energy per cycle (fJ) | CLK->X rise (ps) | CLK->X fall (ps) |
|---|---|---|---|---|---|---|
| uts_or2_conv_x1 | - | 0 | match | 12.21 | 143.7 | 62.3 |
| uts_or2_dio_x1 | 1x: 0.4 / 0.4 | 0 | match | 12.40 | 193.8 | 106.5 |
| uts_or2_dio_d15_x1 | 1.5x: 0.6 / 0.6 | 0 | match | 12.57 | 195.1 | 106.5 |
| uts_or2_dio_d20_x1 | 2x: 0.8 / 0.78 | 0 | match | 12.77 | 196.6 | 106.4 |

Idle leakage (pW):

| cell | 25 C, inputs low, CLK low | 25 C, inputs high, CLK low | 110 C, inputs low, CLK low | 110 C, inputs high, CLK low |
|---|---|---|---|---|
| uts_or2_conv_x1 | 7.2 | 6.0 | 204.0 | 139.3 |
| uts_or2_dio_x1 | 5.1 | 3.2 | 190.8 | 47.6 |
| uts_or2_dio_d15_x1 | 5.2 | 3.2 | 196.2 | 47.9 |
| uts_or2_dio_d20_x1 | 5.2 | 3.3 | 199.4 | 48.2 |

## Beside the reference (ratios to each one's TSPC gate, tt)

The leakage-reduced TSPC paper, section 4.2, Table 4 (power, delay per diode size) and section 4.3, Table 5 (idle leakage, the clock held high): 90 nm at 1.0 V, compared with, not checked against. Ours: energy per cycle at a fixed clock (so its ratio is the power's), CLK->X rise and fall, idle leakage with the clock low (the clock-high idle is not measured yet).

| diode size | paper power | ours energy | paper delay | ours CLK->X rise / fall |
|---|---|---|---|---|
| 1x | 0.752 | 1.021 | 1.002 | 1.326 / 1.604 |
| 1.5x | 0.800 | 1.034 | 1.015 | 1.334 / 1.603 |
| 2x | 0.883 | 1.049 | 1.028 | 1.344 / 1.603 |
| 2.5x | 0.924 | not drawn | 1.039 | not drawn |

| idle leakage, 1x | paper (clock high) | ours (clock low) |
|---|---|---|
| inputs low, 25 C | 0.333 | 0.758 |
| inputs low, 110 C | 0.318 | 0.892 |
| inputs high, 25 C | 0.792 | 0.426 |
| inputs high, 110 C | 0.837 | 0.345 |

![energy, delay and leakage against the diode size](../docs/img/diode_sizing.png)
