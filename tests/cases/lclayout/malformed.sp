* lclayout input with a truncated MOS line (line 4): lclayout's reader must reject it
.SUBCKT dulow_bad A Y VDD VSS
MN0 Y A VSS VSS nmos W=0.36u L=0.13u
MP0 Y A VDD
.ENDS
