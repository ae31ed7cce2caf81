* dulow: cell netlists (CDL), gathered from cells/<name>/<name>.cdl by dulow.views.cdl; do not edit

* ---- dulow_aoi21_1 (cells/dulow_aoi21_1/dulow_aoi21_1.cdl)
* dulow_aoi21_1 -- Y = !((A1 & A2) | B1)
* Sizes from dulow/sizing_choice.toml [chosen.aoi21] (reports/sizing.md): every logical NMOS a stack of 3 x W/L 0.15/0.13 um, every logical PMOS 1 x 0.15/1 um;
* written by `python -m dulow.sizing --cdls` (tests/test_sizing.py checks the sizes).
.SUBCKT dulow_aoi21_1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y A1 ns0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN1 ns0 A1 ns1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN2 ns1 A1 n0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN3 n0 A2 ns2 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN4 ns2 A2 ns3 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN5 ns3 A2 VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN6 Y B1 ns4 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN7 ns4 B1 ns5 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN8 ns5 B1 VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP0 Y A1 p0 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP1 Y A2 p0 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP2 p0 B1 VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
.ENDS

* ---- dulow_buf_2 (cells/dulow_buf_2/dulow_buf_2.cdl)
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

* ---- dulow_dfrbp_1 (cells/dulow_dfrbp_1/dulow_dfrbp_1.cdl)
* dulow_dfrbp_1 -- transmission-gate master-slave flip-flop, rising-edge, asynchronous
* active-low reset. Master: TG (open while CLK=0) into M; MB = NAND(M, RESET_B); clocked
* inverter feedback MB->M (active while CLK=1). Slave: TG MB->S (open while CLK=1);
* SQ = !S; clocked NAND(SQ, RESET_B) feedback ->S (active while CLK=0). Reset forces MB=1, S=1.
* Q = !S, Q_N = !SQ. Stacked pull-downs reinforced (wider) for subthreshold balance.
* Sizing (all three flip-flops alike): every PMOS L=0.5 um (5x less leakage than L=0.13 at ~15 %
* less Ion, reports/devices.md sec. 2, which also balances P with N at equal W); NMOS L=0.13 um.
.SUBCKT dulow_dfrbp_1 D CLK RESET_B Q Q_N VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
* clock inverters: CN = !CLK, CP = CLK
MPC0 CN CLK VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNC0 CN CLK VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
MPC1 CP CN VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNC1 CP CN VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
* master input TG, open while CLK=0
MNT0 M CN D VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
MPT0 M CP D VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
* MB = NAND(M, RESET_B)
MPA0 MB M VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MPA1 MB RESET_B VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNA0 MB M NA VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
MNA1 NA RESET_B VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
* master feedback: clocked inverter MB -> M, active while CLK=1
MPF0 NF MB VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MPF1 M CN NF VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNF1 M CP NG VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
MNF0 NG MB VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
* slave input TG, open while CLK=1
MNT1 S CP MB VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
MPT1 S CN MB VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
* SQ = !S
MPB0 SQ S VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNB0 SQ S VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
* slave feedback: clocked NAND(SQ, RESET_B) -> S, active while CLK=0
MPG0 NH SQ VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MPG1 NH RESET_B VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MPG2 S CP NH VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNG2 S CN NJ VSS sg13_lv_nmos W=0.72u L=0.13u ng=2
MNG0 NJ SQ NK VSS sg13_lv_nmos W=0.72u L=0.13u ng=2
MNG1 NK RESET_B VSS VSS sg13_lv_nmos W=0.72u L=0.13u ng=2
* output inverters
MPO0 Q S VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNO0 Q S VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
MPO1 Q_N SQ VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNO1 Q_N SQ VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
.ENDS

* ---- dulow_fa_1 (cells/dulow_fa_1/dulow_fa_1.cdl)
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

* ---- dulow_fill_1 (cells/dulow_fill_1/dulow_fill_1.cdl)
* dulow_fill_1 -- filler, 1 site(s): rails and well/substrate ties only
.SUBCKT dulow_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* ---- dulow_fill_2 (cells/dulow_fill_2/dulow_fill_2.cdl)
* dulow_fill_2 -- filler, 2 site(s): rails and well/substrate ties only
.SUBCKT dulow_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* ---- dulow_fill_4 (cells/dulow_fill_4/dulow_fill_4.cdl)
* dulow_fill_4 -- filler, 4 site(s): rails and well/substrate ties only
.SUBCKT dulow_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* ---- dulow_fill_8 (cells/dulow_fill_8/dulow_fill_8.cdl)
* dulow_fill_8 -- filler, 8 site(s): rails and well/substrate ties only
.SUBCKT dulow_fill_8 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* ---- dulow_inv_1 (cells/dulow_inv_1/dulow_inv_1.cdl)
* dulow_inv_1 -- Y = !A
* Sizes from dulow/sizing_choice.toml [chosen.inv] (reports/sizing.md): every logical NMOS a stack of 3 x W/L 0.15/0.13 um, every logical PMOS 1 x 0.15/1 um;
* written by `python -m dulow.sizing --cdls` (tests/test_sizing.py checks the sizes).
.SUBCKT dulow_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A ns0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN1 ns0 A ns1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN2 ns1 A VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
.ENDS

* ---- dulow_inv_2 (cells/dulow_inv_2/dulow_inv_2.cdl)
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

