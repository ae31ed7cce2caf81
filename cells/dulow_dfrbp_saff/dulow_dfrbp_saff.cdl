* dulow_dfrbp_saff -- PMOS-input sense-amplifier flip-flop (SAFF-PMOS, ref. 000 Sec. V / Fig. 7f)
* with a static NOR-type output latch and asynchronous active-low reset. Rising-edge triggered.
* Sense stage: PMOS tail (on when CLK=1) feeds a PMOS input pair; outputs S/R are discharged
* to 0 while CLK=0 and one of them rises on the rising edge (S when D=1, R when D=0).
* A weak always-on PMOS (W=0.3 L=2.0) between the pair drains keeps S/R static if D changes
* while CLK=1; it must stay much weaker than the input pair (at L=0.26 it flipped the ff corner).
* It was W=0.15 L=1.0: same W/L (same weakness), widened so that the layout generator can
* contact its diffusion (a finger needs Cont + 2 Cnt.c = 0.30 um); measured with
* dulow.flipflops.capture at tt/ss/ff/sf/fs, 0.28 V: every corner still captures and resets,
* clock-to-Q within 1 % of the W=0.15 device at tt/ss/sf/fs (ff 414 vs 446 ns for Q rising).
* Output latch (no contention): QI = NOR(R, QNI); QNI = !((S | QI) & RESET_B) (RESET_B=0 forces QNI=1, QI=0).
* Q = !QNI, Q_N = !QI (output inverters isolate the latch from the load).
* Reset also forces the sense stage to R=1, S=0 (MPK0, with R's pull-downs cut by MNK0), so a
* release while CLK=1 keeps Q=0 until the next rising edge.
* Sizing (all three flip-flops alike): every PMOS L=0.5 um (5x less leakage than L=0.13 at ~15 %
* less Ion, reports/devices.md sec. 2, which also balances P with N at equal W); NMOS L=0.13 um.
.SUBCKT dulow_dfrbp_saff D CLK RESET_B Q Q_N VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
* clock and data inverters
MPC0 CN CLK VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNC0 CN CLK VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
MPD0 DB D VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MND0 DB D VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
* sense amplifier: tail, PMOS input pair, cross-coupled pair, discharge, leak-short
MPT0 T CN VDD VDD sg13_lv_pmos W=0.5u L=0.5u ng=1
MPI0 XS DB T VDD sg13_lv_pmos W=0.5u L=0.5u ng=1
MPI1 XR D T VDD sg13_lv_pmos W=0.5u L=0.5u ng=1
MPL0 S R XS VDD sg13_lv_pmos W=0.5u L=0.5u ng=1
MPL1 R S XR VDD sg13_lv_pmos W=0.5u L=0.5u ng=1
MNL0 S R VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
MNL1 R S NK VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
MNP0 S CN VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
MNP1 R CN NK VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
* reset: R pulled to 1 (the sense stage is put in its D=0 state) with its pull-downs cut, so
* the stage stays resolved to R after RESET_B rises while CLK is high (no contention)
MNK0 NK RESET_B VSS VSS sg13_lv_nmos W=0.72u L=0.13u ng=2
MPK0 R RESET_B VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MPS0 XS VSS XR VDD sg13_lv_pmos W=0.3u L=2.0u ng=1
* output latch: QI = NOR(R, QNI)
MPA0 NA R VDD VDD sg13_lv_pmos W=0.5u L=0.5u ng=1
MPA1 QI QNI NA VDD sg13_lv_pmos W=0.5u L=0.5u ng=1
MNA0 QI R VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
MNA1 QI QNI VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
* QNI = !((S | QI) & RESET_B)
MPB0 NB S VDD VDD sg13_lv_pmos W=0.5u L=0.5u ng=1
MPB1 QNI QI NB VDD sg13_lv_pmos W=0.5u L=0.5u ng=1
MPB2 QNI RESET_B VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNB0 QNI RESET_B NC VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
MNB1 NC S VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
MNB2 NC QI VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
* output inverters
MPO0 Q QNI VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNO0 Q QNI VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
MPO1 Q_N QI VDD VDD sg13_lv_pmos W=0.36u L=0.5u ng=1
MNO1 Q_N QI VSS VSS sg13_lv_nmos W=0.36u L=0.13u ng=1
.ENDS
