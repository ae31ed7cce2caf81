# Post-layout proof

Extracted netlists (klayout-pex 2.5D, `build/pex/`) simulated in ngspice at VDD = 0.30 V, every input combination (flip-flops: reset, capture 0/1, hold), inputs through dulow_inv_1, outputs loaded by four dulow_inv_1, each vector held 200 us, 25 C (a deck that stops with "Timestep too small" is run again with `.option method=gear`); settled outputs compared with the Verilog model in Icarus. Delay difference: mean over measured arcs of (extracted - schematic) / schematic.

| cell | tt | ss | extracted cap per net (fF) | delay diff tt | ss |
|---|---|---|---|---:|---:|
| dulow_aoi21_1 | pass | pass | A1 1.02, A2 0.92, B1 0.88, Y 1.30, n_1 0.52, n_2 0.00, n_3 0.01, n_4 0.01, n_5 0.01, n_6 0.00, n_7 0.01, n_8 0.01 | +21.9 % | +47.6 % |
| dulow_buf_2 | pass | pass | A 0.99, X 0.45, n_1 2.66, n_2 0.01, n_3 0.01, n_4 0.71, n_5 0.96 | +67.3 % | +111.4 % |
| dulow_dfrbp_1 | pass | pass | CLK 0.45, D 0.71, Q 0.38, Q_N 0.76, RESET_B 1.44, n_1 1.59, n_10 0.02, n_11 0.04, n_12 0.47, n_2 2.80, n_3 2.38, n_4 2.14, n_5 0.63, n_6 0.95, n_7 0.48, n_8 1.95, n_9 2.29 | +35.4 % | +52.4 % |
| dulow_fa_1 | pass | pass | A 5.54, B 5.33, CI 4.27, CO 0.39, S 0.60, n_1 2.51, n_10 0.55, n_11 0.00, n_12 0.01, n_13 0.00, n_14 0.00, n_15 0.00, n_16 0.01, n_17 0.00, n_18 0.01, n_19 0.00, n_2 4.28, n_20 0.01, n_21 0.00, n_22 0.01, n_23 0.57, n_24 0.01, n_25 0.01, n_26 0.00, n_27 0.00, n_28 0.00, n_29 0.01, n_3 0.01, n_30 0.00, n_31 0.00, n_32 0.01, n_33 0.00, n_34 0.00, n_35 0.01, n_36 0.00, n_37 0.00, n_38 0.00, n_39 0.01, n_4 0.00, n_40 0.00, n_5 0.00, n_6 0.00, n_7 0.47, n_8 0.01, n_9 0.71 | +111.7 % | +120.8 % |
| dulow_inv_1 | pass | pass | A 0.97, Y 0.49, n_1 0.01, n_2 0.00 | +9.7 % | +24.8 % |
| dulow_inv_2 | pass | pass | A 1.99, Y 0.62, n_1 1.24, n_2 0.51 | +46.2 % | +43.1 % |
| dulow_inv_4 | pass | pass | A 4.20, Y 1.34, n_1 2.04, n_2 2.01 | +92.0 % | +81.4 % |
| dulow_mux2_1 | pass | pass | A0 1.01, A1 0.98, S 1.74, X 0.30, n_1 0.00, n_10 0.00, n_11 0.01, n_12 0.02, n_13 0.01, n_14 0.01, n_15 0.00, n_16 0.01, n_17 0.01, n_2 0.00, n_3 0.00, n_4 2.38, n_5 0.01, n_6 1.30, n_7 0.00, n_8 0.00, n_9 2.16 | +81.1 % | +98.8 % |
| dulow_nand2_1 | pass | pass | A 0.95, B 0.85, Y 0.49, n_1 0.01, n_2 0.00, n_3 0.01, n_4 0.00, n_5 0.00 | +6.4 % | +16.3 % |
| dulow_nand3_1 | pass | pass | A 0.95, B 0.93, C 0.88, Y 1.08, n_1 0.01, n_2 0.00, n_3 0.00, n_4 0.01, n_5 0.00, n_6 0.00, n_7 0.00, n_8 0.00 | +17.1 % | +27.4 % |
| dulow_nor2_1 | pass | pass | A 1.59, B 1.04, Y 0.81, n_1 0.00, n_2 1.12, n_3 0.01, n_4 0.01, n_5 0.01 | +12.0 % | +29.1 % |
| dulow_oai21_1 | pass | pass | A1 0.98, A2 1.07, B1 0.88, Y 0.59, n_1 0.00, n_2 0.01, n_3 0.94, n_4 0.00, n_5 0.01, n_6 0.00, n_7 0.01, n_8 0.00 | +17.3 % | +25.4 % |
| dulow_xor2_1 | pass | pass | A 2.01, B 2.86, X 0.50, n_1 1.42, n_10 1.66, n_11 0.01, n_12 0.01, n_13 0.02, n_14 0.00, n_2 0.00, n_3 0.00, n_4 0.00, n_5 0.01, n_6 3.01, n_7 0.01, n_8 0.00, n_9 0.00 | +66.7 % | +95.7 % |

