* uts_dffe_conv_x1 -- conventional TSPC D flip-flop with enable, x1.  Written by hand.
* Front end: a transmission-gate 2:1 mux DM = E ? D : Q (Q fed back), with the
* select inverter EB = !E; DM drives stage 1.  Core as uts_dff_conv_x1.
.SUBCKT uts_dffe_conv_x1 CLK D E Q VDD VSS
*.PININFO CLK:I D:I E:I Q:O VDD:B VSS:B
MPE  EB  E   VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MNE  EB  E   VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MNT1 DM  E   D   VSS sg13_lv_nmos w=0.40u l=0.13u
MPT1 DM  EB  D   VDD sg13_lv_pmos w=0.50u l=0.13u
MNT2 DM  EB  Q   VSS sg13_lv_nmos w=0.40u l=0.13u
MPT2 DM  E   Q   VDD sg13_lv_pmos w=0.50u l=0.13u
MP1  P1  DM  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MP2  N1  CLK P1  VDD sg13_lv_pmos w=0.78u l=0.13u
MN1  N1  DM  VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP3  N2  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN2  N2  N1  N3  VSS sg13_lv_nmos w=0.80u l=0.13u
MN3  N3  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP4  QB  N2  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN4  QB  CLK N4  VSS sg13_lv_nmos w=0.40u l=0.13u
MN5  N4  N2  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP5  Q   QB  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN6  Q   QB  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ENDS uts_dffe_conv_x1
