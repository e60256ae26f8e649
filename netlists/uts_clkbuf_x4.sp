* uts_clkbuf_x4 -- clock buffer, Y = A: a one-finger inverter driving a four-finger
* inverter. Schematic written apart from the layout. Sized for the decoder macro's clock spine (docs/drivers.md).
.SUBCKT uts_clkbuf_x4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 N1 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN1 Y N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Y N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 Y N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 Y N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y N1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP2 Y N1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP3 Y N1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP4 Y N1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ENDS uts_clkbuf_x4
