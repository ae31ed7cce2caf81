* dulow_tiehi -- L_HI held at VDD through a PMOS whose gate a diode-connected NMOS holds low
.SUBCKT dulow_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 net1 net1 VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 L_HI net1 VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
.ENDS
