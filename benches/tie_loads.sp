* Dulow tie cells' load: the inputs of 16 Dulow logic cells (extracted netlists), included by
* tie_dc.sp and tie_kick.sp. Their gate and junction leakage is the tie's DC load, their input
* capacitance its node capacitance. One input of each instance is on the tie net; the other
* inputs sit on a rail (stated per instance); outputs are open. Port rstb: the flip-flops'
* RESET_B where the tie does not drive it (VDD in the benches). A flip-flop out of reset holds
* a state; here Q = 0, as after a reset: dulow/ties.py takes the operating point's initial
* guess from a solution with rstb = 0 and the tie input at 0 (tie_dc.sp, {NODESET}).
*
* Placeholders (dulow/ties.py renders them; by hand, replace them as described):
*   {PEX}                 folder of the extracted netlists (build/pex)
*   {PINS PIN=net ...}    the instance's nets in the order of the .SUBCKT line of the extracted
*                         netlist named at the end of the line (kpex orders the ports per layout)

.include {PEX}/dulow_inv_1.spice
.include {PEX}/dulow_inv_2.spice
.include {PEX}/dulow_inv_4.spice
.include {PEX}/dulow_buf_2.spice
.include {PEX}/dulow_nand2_1.spice
.include {PEX}/dulow_nand3_1.spice
.include {PEX}/dulow_nor2_1.spice
.include {PEX}/dulow_aoi21_1.spice
.include {PEX}/dulow_oai21_1.spice
.include {PEX}/dulow_mux2_1.spice
.include {PEX}/dulow_xor2_1.spice
.include {PEX}/dulow_fa_1.spice
.include {PEX}/dulow_dfrbp_1.spice

* ---- the load of dulow_tiehi: tie = 1 ------------------------------------------------------
.subckt tiehi_load tie vdd rstb
* 01 inverter input
XL01 {PINS A=tie Y=y01 VDD=vdd VSS=0} dulow_inv_1
* 02 inverter input (x2)
XL02 {PINS A=tie Y=y02 VDD=vdd VSS=0} dulow_inv_2
* 03 inverter input (x4, the largest gate)
XL03 {PINS A=tie Y=y03 VDD=vdd VSS=0} dulow_inv_4
* 04 buffer input
XL04 {PINS A=tie X=y04 VDD=vdd VSS=0} dulow_buf_2
* 05 NAND2 enable A = 1 (the NAND inverts B); B = 0
XL05 {PINS A=tie B=0 Y=y05 VDD=vdd VSS=0} dulow_nand2_1
* 06 NAND3 middle input B = 1; A = 0, C = 0
XL06 {PINS A=0 B=tie C=0 Y=y06 VDD=vdd VSS=0} dulow_nand3_1
* 07 NOR2 input A = 1 (Y forced 0); B = 0
XL07 {PINS A=tie B=0 Y=y07 VDD=vdd VSS=0} dulow_nor2_1
* 08 AOI21 A1 = 1; A2 = 0, B1 = 0
XL08 {PINS A1=tie A2=0 B1=0 Y=y08 VDD=vdd VSS=0} dulow_aoi21_1
* 09 OAI21 B1 = 1; A1 = 0, A2 = 0
XL09 {PINS A1=0 A2=0 B1=tie Y=y09 VDD=vdd VSS=0} dulow_oai21_1
* 10 MUX2 select S = 1 (A1 chosen); A0 = 0, A1 = 1
XL10 {PINS A0=0 A1=vdd S=tie X=y10 VDD=vdd VSS=0} dulow_mux2_1
* 11 MUX2 data A1 = 1, not selected: S = 0, A0 = 0
XL11 {PINS A0=0 A1=tie S=0 X=y11 VDD=vdd VSS=0} dulow_mux2_1
* 12 XOR2 A = 1 (X = !B); B = 0
XL12 {PINS A=tie B=0 X=y12 VDD=vdd VSS=0} dulow_xor2_1
* 13 full adder carry-in CI = 1; A = 0, B = 0
XL13 {PINS A=0 B=0 CI=tie CO=y13 S=z13 VDD=vdd VSS=0} dulow_fa_1
* 14 full adder A = 1; B = 1, CI = 0
XL14 {PINS A=tie B=vdd CI=0 CO=y14 S=z14 VDD=vdd VSS=0} dulow_fa_1
* 15 flip-flop reset unused: RESET_B = 1; D = 0, CLK = 0; holds Q = 0
XL15 {PINS D=0 CLK=0 RESET_B=tie Q=y15 Q_N=z15 VDD=vdd VSS=0} dulow_dfrbp_1
* 16 flip-flop D = 1 held in reset with the clock high (CLK = 1, RESET_B = 0): the master
*    input transmission gate is off with 1 on D and 0 on the master node, so it leaks
XL16 {PINS D=tie CLK=vdd RESET_B=0 Q=y16 Q_N=z16 VDD=vdd VSS=0} dulow_dfrbp_1
.ends tiehi_load

