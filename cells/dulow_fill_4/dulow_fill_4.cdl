* dulow_fill_4 -- filler, 4 site(s): rails and well/substrate ties only
.SUBCKT dulow_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
