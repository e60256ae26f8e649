* uts_fill2 -- filler, 2 site(s). Schematic written apart from the layout. No devices; rails only.
* Its ties are contacted like every cell's (see docs/slice.md).
.SUBCKT uts_fill2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS uts_fill2
