* dulow_inv_1 -- provisional sizing (sizing issue decides): long-L PMOS to weaken the PUN
.SUBCKT dulow_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
.ENDS
