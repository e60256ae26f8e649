* uts_fill1 -- filler, 1 site(s). Written by hand. No devices; rails only.
* The tie diffusion has no contacts: it is tied by abutting cells (see docs/slice.md).
.SUBCKT uts_fill1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS uts_fill1
