* dulow_inv_2 -- drive 2: two fingers per device (provisional sizing)
.SUBCKT dulow_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.72u L=0.13u ng=2 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.72u L=0.13u ng=2 m=1
.ENDS
