* dulow_xor2_1 -- X = A ^ B: NOR2 into an AOI21 (X = !((A & B) | nor(A,B))), static CMOS
* Sizes from dulow/sizing_choice.toml [chosen.inv] (reports/sizing.md): every logical NMOS a stack of 3 x W/L 0.15/0.13 um, every logical PMOS 1 x 0.15/1 um;
* written by `python -m dulow.sizing --cdls` (tests/test_sizing.py checks the sizes).
.SUBCKT dulow_xor2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 nr A ns0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN1 ns0 A ns1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN2 ns1 A VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN3 nr B ns2 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN4 ns2 B ns3 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN5 ns3 B VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP0 p0 A VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP1 nr B p0 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MN6 n1 A ns4 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN7 ns4 A ns5 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN8 ns5 A VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN9 X B ns6 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN10 ns6 B ns7 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN11 ns7 B n1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN12 X nr ns8 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN13 ns8 nr ns9 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN14 ns9 nr VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP2 p1 A VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP3 p1 B VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP4 X nr p1 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
.ENDS
