* dulow_dfrbp_1 -- contention-less flip-flop (after ref. 001 Sec. 3.1: no signal contention
* at the data feedback point). Every storage node is written by clocked (tri-state) gates only:
* the input gate and the feedback gate of each latch are enabled on opposite clock phases, so a
* latch is never written by a pass gate fighting a feedback gate (no ratioed write). During
* clock skew only the PMOS halves (CN=CP=0) or only the NMOS halves (CN=CP=1) are on, which
* never fight each other. Rising-edge triggered, asynchronous active-low reset:
* RESET_B=0 pulls MB and SB to 1 (PMOS) and cuts every pull-down of MB and SB (shared NMOS).
* Master: MB = !D (CLK=0) / !M (CLK=1), M = !MB.  Slave: SB = !M (CLK=1) / !Q (CLK=0), Q = !SB.
* Q_N = !Q.
* Sizing (all three flip-flops alike): every PMOS L=0.5 um (5x less leakage than L=0.13 at ~15 %
* less Ion, reports/devices.md sec. 2, which also balances P with N at equal W); NMOS L=0.13 um.
.SUBCKT dulow_dfrbp_1 D CLK RESET_B Q Q_N VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
* clock inverters: CN = !CLK, CP = CLK
MPC0 CN CLK VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNC0 CN CLK VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
MPC1 CP CN VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNC1 CP CN VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
* master input clocked inverter D -> MB, enabled while CLK=0
MPM0 PA D VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MPM1 MB CP PA VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNM1 MB CN NA VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
MNM0 NA D NR VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
* master feedback clocked inverter M -> MB, enabled while CLK=1
MPM2 PB M VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MPM3 MB CN PB VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNM3 MB CP NB VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
MNM2 NB M NR VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
* master reset: shared pull-down cut, pull-up of MB
MNR0 NR RESET_B VSS VSS sg13_lv_nmos W=0.72u L=0.13u ng=2
MPR0 MB RESET_B VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
* M = !MB
MPI0 M MB VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNI0 M MB VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
* slave input clocked inverter M -> SB, enabled while CLK=1
MPS0 PC M VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MPS1 SB CN PC VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNS1 SB CP NC VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
MNS0 NC M NS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
* slave feedback clocked inverter Q -> SB, enabled while CLK=0
MPS2 PD Q VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MPS3 SB CP PD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNS3 SB CN ND VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
MNS2 ND Q NS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
* slave reset
MNR1 NS RESET_B VSS VSS sg13_lv_nmos W=0.72u L=0.13u ng=2
MPR1 SB RESET_B VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
* Q = !SB, Q_N = !Q
MPO0 Q SB VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNO0 Q SB VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
MPO1 Q_N Q VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNO1 Q_N Q VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
.ENDS
