* dulow_fill_8 -- filler, 8 site(s): rails and well/substrate ties only
.SUBCKT dulow_fill_8 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