* ---- dulow_inv_4 (cells/dulow_inv_4/dulow_inv_4.cdl)
* dulow_inv_4 -- Y = !A, drive 4: four times the fingers of dulow_inv_1
* Sizes from dulow/sizing_choice.toml [chosen.inv] (reports/sizing.md): every logical NMOS a stack of 3 x W/L 0.15/0.13 um, every logical PMOS 1 x 0.15/1 um;
* written by `python -m dulow.sizing --cdls` (tests/test_sizing.py checks the sizes).
.SUBCKT dulow_inv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A ns0 VSS sg13_lv_nmos W=0.6u L=0.13u ng=4 m=1
MN1 ns0 A ns1 VSS sg13_lv_nmos W=0.6u L=0.13u ng=4 m=1
MN2 ns1 A VSS VSS sg13_lv_nmos W=0.6u L=0.13u ng=4 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.6u L=1u ng=4 m=1
.ENDS

* ---- dulow_mux2_1 (cells/dulow_mux2_1/dulow_mux2_1.cdl)
* dulow_mux2_1 -- X = S ? A1 : A0, static CMOS: sn = !S ; xn = !((S & A1) | (sn & A0)) (AOI22) ; X = !xn
* Sizes from dulow/sizing_choice.toml [chosen.inv] (reports/sizing.md): every logical NMOS a stack of 3 x W/L 0.15/0.13 um, every logical PMOS 1 x 0.15/1 um;
* written by `python -m dulow.sizing --cdls` (tests/test_sizing.py checks the sizes).
.SUBCKT dulow_mux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 sn S ns0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN1 ns0 S ns1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN2 ns1 S VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP0 sn S VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MN3 n1 S ns2 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN4 ns2 S ns3 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN5 ns3 S VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN6 xn A1 ns4 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN7 ns4 A1 ns5 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN8 ns5 A1 n1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN9 n2 sn ns6 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN10 ns6 sn ns7 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN11 ns7 sn VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN12 xn A0 ns8 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN13 ns8 A0 ns9 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN14 ns9 A0 n2 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP1 p1 S VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP2 p1 A1 VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP3 xn sn p1 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP4 xn A0 p1 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MN15 X xn ns10 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN16 ns10 xn ns11 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN17 ns11 xn VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP5 X xn VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
.ENDS

* ---- dulow_nand2_1 (cells/dulow_nand2_1/dulow_nand2_1.cdl)
* dulow_nand2_1 -- Y = !(A & B)
* Sizes from dulow/sizing_choice.toml [chosen.nand2] (reports/sizing.md): every logical NMOS a stack of 3 x W/L 0.15/0.13 um, every logical PMOS 1 x 0.15/1 um;
* written by `python -m dulow.sizing --cdls` (tests/test_sizing.py checks the sizes).
.SUBCKT dulow_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A ns0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN1 ns0 A ns1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN2 ns1 A n0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN3 n0 B ns2 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN4 ns2 B ns3 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN5 ns3 B VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
.ENDS

* ---- dulow_nand3_1 (cells/dulow_nand3_1/dulow_nand3_1.cdl)
* dulow_nand3_1 -- Y = !(A & B & C)
* Sizes from dulow/sizing_choice.toml [chosen.nand3] (reports/sizing.md): every logical NMOS a stack of 3 x W/L 0.15/0.13 um, every logical PMOS 1 x 0.15/1 um;
* written by `python -m dulow.sizing --cdls` (tests/test_sizing.py checks the sizes).
.SUBCKT dulow_nand3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 Y A ns0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN1 ns0 A ns1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN2 ns1 A n0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN3 n0 B ns2 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN4 ns2 B ns3 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN5 ns3 B n1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN6 n1 C ns4 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN7 ns4 C ns5 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN8 ns5 C VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP2 Y C VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
.ENDS

* ---- dulow_nor2_1 (cells/dulow_nor2_1/dulow_nor2_1.cdl)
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

* ---- dulow_oai21_1 (cells/dulow_oai21_1/dulow_oai21_1.cdl)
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

* ---- dulow_tiehi (cells/dulow_tiehi/dulow_tiehi.cdl)
* dulow_tiehi -- L_HI held at VDD through a PMOS whose gate a diode-connected NMOS holds low
.SUBCKT dulow_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 net1 net1 VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 L_HI net1 VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
.ENDS

* ---- dulow_tielo (cells/dulow_tielo/dulow_tielo.cdl)
* dulow_tielo -- L_LO held at VSS through an NMOS whose gate a diode-connected PMOS holds high
.SUBCKT dulow_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO net1 VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 net1 net1 VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
.ENDS

* ---- dulow_xor2_1 (cells/dulow_xor2_1/dulow_xor2_1.cdl)
* dulow_xor2_1 -- X = A ^ B: NOR2 into an AOI21 (X = !((A & B) | nor(A,B))), static CMOS
* Sizes from dulow/sizing_choice.toml [chosen.inv] (reports/sizing.md): every logical NMOS a stack of 3 x W/L 0.15/0.13 um, every logical PMOS 1 x 0.15/1 um;
* written by `python -m dulow.sizing --cdls` (tests/test_sizing.py checks the sizes).
.SUBCKT dulow_xor2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 nr A ns0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN1 ns0 A ns1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN2 ns1 A VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN3 nr B ns2 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN4 ns2 B ns3 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN5 ns3 B VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP0 p0 A VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP1 nr B p0 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MN6 n1 A ns4 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN7 ns4 A ns5 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN8 ns5 A VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN9 X B ns6 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN10 ns6 B ns7 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN11 ns7 B n1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN12 X nr ns8 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN13 ns8 nr ns9 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN14 ns9 nr VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MP2 p1 A VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP3 p1 B VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
MP4 X nr p1 VDD sg13_lv_pmos W=0.15u L=1u ng=1 m=1
.ENDS
