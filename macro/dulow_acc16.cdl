* dulow_acc16: LVS schematic written by dulow.tile from the gate-level netlist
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
.SUBCKT dulow_acc16 clk rst_n x[0] x[1] x[2] x[3] x[4] x[5] x[6] x[7] x[8] x[9] x[10] x[11] x[12] x[13] x[14] x[15] sum[0] sum[1] sum[2] sum[3] sum[4] sum[5] sum[6] sum[7] sum[8] sum[9] sum[10] sum[11] sum[12] sum[13] sum[14] sum[15] VDD VSS
Xclkbuf_0 clk clk_g0 VDD VSS dulow_buf_2
Xrstbuf_0 rst_n rst_g0 VDD VSS dulow_buf_2
Xclkbuf_1 clk clk_g1 VDD VSS dulow_buf_2
Xrstbuf_1 rst_n rst_g1 VDD VSS dulow_buf_2
Xclkbuf_2 clk clk_g2 VDD VSS dulow_buf_2
Xrstbuf_2 rst_n rst_g2 VDD VSS dulow_buf_2
Xclkbuf_3 clk clk_g3 VDD VSS dulow_buf_2
Xrstbuf_3 rst_n rst_g3 VDD VSS dulow_buf_2
Xs0_fa sum[0] x[0] VSS c1 d0 VDD VSS dulow_fa_1
Xs0_ff d0 clk_g0 rst_g0 sum[0] nc_s0_ff_Q_N VDD VSS dulow_dfrbp_1
Xs1_fa sum[1] x[1] c1 c2 d1 VDD VSS dulow_fa_1
Xs1_ff d1 clk_g0 rst_g0 sum[1] nc_s1_ff_Q_N VDD VSS dulow_dfrbp_1
Xs2_fa sum[2] x[2] c2 c3 d2 VDD VSS dulow_fa_1
Xs2_ff d2 clk_g0 rst_g0 sum[2] nc_s2_ff_Q_N VDD VSS dulow_dfrbp_1
Xs3_fa sum[3] x[3] c3 c4 d3 VDD VSS dulow_fa_1
Xs3_ff d3 clk_g0 rst_g0 sum[3] nc_s3_ff_Q_N VDD VSS dulow_dfrbp_1
Xs4_fa sum[4] x[4] c4 c5 d4 VDD VSS dulow_fa_1
Xs4_ff d4 clk_g1 rst_g1 sum[4] nc_s4_ff_Q_N VDD VSS dulow_dfrbp_1
Xs5_fa sum[5] x[5] c5 c6 d5 VDD VSS dulow_fa_1
Xs5_ff d5 clk_g1 rst_g1 sum[5] nc_s5_ff_Q_N VDD VSS dulow_dfrbp_1
Xs6_fa sum[6] x[6] c6 c7 d6 VDD VSS dulow_fa_1
Xs6_ff d6 clk_g1 rst_g1 sum[6] nc_s6_ff_Q_N VDD VSS dulow_dfrbp_1
Xs7_fa sum[7] x[7] c7 c8 d7 VDD VSS dulow_fa_1
Xs7_ff d7 clk_g1 rst_g1 sum[7] nc_s7_ff_Q_N VDD VSS dulow_dfrbp_1
Xs8_fa sum[8] x[8] c8 c9 d8 VDD VSS dulow_fa_1
Xs8_ff d8 clk_g2 rst_g2 sum[8] nc_s8_ff_Q_N VDD VSS dulow_dfrbp_1
Xs9_fa sum[9] x[9] c9 c10 d9 VDD VSS dulow_fa_1
Xs9_ff d9 clk_g2 rst_g2 sum[9] nc_s9_ff_Q_N VDD VSS dulow_dfrbp_1
Xs10_fa sum[10] x[10] c10 c11 d10 VDD VSS dulow_fa_1
Xs10_ff d10 clk_g2 rst_g2 sum[10] nc_s10_ff_Q_N VDD VSS dulow_dfrbp_1
Xs11_fa sum[11] x[11] c11 c12 d11 VDD VSS dulow_fa_1
Xs11_ff d11 clk_g2 rst_g2 sum[11] nc_s11_ff_Q_N VDD VSS dulow_dfrbp_1
Xs12_fa sum[12] x[12] c12 c13 d12 VDD VSS dulow_fa_1
Xs12_ff d12 clk_g3 rst_g3 sum[12] nc_s12_ff_Q_N VDD VSS dulow_dfrbp_1
Xs13_fa sum[13] x[13] c13 c14 d13 VDD VSS dulow_fa_1
Xs13_ff d13 clk_g3 rst_g3 sum[13] nc_s13_ff_Q_N VDD VSS dulow_dfrbp_1
Xs14_fa sum[14] x[14] c14 c15 d14 VDD VSS dulow_fa_1
Xs14_ff d14 clk_g3 rst_g3 sum[14] nc_s14_ff_Q_N VDD VSS dulow_dfrbp_1
Xs15_fa sum[15] x[15] c15 nc_s15_fa_CO d15 VDD VSS dulow_fa_1
Xs15_ff d15 clk_g3 rst_g3 sum[15] nc_s15_ff_Q_N VDD VSS dulow_dfrbp_1
.ENDS
