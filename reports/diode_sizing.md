# Diode sizing of the diode-stacked OR2 (use case 3)

Run: `python -m uvtspcslice diode-sizing` (src/uvtspcslice/benches/diode_sizing.py), commit f8a4c5c, 2026-12-21 09:54 UTC.

TLN and TLP at a factor times 0.4 um, their width in the library's uts_or2_dio_x1 (the footer TEN's); each size drawn by the generator, kit DRC and kit LVS against its own schematic (netlists/sizing/), Magic-extracted. Energy per cycle and mean CLK->X delays over every input pair at 500 MHz into 5 fF; idle leakage from the VDD source at DC, CLK low, X held at its value; and the reference's idle, the clock held high, from a transient (below each corner's leakage table).

## tt (mos_tt, 1.20 V, 25 C)

| cell | diodes TLN / TLP (um) | DRC items | LVS | energy per cycle (fJ) | CLK->X rise (ps) | CLK->X fall (ps) | cell width (um) |
|---|---|---|---|---|---|---|---|
| uts_or2_conv_x1 | - | 0 | match | 15.22 | 94.0 | 43.0 | 3.84 |
| uts_or2_dio_x1 | 1x: 0.4 / 0.4 | 0 | match | 15.54 | 124.6 | 69.0 | 5.28 |
| uts_or2_dio_d15_x1 | 1.5x: 0.6 / 0.6 | 0 | match | 15.74 | 125.4 | 69.0 | 5.28 |
| uts_or2_dio_d20_x1 | 2x: 0.8 / 0.78 | 0 | match | 15.97 | 126.3 | 69.0 | 5.28 |
| uts_or2_dio_d25_x1 | 2.5x: 1 / 1, each in 2 fingers | 0 | match | 16.75 | 129.0 | 69.0 | 6.24 |

Idle leakage (pW):

| cell | 25 C, inputs low, CLK low | 25 C, inputs high, CLK low | 110 C, inputs low, CLK low | 110 C, inputs high, CLK low |
|---|---|---|---|---|
| uts_or2_conv_x1 | 87.0 | 73.0 | 1890.0 | 1564.8 |
| uts_or2_dio_x1 | 66.0 | 31.1 | 1685.3 | 540.2 |
| uts_or2_dio_d15_x1 | 66.1 | 31.1 | 1693.0 | 542.7 |
| uts_or2_dio_d20_x1 | 66.1 | 31.2 | 1698.4 | 544.0 |
| uts_or2_dio_d25_x1 | 66.1 | 31.2 | 1703.0 | 545.5 |

