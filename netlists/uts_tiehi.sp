* uts_tiehi -- constant 1. Schematic written apart from the layout.
* MN1 is diode-connected and holds NL near VSS; MP1 (gate NL) drives HI to VDD.
* No gate is connected to the output pin.
.SUBCKT uts_tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN1 NL NL VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 HI NL VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ENDS uts_tiehi
