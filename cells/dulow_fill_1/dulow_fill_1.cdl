* dulow_fill_1 -- filler, 1 site(s): rails and well/substrate ties only
.SUBCKT dulow_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
