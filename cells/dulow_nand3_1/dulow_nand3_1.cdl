* dulow_nand3_1 -- provisional sizing
.SUBCKT dulow_nand3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 n0 A VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN1 n1 B n0 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN2 Y C n1 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MP2 Y C VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
.ENDS
