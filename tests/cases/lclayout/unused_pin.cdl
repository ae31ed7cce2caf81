* an inverter with a pin B that no device uses: lclayout draws it, but B gets no pin
.SUBCKT dulow_unused_pin A B Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
.ENDS
