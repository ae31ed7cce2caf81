* dulow: cell netlists (CDL), gathered from cells/<name>/<name>.cdl by dulow.views.cdl; do not edit

* ---- dulow_aoi21_1 (cells/dulow_aoi21_1/dulow_aoi21_1.cdl)
* dulow_aoi21_1 -- Y = !((A1 & A2) | B1); provisional sizing
.SUBCKT dulow_aoi21_1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 n0 A2 VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN1 Y A1 n0 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN2 Y B1 VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 p0 A1 VDD VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP1 p0 A2 VDD VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP2 Y B1 p0 VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
.ENDS

* ---- dulow_buf_2 (cells/dulow_buf_2/dulow_buf_2.cdl)
* dulow_buf_2 -- X = A: inverter stage into a two-finger output inverter (provisional sizing)
.SUBCKT dulow_buf_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 an A VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 an A VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MN1 X an VSS VSS sg13_lv_nmos W=0.72u L=0.13u ng=2 m=1
MP1 X an VDD VDD sg13_lv_pmos W=0.72u L=0.13u ng=2 m=1
.ENDS

* ---- dulow_fa_1 (cells/dulow_fa_1/dulow_fa_1.cdl)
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
* dulow_inv_1 -- provisional sizing (sizing issue decides): long-L PMOS to weaken the PUN
.SUBCKT dulow_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
.ENDS

* ---- dulow_inv_2 (cells/dulow_inv_2/dulow_inv_2.cdl)
* dulow_inv_2 -- drive 2: two fingers per device (provisional sizing)
.SUBCKT dulow_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.72u L=0.13u ng=2 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.72u L=0.13u ng=2 m=1
.ENDS

* ---- dulow_inv_4 (cells/dulow_inv_4/dulow_inv_4.cdl)
* dulow_inv_4 -- drive 4: four fingers per device (provisional sizing)
.SUBCKT dulow_inv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=1.44u L=0.13u ng=4 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=1.44u L=0.13u ng=4 m=1
.ENDS

* ---- dulow_mux2_1 (cells/dulow_mux2_1/dulow_mux2_1.cdl)
* dulow_mux2_1 -- X = S ? A1 : A0, static CMOS: Sn = !S ; Xn = !((S & A1) | (Sn & A0)) (AOI22) ; X = !Xn
.SUBCKT dulow_mux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 sn S VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 sn S VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MN1 n1 S VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN2 xn A1 n1 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN3 n2 sn VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN4 xn A0 n2 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MP1 p1 S VDD VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP2 p1 A1 VDD VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP3 xn sn p1 VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP4 xn A0 p1 VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MN5 X xn VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP5 X xn VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
.ENDS

* ---- dulow_nand2_1 (cells/dulow_nand2_1/dulow_nand2_1.cdl)
* dulow_nand2_1 -- provisional sizing (the sizing issue decides)
.SUBCKT dulow_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 n0 A VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN1 Y B n0 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
.ENDS

* ---- dulow_nand3_1 (cells/dulow_nand3_1/dulow_nand3_1.cdl)
* dulow_nand3_1 -- provisional sizing
.SUBCKT dulow_nand3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 n0 A VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN1 n1 B n0 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN2 Y C n1 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
MP2 Y C VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
.ENDS

* ---- dulow_nor2_1 (cells/dulow_nor2_1/dulow_nor2_1.cdl)
* dulow_nor2_1 -- provisional sizing (the sizing issue decides)
.SUBCKT dulow_nor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MN1 Y B VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 p0 A VDD VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP1 Y B p0 VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
.ENDS

* ---- dulow_oai21_1 (cells/dulow_oai21_1/dulow_oai21_1.cdl)
* dulow_oai21_1 -- Y = !((A1 | A2) & B1); provisional sizing
.SUBCKT dulow_oai21_1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 n0 A1 VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN1 n0 A2 VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN2 Y B1 n0 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MP0 p0 A1 VDD VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP1 Y A2 p0 VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP2 Y B1 VDD VDD sg13_lv_pmos W=0.36u L=0.13u ng=1 m=1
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
.SUBCKT dulow_xor2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 nr A VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MN1 nr B VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP0 p0 A VDD VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP1 nr B p0 VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MN2 n1 A VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN3 X B n1 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MN4 X nr VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1 m=1
MP2 p1 A VDD VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP3 p1 B VDD VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
MP4 X nr p1 VDD sg13_lv_pmos W=0.5u L=0.13u ng=1 m=1
.ENDS
