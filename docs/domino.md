# Domino AND2: conventional and footed-diode

Both cells: precharge PMOS (CLK), inputs A and B in series, a clocked footer, and a
static output inverter: X = CLK & A & B, X is low while CLK is low. There is no keeper:
the dynamic node sits on a three-high NMOS stack and holds far longer than a clock
phase (see the datasheets). Inputs must be stable, or rise only, while CLK is high
(the domino rule); X falls only when CLK falls.

## What the reference paper draws, and what works in SG13G2 at 1.2 V

The second reference paper's footed-diode AND2 (its Fig. 4) puts an NMOS diode M6
(gate tied to drain) between the footer's source NX and ground, and connects the
output inverter's NMOS source to NX. That circuit was simulated at schematic level
(500 MHz, 5 fF, all input pairs):

| arrangement | result |
|---|---|
| paper: M6 diode under the footer, inverter NMOS on NX | X high reached only 0.41-0.50 V at ss (1.08 V, -40 and 125 C) and fs; X low sat at 0.13-0.47 V in every corner |
| M6 diode under the footer, inverter NMOS on VSS, with or without a keeper | X never rose at ss, fs or sf |
| M6 diode with an output-fed bypass NMOS | X never rose at ss (-40, 25, 125 C) |
| **M6 diode in parallel with a clocked NMOS M7 (this cell)** | correct at tt, ss, ff, fs, sf from -40 to 125 C |

A diode in the evaluation path leaves the dynamic node a threshold above ground at
1.08 V, the same finding as for the diode-stacked OR (docs/or2.md). In
`uts_and2_dio_x1` the clocked M7 carries the evaluation current; while CLK is low the
footer and M7 are both off and the diode holds NX a little above VSS, so the off
footer sees a negative gate-source voltage. At schematic level that cut the leakage
with both inputs high (CLK low) from 83 to 74 pA at 25 C and from 2.17 to 1.80 nA at
110 C; with the inputs low the inverter dominates and the two cells leak the same.
The extracted figures are in the datasheets and reports/cells.md.

## Runs

Figures set in spec/uvtspcslice.toml, not measured.

Figures of the footed-diode measurements (0.41-0.50 V, 0.13-0.47 V, 83 to 74 pA, 2.17 to 1.80 nA, the arrangement table): from schematic-level runs not kept; run not named yet.
