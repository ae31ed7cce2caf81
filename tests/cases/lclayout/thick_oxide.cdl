* a thick-oxide device: not for lclayout (no ThickGateOx in its technology)
.SUBCKT dulow_hv_inv A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos W=0.36u L=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos W=0.36u L=0.45u ng=1 m=1
.ENDS