* ---- the load of dulow_tielo: tie = 0 ------------------------------------------------------
.subckt tielo_load tie vdd rstb
* 01 inverter input
XL01 {PINS A=tie Y=y01 VDD=vdd VSS=0} dulow_inv_1
* 02 inverter input (x2)
XL02 {PINS A=tie Y=y02 VDD=vdd VSS=0} dulow_inv_2
* 03 inverter input (x4, the largest gate)
XL03 {PINS A=tie Y=y03 VDD=vdd VSS=0} dulow_inv_4
* 04 buffer input
XL04 {PINS A=tie X=y04 VDD=vdd VSS=0} dulow_buf_2
* 05 NAND2 input A = 0 (Y forced 1); B = 1
XL05 {PINS A=tie B=vdd Y=y05 VDD=vdd VSS=0} dulow_nand2_1
* 06 NAND3 input C = 0; A = 1, B = 1
XL06 {PINS A=vdd B=vdd C=tie Y=y06 VDD=vdd VSS=0} dulow_nand3_1
* 07 NOR2 enable B = 0 (the NOR inverts A); A = 1
XL07 {PINS A=vdd B=tie Y=y07 VDD=vdd VSS=0} dulow_nor2_1
* 08 AOI21 B1 = 0 (Y = !(A1 & A2)); A1 = 1, A2 = 1
XL08 {PINS A1=vdd A2=vdd B1=tie Y=y08 VDD=vdd VSS=0} dulow_aoi21_1
* 09 OAI21 A2 = 0 (Y = !(A1 & B1)); A1 = 1, B1 = 1
XL09 {PINS A1=vdd A2=tie B1=vdd Y=y09 VDD=vdd VSS=0} dulow_oai21_1
* 10 MUX2 select S = 0 (A0 chosen); A0 = 1, A1 = 0
XL10 {PINS A0=vdd A1=0 S=tie X=y10 VDD=vdd VSS=0} dulow_mux2_1
* 11 MUX2 data A0 = 0, not selected: S = 1, A1 = 1
XL11 {PINS A0=tie A1=vdd S=vdd X=y11 VDD=vdd VSS=0} dulow_mux2_1
* 12 XOR2 B = 0 (X = A); A = 1
XL12 {PINS A=vdd B=tie X=y12 VDD=vdd VSS=0} dulow_xor2_1
* 13 full adder carry-in CI = 0 (the accumulator's slice 0); A = 1, B = 1
XL13 {PINS A=vdd B=vdd CI=tie CO=y13 S=z13 VDD=vdd VSS=0} dulow_fa_1
* 14 full adder B = 0; A = 0, CI = 1
XL14 {PINS A=0 B=tie CI=vdd CO=y14 S=z14 VDD=vdd VSS=0} dulow_fa_1
* 15 flip-flop D = 0 with the clock low (CLK = 0, master transparent); RESET_B = rstb;
*    holds Q = 0
XL15 {PINS D=tie CLK=0 RESET_B=rstb Q=y15 Q_N=z15 VDD=vdd VSS=0} dulow_dfrbp_1
* 16 flip-flop clock held low: CLK = 0; D = 1, RESET_B = rstb; holds Q = 0
XL16 {PINS D=vdd CLK=tie RESET_B=rstb Q=y16 Q_N=z16 VDD=vdd VSS=0} dulow_dfrbp_1
.ends tielo_load