Idle with the clock held high (the reference's, section 4.3): the supply current x VDD (pW; negative: the cell returns current to VDD) over the last third of each span after the clock stopped high, 60 ns / 1 us / 10 us, and how long X stays within 10% of VDD of its value:

| cell | 25 C, inputs low | 25 C, inputs high | 110 C, inputs low | 110 C, inputs high | X holds, 25 C, inputs low | X holds, 25 C, inputs high | X holds, 110 C, inputs low | X holds, 110 C, inputs high |
|---|---|---|---|---|---|---|---|---|
| uts_or2_conv_x1 | -500.8 / -95.0 / 95.7 | 878.4 / 100.5 / 61.4 | -1470.5 / 21394.8 / 12715080.0 | 2368.0 / 1725.5 / 1725.5 | > 10 us | > 10 us | 4.64 us | > 10 us |
| uts_or2_dio_x1 | -1110.6 / -117.5 / 64.1 | 470.1 / 71.0 / 50.2 | -1695.4 / 16484.3 / 9653256.0 | 1688.9 / 1334.4 / 1334.4 | > 10 us | > 10 us | 4.59 us | > 10 us |
| uts_or2_dio_d15_x1 | -1112.9 / -117.5 / 64.1 | 470.1 / 71.0 / 50.2 | -1676.0 / 16503.6 / 9653352.0 | 1710.0 / 1355.4 / 1355.4 | > 10 us | > 10 us | 4.59 us | > 10 us |
| uts_or2_dio_d20_x1 | -1116.5 / -117.6 / 64.1 | 470.1 / 71.0 / 50.2 | -1659.0 / 16520.3 / 9653592.0 | 1729.0 / 1374.3 / 1374.3 | > 10 us | > 10 us | 4.59 us | > 10 us |
| uts_or2_dio_d25_x1 | -1124.7 / -115.8 / 65.3 | 470.3 / 71.0 / 50.2 | -1601.9 / 17079.7 / 9589176.0 | 1747.5 / 1394.3 / 1394.3 | > 10 us | > 10 us | 4.55 us | > 10 us |

## ss (mos_ss, 1.08 V, 125 C)

| cell | diodes TLN / TLP (um) | DRC items | LVS | energy per cycle (fJ) | CLK->X rise (ps) | CLK->X fall (ps) | cell width (um) |
|---|---|---|---|---|---|---|---|
| uts_or2_conv_x1 | - | 0 | match | 12.21 | 143.7 | 62.3 | 3.84 |
| uts_or2_dio_x1 | 1x: 0.4 / 0.4 | 0 | match | 12.40 | 193.8 | 106.5 | 5.28 |
| uts_or2_dio_d15_x1 | 1.5x: 0.6 / 0.6 | 0 | match | 12.57 | 195.1 | 106.5 | 5.28 |
| uts_or2_dio_d20_x1 | 2x: 0.8 / 0.78 | 0 | match | 12.77 | 196.6 | 106.4 | 5.28 |
| uts_or2_dio_d25_x1 | 2.5x: 1 / 1, each in 2 fingers | 0 | match | 13.38 | 201.1 | 106.4 | 6.24 |

Idle leakage (pW):

| cell | 25 C, inputs low, CLK low | 25 C, inputs high, CLK low | 110 C, inputs low, CLK low | 110 C, inputs high, CLK low |
|---|---|---|---|---|
| uts_or2_conv_x1 | 7.2 | 6.0 | 204.0 | 139.3 |
| uts_or2_dio_x1 | 5.1 | 3.2 | 190.8 | 47.6 |
| uts_or2_dio_d15_x1 | 5.2 | 3.2 | 196.2 | 47.9 |
| uts_or2_dio_d20_x1 | 5.2 | 3.3 | 199.4 | 48.2 |
| uts_or2_dio_d25_x1 | 5.2 | 3.3 | 201.9 | 48.4 |

Idle with the clock held high (the reference's, section 4.3): the supply current x VDD (pW; negative: the cell returns current to VDD) over the last third of each span after the clock stopped high, 60 ns / 1 us / 10 us, and how long X stays within 10% of VDD of its value:

| cell | 25 C, inputs low | 25 C, inputs high | 110 C, inputs low | 110 C, inputs high | X holds, 25 C, inputs low | X holds, 25 C, inputs high | X holds, 110 C, inputs low | X holds, 110 C, inputs high |
|---|---|---|---|---|---|---|---|---|
| uts_or2_conv_x1 | -40.2 / -30.8 / -7.5 | 710.8 / 45.7 / 8.3 | -782.7 / -5.4 / 2164.4 | 986.8 / 193.9 / 170.5 | > 10 us | > 10 us | > 10 us | > 10 us |
| uts_or2_dio_x1 | -125.3 / -66.8 / -10.3 | 365.0 / 25.3 / 6.1 | -1353.2 / 15.1 / 1552.1 | 582.9 / 173.8 / 159.0 | > 10 us | > 10 us | > 10 us | > 10 us |
| uts_or2_dio_d15_x1 | -124.3 / -66.5 / -10.3 | 365.1 / 25.3 / 6.1 | -1335.8 / 30.9 / 1568.0 | 598.8 / 189.6 / 174.8 | > 10 us | > 10 us | > 10 us | > 10 us |
| uts_or2_dio_d20_x1 | -123.4 / -66.2 / -10.3 | 365.1 / 25.3 / 6.1 | -1320.0 / 45.2 / 1582.2 | 613.1 / 203.8 / 189.1 | > 10 us | > 10 us | > 10 us | > 10 us |
| uts_or2_dio_d25_x1 | -125.5 / -66.4 / -10.1 | 365.3 / 25.3 / 6.1 | -1310.9 / 62.6 / 1643.9 | 628.1 / 218.9 / 204.1 | > 10 us | > 10 us | > 10 us | > 10 us |

## Beside the reference (ratios to each one's TSPC gate, tt)

The leakage-reduced TSPC paper, section 4.2, Table 4 (power, delay per diode size) and section 4.3, Table 5 (idle leakage, the clock held high): 90 nm at 1.0 V, compared with, not checked against. Ours: energy per cycle at a fixed clock (so its ratio is the power's), CLK->X rise and fall, idle leakage with the clock low (DC) and with the clock held high (at each span; a ratio of two currents of which one is negative or past its hold time says little).

| diode size | paper power | ours energy | paper delay | ours CLK->X rise / fall |
|---|---|---|---|---|
| 1x | 0.752 | 1.021 | 1.002 | 1.326 / 1.604 |
| 1.5x | 0.800 | 1.034 | 1.015 | 1.334 / 1.603 |
| 2x | 0.883 | 1.049 | 1.028 | 1.344 / 1.603 |
| 2.5x | 0.924 | 1.100 | 1.039 | 1.373 / 1.602 |

| idle leakage, 1x | paper (clock high) | ours, clock low | ours, clock high at 60 ns / 1 us / 10 us |
|---|---|---|---|
| inputs low, 25 C | 0.333 | 0.758 | 2.218 / 1.237 / 0.669 |
| inputs low, 110 C | 0.318 | 0.892 | 1.153 / 0.770 / 0.759 |
| inputs high, 25 C | 0.792 | 0.426 | 0.535 / 0.706 / 0.818 |
| inputs high, 110 C | 0.837 | 0.345 | 0.713 / 0.773 / 0.773 |

![energy, delay and leakage against the diode size](../docs/img/diode_sizing.png)
