* uts_fill1 -- filler, 1 site(s). Schematic written apart from the layout. No devices; rails only.
* Its ties are contacted like every cell's (see docs/slice.md).
.SUBCKT uts_fill1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS uts_fill1
