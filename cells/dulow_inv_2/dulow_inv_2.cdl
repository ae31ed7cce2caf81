* dulow_inv_2 -- Y = !A, drive 2: twice the fingers of dulow_inv_1
* Sizes from dulow/sizing_choice.toml [chosen.inv] (reports/sizing.md): every logical NMOS a stack of 3 x W/L 0.15/0.13 um, every logical PMOS 1 x 0.15/1 um;
* written by `python -m dulow.sizing --cdls` (tests/test_sizing.py checks the sizes).
.SUBCKT dulow_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A ns0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=2 m=1
MN1 ns0 A ns1 VSS sg13_lv_nmos W=0.3u L=0.13u ng=2 m=1
MN2 ns1 A VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=2 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.3u L=1u ng=2 m=1
.ENDS