## Fill and tie cells

Fill cells: VDD-VSS leakage below 1 fA at every corner (DC operating point).

| cell | corner | result | verdict |
|---|---|---|---|
| dulow_fill_1 | ff | |I(VDD)| = 0 A | pass |
| dulow_fill_1 | fs | |I(VDD)| = 0 A | pass |
| dulow_fill_1 | sf | |I(VDD)| = 0 A | pass |
| dulow_fill_1 | ss | |I(VDD)| = 0 A | pass |
| dulow_fill_1 | tt | |I(VDD)| = 0 A | pass |
| dulow_fill_2 | ff | |I(VDD)| = 0 A | pass |
| dulow_fill_2 | fs | |I(VDD)| = 0 A | pass |
| dulow_fill_2 | sf | |I(VDD)| = 0 A | pass |
| dulow_fill_2 | ss | |I(VDD)| = 0 A | pass |
| dulow_fill_2 | tt | |I(VDD)| = 0 A | pass |
| dulow_fill_4 | ff | |I(VDD)| = 0 A | pass |
| dulow_fill_4 | fs | |I(VDD)| = 0 A | pass |
| dulow_fill_4 | sf | |I(VDD)| = 0 A | pass |
| dulow_fill_4 | ss | |I(VDD)| = 0 A | pass |
| dulow_fill_4 | tt | |I(VDD)| = 0 A | pass |
| dulow_fill_8 | ff | |I(VDD)| = 0 A | pass |
| dulow_fill_8 | fs | |I(VDD)| = 0 A | pass |
| dulow_fill_8 | sf | |I(VDD)| = 0 A | pass |
| dulow_fill_8 | ss | |I(VDD)| = 0 A | pass |
| dulow_fill_8 | tt | |I(VDD)| = 0 A | pass |

Tie cells, the stated test (dulow/ties.py; benches `benches/tie_dc.sp`, `benches/tie_kick.sp`, `benches/tie_loads.sp`). Each tie cell's extracted netlist drives the inputs of 16 Dulow cells, extracted too (their gate and junction leakage is the DC load, their input capacitance the node's); other inputs on a rail, outputs open; the flip-flops out of reset hold Q = 0 (their state after a reset). At VDD = 0.30 V:

1. DC operating point at tt, ss, ff, sf, fs and -40, 25, 85 C: the output stays within 1 % of its rail (dulow_tiehi V >= 0.99 VDD = 297.0 mV, dulow_tielo V <= 0.01 VDD = 3.0 mV).
2. At ss, 25 C a full-swing aggressor edge (0 -> VDD and VDD -> 0, 1 ns) coupled through 1 fF onto the output moves it less than VDD/4 = 75 mV, and it is back within 1 % of its rail (|V - rail| <= 3.0 mV) within 100 us after the edge (transient, 400 us per edge).

Loads (tied input; the other inputs):

| # | dulow_tiehi | dulow_tielo |
|---:|---|---|
| 1 | dulow_inv_1 A | dulow_inv_1 A |
| 2 | dulow_inv_2 A | dulow_inv_2 A |
| 3 | dulow_inv_4 A | dulow_inv_4 A |
| 4 | dulow_buf_2 A | dulow_buf_2 A |
| 5 | dulow_nand2_1 A (B = 0) | dulow_nand2_1 A (B = 1) |
| 6 | dulow_nand3_1 B (A = 0, C = 0) | dulow_nand3_1 C (A = 1, B = 1) |
| 7 | dulow_nor2_1 A (B = 0) | dulow_nor2_1 B (A = 1) |
| 8 | dulow_aoi21_1 A1 (A2 = 0, B1 = 0) | dulow_aoi21_1 B1 (A1 = 1, A2 = 1) |
| 9 | dulow_oai21_1 B1 (A1 = 0, A2 = 0) | dulow_oai21_1 A2 (A1 = 1, B1 = 1) |
| 10 | dulow_mux2_1 S (A0 = 0, A1 = 1) | dulow_mux2_1 S (A0 = 1, A1 = 0) |
| 11 | dulow_mux2_1 A1 (A0 = 0, S = 0) | dulow_mux2_1 A0 (A1 = 1, S = 1) |
| 12 | dulow_xor2_1 A (B = 0) | dulow_xor2_1 B (A = 1) |
| 13 | dulow_fa_1 CI (A = 0, B = 0) | dulow_fa_1 CI (A = 1, B = 1) |
| 14 | dulow_fa_1 A (B = 1, CI = 0) | dulow_fa_1 B (A = 0, CI = 1) |
| 15 | dulow_dfrbp_1 RESET_B (D = 0, CLK = 0) | dulow_dfrbp_1 D (CLK = 0, RESET_B = 1) |
| 16 | dulow_dfrbp_1 D (CLK = 1, RESET_B = 0) | dulow_dfrbp_1 CLK (D = 1, RESET_B = 1) |

