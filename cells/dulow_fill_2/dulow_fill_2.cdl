* dulow_fill_2 -- filler, 2 site(s): rails and well/substrate ties only
.SUBCKT dulow_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
