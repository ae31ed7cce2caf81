* dulow_fa_1 -- 28-transistor mirror adder: con = !maj(A,B,CI), sn = !(A^B^CI) from con,
* outputs inverted: CO = !con, S = !sn. Provisional sizing.
.SUBCKT dulow_fa_1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
* carry: con = !((A&B) | (CI&(A|B)))
MN0 n1 A VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MN1 n1 B VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MN2 con CI n1 VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MN3 n2 A VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MN4 con B n2 VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MP1 p1 B VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MP2 con CI p1 VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MP3 p2 A VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MP4 con B p2 VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
* sum: sn = !((A&B&CI) | (con&(A|B|CI)))
MN5 n3 A VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MN6 n3 B VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MN7 n3 CI VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MN8 sn con n3 VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MN9 n4 A VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MN10 n5 B n4 VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MN11 sn CI n5 VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP5 p3 A VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MP6 p3 B VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MP7 p3 CI VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MP8 sn con p3 VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MP9 p4 A VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MP10 p5 B p4 VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MP11 sn CI p5 VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
* output inverters
MN12 CO con VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP12 CO con VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MN13 S sn VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP13 S sn VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
.ENDS
