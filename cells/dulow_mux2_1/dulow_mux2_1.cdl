* dulow_mux2_1 -- X = S ? A1 : A0, static CMOS: Sn = !S ; Xn = !((S & A1) | (Sn & A0)) (AOI22) ; X = !Xn
.SUBCKT dulow_mux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 sn S VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 sn S VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MN1 n1 S VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN2 xn A1 n1 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN3 n2 sn VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN4 xn A0 n2 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MP1 p1 S VDD VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP2 p1 A1 VDD VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP3 xn sn p1 VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP4 xn A0 p1 VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MN5 X xn VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP5 X xn VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
.ENDS
