* uts_fill8 -- filler, 8 site(s). Schematic written apart from the layout. No devices; rails only.
* Its ties are contacted like every cell's (see docs/slice.md).
.SUBCKT uts_fill8 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS uts_fill8
