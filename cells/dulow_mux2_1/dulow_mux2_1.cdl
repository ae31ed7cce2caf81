* dulow_mux2_1 -- X = S ? A1 : A0, static CMOS: sn = !S ; xn = !((S & A1) | (sn & A0)) (AOI22) ; X = !xn
* Sizes from dulow/sizing_choice.toml [chosen.inv] (reports/sizing.md): every logical NMOS a stack of 3 x W/L 0.15/0.13 um, every logical PMOS 1 x 0.15/1 um;
* written by `python -m dulow.sizing --cdls` (tests/test_sizing.py checks the sizes).
.SUBCKT dulow_mux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 sn S ns0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN1 ns0 S ns1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN2 ns1 S VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP0 sn S VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MN3 n1 S ns2 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN4 ns2 S ns3 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN5 ns3 S VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN6 xn A1 ns4 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN7 ns4 A1 ns5 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN8 ns5 A1 n1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN9 n2 sn ns6 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN10 ns6 sn ns7 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN11 ns7 sn VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN12 xn A0 ns8 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN13 ns8 A0 ns9 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN14 ns9 A0 n2 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP1 p1 S VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP2 p1 A1 VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP3 xn sn p1 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP4 xn A0 p1 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MN15 X xn ns10 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN16 ns10 xn ns11 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN17 ns11 xn VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP5 X xn VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
.ENDS
