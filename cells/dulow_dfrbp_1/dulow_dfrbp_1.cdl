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
