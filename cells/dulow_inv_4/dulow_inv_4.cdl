* dulow_inv_4 -- drive 4: four fingers per device (provisional sizing)
.SUBCKT dulow_inv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=1.44u L=0.13u ng=4 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=1.44u L=0.13u ng=4 m=1
.ENDS
