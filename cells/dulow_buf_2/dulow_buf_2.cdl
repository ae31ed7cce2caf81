* dulow_buf_2 -- X = A: inverter stage into a two-finger output inverter (provisional sizing)
.SUBCKT dulow_buf_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 an A VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 an A VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MN1 X an VSS VSS sg13_lv_nmos W=0.72u L=0.13u ng=2 m=1
MP1 X an VDD VDD sg13_lv_pmos W=0.72u L=0.13u ng=2 m=1
.ENDS
