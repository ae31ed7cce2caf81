* dulow_fa_1 -- 28-transistor mirror adder: con = !maj(A,B,CI), sn = !(A^B^CI) from con; outputs inverted: CO = !con, S = !sn
* Sizes from dulow/sizing_choice.toml [chosen.inv] (reports/sizing.md): W/L 0.15/0.13 um per NMOS, 0.15/1 um per PMOS; stacks by the rule 'uniform' ([chosen.fa]): every logical device the chosen stack, as in the gates (s = 3 NMOS, 1 PMOS);
* written by `python -m dulow.sizing --cdls` (tests/test_sizing.py checks the sizes).
.SUBCKT dulow_fa_1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MN0 n1 A ns0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN1 ns0 A ns1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN2 ns1 A VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN3 n1 B ns2 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN4 ns2 B ns3 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN5 ns3 B VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN6 con CI ns4 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN7 ns4 CI ns5 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN8 ns5 CI n1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN9 n2 A ns6 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN10 ns6 A ns7 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN11 ns7 A VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN12 con B ns8 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN13 ns8 B ns9 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN14 ns9 B n2 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP1 p1 B VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP2 con CI p1 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP3 p2 A VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP4 con B p2 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MN15 n3 A ns10 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN16 ns10 A ns11 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN17 ns11 A VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN18 n3 B ns12 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN19 ns12 B ns13 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN20 ns13 B VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN21 n3 CI ns14 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN22 ns14 CI ns15 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN23 ns15 CI VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN24 sn con ns16 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN25 ns16 con ns17 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN26 ns17 con n3 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN27 n4 A ns18 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN28 ns18 A ns19 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN29 ns19 A VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN30 n5 B ns20 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN31 ns20 B ns21 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN32 ns21 B n4 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN33 sn CI ns22 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN34 ns22 CI ns23 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN35 ns23 CI n5 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP5 p3 A VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP6 p3 B VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP7 p3 CI VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP8 sn con p3 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP9 p4 A VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP10 p5 B p4 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP11 sn CI p5 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MN36 CO con ns24 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN37 ns24 con ns25 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN38 ns25 con VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP12 CO con VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MN39 S sn ns26 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN40 ns26 sn ns27 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN41 ns27 sn VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP13 S sn VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
.ENDS
