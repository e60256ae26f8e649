* uts_fill4 -- filler, 4 site(s). Schematic written apart from the layout. No devices; rails only.
* Its ties are contacted like every cell's (see docs/slice.md).
.SUBCKT uts_fill4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS uts_fill4
