* dulow_nor2_1 -- provisional sizing (the sizing issue decides)
.SUBCKT dulow_nor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MN1 Y B VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 p0 A VDD VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP1 Y B p0 VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
.ENDS
