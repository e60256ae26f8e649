* uts_dffe_conv_x1 -- conventional TSPC D flip-flop with enable, x1.  Schematic written apart from the layout.
* The 2:1 mux DM = E ? D : Q is merged into stage 1, which becomes a clocked AOI22:
*   while CLK=0, N1 = !(E.D + EB.Q); EB = !E from the select inverter MPE/MNE.
*   Pull-down: MNA1-MNA2 (E, D) in parallel with MNB1-MNB2 (EB, Q).
*   Pull-up:   (MPA1 E || MPA2 D) in series with (MPB1 Q || MPB2 EB), then MP2 (CLK).
* Q is fed back to the gates of MNB2/MPB1.  Stages 2, 3 and the output inverter as in
* uts_dff_conv_x1.
.SUBCKT uts_dffe_conv_x1 CLK D E Q VDD VSS
*.PININFO CLK:I D:I E:I Q:O VDD:B VSS:B
MPE  EB  E   VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MNE  EB  E   VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MNA1 N1  E   A   VSS sg13_lv_nmos w=0.50u l=0.13u
MNA2 A   D   VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MNB2 VSS Q   B   VSS sg13_lv_nmos w=0.50u l=0.13u
MNB1 B   EB  N1  VSS sg13_lv_nmos w=0.50u l=0.13u
MPA1 X   E   VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MPA2 X   D   VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MPB1 P1  Q   X   VDD sg13_lv_pmos w=0.78u l=0.13u
MPB2 P1  EB  X   VDD sg13_lv_pmos w=0.78u l=0.13u
MP2  N1  CLK P1  VDD sg13_lv_pmos w=0.78u l=0.13u
MP3  N2  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN2  N2  N1  N3  VSS sg13_lv_nmos w=0.80u l=0.13u
MN3  N3  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP4  QB  N2  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN4  QB  CLK N4  VSS sg13_lv_nmos w=0.40u l=0.13u
MN5  N4  N2  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP5  Q   QB  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN6  Q   QB  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ENDS uts_dffe_conv_x1
