* uts_dff_conv_x1 -- conventional TSPC positive-edge D flip-flop, drive x1.  Schematic written apart from the layout.
* Yuan-Svensson 9-transistor TSPC flop plus a static output inverter.
* Stage 1 (p-stage): N1 = !D while CLK=0, floats (holds) while CLK=1.
* Stage 2 (precharged n-stage): N2 precharged high while CLK=0; at the rising edge
*   N2 discharges if N1=1 (D=0), else stays high.
* Stage 3 (n-latch): QB = !N2 while CLK=1, held while CLK=0.  Q = !QB.
* Stage 2 is sized wide so N2 falls before the stage-3 stack can pull QB far down
* (the classic TSPC glitch when D=0 at the edge).
.SUBCKT uts_dff_conv_x1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MP1  P1  D   VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MP2  N1  CLK P1  VDD sg13_lv_pmos w=0.78u l=0.13u
MN1  N1  D   VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP3  N2  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN2  N2  N1  N3  VSS sg13_lv_nmos w=0.80u l=0.13u
MN3  N3  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP4  QB  N2  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN4  QB  CLK N4  VSS sg13_lv_nmos w=0.40u l=0.13u
MN5  N4  N2  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP5  Q   QB  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN6  Q   QB  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ENDS uts_dff_conv_x1
