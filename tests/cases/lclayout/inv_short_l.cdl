* an inverter with L that fits lclayout's 0.72 um gate pitch (the library's dulow_inv_1 has a
* 1.5 um PMOS, which lclayout cannot draw: test_sized_inverter_is_refused)
.SUBCKT dulow_inv_lcl A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
.ENDS
