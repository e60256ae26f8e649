* uts_sdffr_conv_x1 -- conventional TSPC scan D flip-flop with async active-low reset, x1.
* Schematic written apart from the layout.  The scan mux DM = SE ? SI : D is merged into stage 1, a clocked
* AOI22: while CLK=0, N1 = !(SE.SI + SEB.D); SEB = !SE from the select inverter
* MPE/MNE.  Pull-down: MNA1-MNA2 (SE, SI) in parallel with MNB1-MNB2 (SEB, D), both
* below MNR1 (RN).  Pull-up: (MPA1 SE || MPA2 SI) in series with (MPB1 D || MPB2 SEB),
* then MP2 (CLK).  Reset devices as in uts_dffr_conv_x1 (see there why N1 is forced
* high as well as QB): MPR1 (RN) pulls N1 high, MNR1 (RN) opens its pull-down.
.SUBCKT uts_sdffr_conv_x1 CLK D SI SE RN Q VDD VSS
*.PININFO CLK:I D:I SI:I SE:I RN:I Q:O VDD:B VSS:B
MPE  SEB SE  VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MNE  SEB SE  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MNR1 N1  RN  R   VSS sg13_lv_nmos w=0.50u l=0.13u
MNA1 R   SE  A   VSS sg13_lv_nmos w=0.50u l=0.13u
MNA2 A   SI  VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MNB2 VSS D   B   VSS sg13_lv_nmos w=0.50u l=0.13u
MNB1 B   SEB R   VSS sg13_lv_nmos w=0.50u l=0.13u
MPA1 X   SE  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MPA2 X   SI  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MPB1 P1  D   X   VDD sg13_lv_pmos w=0.78u l=0.13u
MPB2 P1  SEB X   VDD sg13_lv_pmos w=0.78u l=0.13u
MP2  N1  CLK P1  VDD sg13_lv_pmos w=0.78u l=0.13u
MPR1 N1  RN  VDD VDD sg13_lv_pmos w=0.40u l=0.13u
MP3  N2  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN2  N2  N1  N3  VSS sg13_lv_nmos w=0.80u l=0.13u
MN3  N3  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP4  QB  N2  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MPR2 QB  RN  VDD VDD sg13_lv_pmos w=0.40u l=0.13u
MN4  QB  CLK N4  VSS sg13_lv_nmos w=0.50u l=0.13u
MN5  N4  N2  N5  VSS sg13_lv_nmos w=0.50u l=0.13u
MNR2 N5  RN  VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP5  Q   QB  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN6  Q   QB  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ENDS uts_sdffr_conv_x1
