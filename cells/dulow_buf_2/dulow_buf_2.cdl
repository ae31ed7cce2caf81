* dulow_buf_2 -- X = A: a dulow_inv_1 stage into a drive-2 stage (two fingers)
* Sizes from dulow/sizing_choice.toml [chosen.inv] (reports/sizing.md): every logical NMOS a stack of 3 x W/L 0.15/0.13 um, every logical PMOS 1 x 0.15/1 um;
* written by `python -m dulow.sizing --cdls` (tests/test_sizing.py checks the sizes).
.SUBCKT dulow_buf_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 an A ns0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN1 ns0 A ns1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN2 ns1 A VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP0 an A VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MN3 X an ns2 VSS sg13_lv_nmos W=0.3u L=0.13u ng=2 m=1
MN4 ns2 an ns3 VSS sg13_lv_nmos W=0.3u L=0.13u ng=2 m=1
MN5 ns3 an VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=2 m=1
MP1 X an VDD VDD sg13_lv_pmos W=0.3u L=1u ng=2 m=1
.ENDS
