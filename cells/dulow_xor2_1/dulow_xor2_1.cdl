* dulow_xor2_1 -- X = A ^ B: NOR2 into an AOI21 (X = !((A & B) | nor(A,B))), static CMOS
.SUBCKT dulow_xor2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 nr A VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MN1 nr B VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 p0 A VDD VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP1 nr B p0 VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MN2 n1 A VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN3 X B n1 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN4 X nr VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP2 p1 A VDD VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP3 p1 B VDD VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP4 X nr p1 VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
.ENDS
