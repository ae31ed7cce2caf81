* dulow_tielo -- L_LO held at VSS through an NMOS whose gate a diode-connected PMOS holds high
.SUBCKT dulow_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO net1 VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 net1 net1 VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
.ENDS