Inputs' leakage: the current the 16 inputs draw from dulow_tiehi's output and push into dulow_tielo's (0 V ammeter between the tie and its loads).

| cell | corner | temp (C) | V(out) (mV) | from the rail (mV) | (% of VDD) | inputs' leakage (pA) | verdict |
|---|---|---:|---:|---:|---:|---:|---|
| dulow_tiehi | tt | -40 | 299.9860 | 0.0140 | 0.005 | 0.225 | pass |
| dulow_tiehi | tt | 25 | 299.9844 | 0.0156 | 0.005 | 4.547 | pass |
| dulow_tiehi | tt | 85 | 299.9385 | 0.0615 | 0.020 | 77.530 | pass |
| dulow_tiehi | ss | -40 | 299.5958 | 0.4042 | 0.135 | 0.040 | pass |
| dulow_tiehi | ss | 25 | 299.9808 | 0.0192 | 0.006 | 0.416 | pass |
| dulow_tiehi | ss | 85 | 299.9432 | 0.0568 | 0.019 | 10.293 | pass |
| dulow_tiehi | ff | -40 | 299.9953 | 0.0047 | 0.002 | 1.566 | pass |
| dulow_tiehi | ff | 25 | 299.9828 | 0.0172 | 0.006 | 34.812 | pass |
| dulow_tiehi | ff | 85 | 299.9204 | 0.0796 | 0.027 | 431.105 | pass |
| dulow_tiehi | sf | -40 | 299.9753 | 0.0247 | 0.008 | 0.278 | pass |
| dulow_tiehi | sf | 25 | 299.9920 | 0.0080 | 0.003 | 5.067 | pass |
| dulow_tiehi | sf | 85 | 299.9691 | 0.0309 | 0.010 | 83.858 | pass |
| dulow_tiehi | fs | -40 | 299.9480 | 0.0520 | 0.017 | 0.385 | pass |
| dulow_tiehi | fs | 25 | 299.9063 | 0.0937 | 0.031 | 8.924 | pass |
| dulow_tiehi | fs | 85 | 299.7460 | 0.2540 | 0.085 | 128.081 | pass |
| dulow_tielo | tt | -40 | 0.0250 | 0.0250 | 0.008 | 0.586 | pass |
| dulow_tielo | tt | 25 | 0.0096 | 0.0096 | 0.003 | 1.827 | pass |
| dulow_tielo | tt | 85 | 0.0233 | 0.0233 | 0.008 | 19.093 | pass |
| dulow_tielo | ss | -40 | 0.1579 | 0.1579 | 0.053 | 0.144 | pass |
| dulow_tielo | ss | 25 | 0.0221 | 0.0221 | 0.007 | 0.377 | pass |
| dulow_tielo | ss | 85 | 0.0471 | 0.0471 | 0.016 | 5.467 | pass |
| dulow_tielo | ff | -40 | 0.0104 | 0.0104 | 0.003 | 2.530 | pass |
| dulow_tielo | ff | 25 | 0.0083 | 0.0083 | 0.003 | 10.081 | pass |
| dulow_tielo | ff | 85 | 0.0243 | 0.0243 | 0.008 | 88.707 | pass |
| dulow_tielo | sf | -40 | 0.2140 | 0.2140 | 0.071 | 1.161 | pass |
| dulow_tielo | sf | 25 | 0.0698 | 0.0698 | 0.023 | 4.185 | pass |
| dulow_tielo | sf | 85 | 0.1266 | 0.1266 | 0.042 | 40.641 | pass |
| dulow_tielo | fs | -40 | 0.0052 | 0.0052 | 0.002 | 0.333 | pass |
| dulow_tielo | fs | 25 | 0.0019 | 0.0019 | 0.001 | 0.916 | pass |
| dulow_tielo | fs | 85 | 0.0057 | 0.0057 | 0.002 | 10.059 | pass |

| cell | edge | before (mV) | extreme (mV) | moved (mV) | back in the band after (us) | verdict |
|---|---|---:|---:|---:|---:|---|
| dulow_tiehi | VDD -> 0 | 299.9808 | 294.3073 | 5.673 | 1.45 | pass |
| dulow_tiehi | 0 -> VDD | 299.9808 | 305.6528 | 5.672 | 1.29 | pass |
| dulow_tielo | VDD -> 0 | 0.0221 | -5.9526 | 5.975 | 1.73 | pass |
| dulow_tielo | 0 -> VDD | 0.0221 | 6.0010 | 5.979 | 1.95 | pass |

dulow_tiehi: worst DC level 0.404 mV from its rail (0.135 % of VDD, ss -40 C); kick: moved at most 5.67 mV, back in the band after at most 1.45 us; passes the stated test.
dulow_tielo: worst DC level 0.214 mV from its rail (0.071 % of VDD, sf -40 C); kick: moved at most 5.98 mV, back in the band after at most 1.95 us; passes the stated test.
