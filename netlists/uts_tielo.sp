* uts_tielo -- constant 0. Schematic written apart from the layout.
* MP1 is diode-connected and holds NH near VDD; MN1 (gate NH) drives LO to VSS.
.SUBCKT uts_tielo LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MP1 NH NH VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN1 LO NH VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ENDS uts_tielo
