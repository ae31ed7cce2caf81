* dulow_oai21_1 -- Y = !((A1 | A2) & B1)
* Sizes from dulow/sizing_choice.toml [chosen.oai21] (reports/sizing.md): every logical NMOS a stack of 3 x W/L 0.15/0.13 um, every logical PMOS 1 x 0.15/1 um;
* written by `python -m dulow.sizing --cdls` (tests/test_sizing.py checks the sizes).
.SUBCKT dulow_oai21_1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y A1 ns0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN1 ns0 A1 ns1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN2 ns1 A1 n0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN3 Y A2 ns2 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN4 ns2 A2 ns3 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN5 ns3 A2 n0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN6 n0 B1 ns4 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN7 ns4 B1 ns5 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN8 ns5 B1 VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP0 Y A1 p0 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP1 p0 A2 VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP2 Y B1 VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
.ENDS
