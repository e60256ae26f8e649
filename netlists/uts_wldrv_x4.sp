* uts_wldrv_x4 -- static word-line driver, Y = !A, four fingers. Schematic written apart from the layout.
* Sized for a 50 fF word line (64 bit cells + wire, see docs/drivers.md).
.SUBCKT uts_wldrv_x4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u
MP3 Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u
.ENDS uts_wldrv_x4
