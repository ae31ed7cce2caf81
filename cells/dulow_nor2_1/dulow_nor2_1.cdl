* dulow_nor2_1 -- Y = !(A | B)
* Sizes from dulow/sizing_choice.toml [chosen.nor2] (reports/sizing.md): every logical NMOS a stack of 3 x W/L 0.15/0.13 um, every logical PMOS 1 x 0.15/1 um;
* written by `python -m dulow.sizing --cdls` (tests/test_sizing.py checks the sizes).
.SUBCKT dulow_nor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A ns0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN1 ns0 A ns1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN2 ns1 A VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN3 Y B ns2 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN4 ns2 B ns3 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN5 ns3 B VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP0 Y A p0 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP1 p0 B VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
.ENDS
