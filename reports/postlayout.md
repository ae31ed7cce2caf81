# Post-layout proof

Extracted netlists (klayout-pex 2.5D, `build/pex/`) simulated in ngspice at VDD = 0.28 V, every input combination (flip-flops: reset, capture 0/1, hold), inputs through dulow_inv_1, outputs loaded by four dulow_inv_1, each vector held 200 us; settled outputs compared with the Verilog model in Icarus. Delay difference: mean over measured arcs of (extracted - schematic) / schematic.

| cell | tt | ss | extracted cap per net (fF) | delay diff tt | ss |
|---|---|---|---|---:|---:|
| dulow_aoi21_1 | pass | pass | A1 1.27, A2 1.10, B1 1.04, Y 1.54, n_1 0.01, n_2 0.01, n_3 0.66, n_4 0.00, n_5 0.00, n_6 0.01, n_7 0.01, n_8 0.00 | +40.4 % | +48.2 % |
| dulow_buf_2 | pass | pass | A 1.15, X 0.48, n_1 0.01, n_2 3.16, n_3 0.81, n_4 1.09, n_5 0.00 | +91.0 % | +110.3 % |
| dulow_dfrbp_1 | pass | pass | CLK 0.45, D 0.71, Q 0.38, Q_N 0.76, RESET_B 1.44, n_1 1.59, n_10 0.02, n_11 0.04, n_12 0.47, n_2 2.80, n_3 2.38, n_4 2.14, n_5 0.63, n_6 0.95, n_7 0.48, n_8 1.95, n_9 2.29 | +39.9 % | +51.1 % |
| dulow_fa_1 | pass | pass | A 7.09, B 5.93, CI 5.14, CO 0.39, S 0.54, n_1 0.00, n_10 0.01, n_11 0.01, n_12 0.00, n_13 2.73, n_14 0.63, n_15 0.01, n_16 0.00, n_17 0.71, n_18 0.00, n_19 0.00, n_2 0.00, n_20 0.01, n_21 0.00, n_22 0.01, n_23 0.01, n_24 0.01, n_25 0.01, n_26 0.01, n_27 0.00, n_28 0.00, n_29 0.01, n_3 0.00, n_30 0.01, n_31 0.00, n_32 0.00, n_33 0.01, n_34 0.00, n_35 0.00, n_36 0.00, n_37 0.01, n_38 0.01, n_39 0.01, n_4 0.74, n_40 0.00, n_5 0.01, n_6 4.69, n_7 0.01, n_8 0.01, n_9 0.68 | +100.0 % | +110.3 % |
| dulow_inv_1 | pass | pass | A 1.20, Y 0.56, n_1 0.01, n_2 0.00 | +28.5 % | +27.2 % |
| dulow_inv_2 | pass | pass | A 2.36, Y 0.49, n_1 1.23, n_2 0.95 | +62.8 % | +48.0 % |
| dulow_inv_4 | pass | pass | A 4.61, Y 1.43, n_1 1.99, n_2 2.11 | +72.2 % | +83.5 % |
| dulow_mux2_1 | pass | pass | A0 1.18, A1 1.20, S 2.11, X 0.37, n_1 0.01, n_10 0.00, n_11 0.01, n_12 0.00, n_13 0.00, n_14 0.01, n_15 0.00, n_16 0.01, n_17 0.00, n_2 2.48, n_3 0.00, n_4 1.33, n_5 2.96, n_6 0.01, n_7 0.01, n_8 0.02, n_9 0.00 | +94.0 % | +110.9 % |
| dulow_nand2_1 | pass | pass | A 1.09, B 1.01, Y 0.53, n_1 0.01, n_2 0.00, n_3 0.00, n_4 0.01, n_5 0.01 | +17.8 % | +16.9 % |
| dulow_nand3_1 | pass | pass | A 1.11, B 1.08, C 1.07, Y 1.27, n_1 0.01, n_2 0.01, n_3 0.00, n_4 0.01, n_5 0.01, n_6 0.00, n_7 0.01, n_8 0.00 | +28.8 % | +30.5 % |
| dulow_nor2_1 | pass | pass | A 1.99, B 1.22, Y 0.70, n_1 1.34, n_2 0.00, n_3 0.01, n_4 0.01, n_5 0.01 | +25.6 % | +27.3 % |
| dulow_oai21_1 | pass | pass | A1 1.26, A2 1.25, B1 1.01, Y 0.68, n_1 0.01, n_2 0.00, n_3 0.00, n_4 0.99, n_5 0.00, n_6 0.00, n_7 0.01, n_8 0.01 | +28.1 % | +27.8 % |
| dulow_xor2_1 | pass | pass | A 2.55, B 2.91, X 0.48, n_1 0.01, n_10 2.17, n_11 0.03, n_12 0.00, n_13 0.00, n_14 0.00, n_2 3.44, n_3 0.00, n_4 0.00, n_5 0.01, n_6 1.35, n_7 0.00, n_8 0.03, n_9 0.00 | +60.4 % | +84.9 % |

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

Tie cells, the stated test (dulow/ties.py; benches `benches/tie_dc.sp`, `benches/tie_kick.sp`, `benches/tie_loads.sp`). Each tie cell's extracted netlist drives the inputs of 16 Dulow cells, extracted too (their gate and junction leakage is the DC load, their input capacitance the node's); other inputs on a rail, outputs open; the flip-flops out of reset hold Q = 0 (their state after a reset). At VDD = 0.28 V:

1. DC operating point at tt, ss, ff, sf, fs and -40, 25, 85 C: the output stays within 1 % of its rail (dulow_tiehi V >= 0.99 VDD = 277.2 mV, dulow_tielo V <= 0.01 VDD = 2.8 mV).
2. At ss, 25 C a full-swing aggressor edge (0 -> VDD and VDD -> 0, 1 ns) coupled through 1 fF onto the output moves it less than VDD/4 = 70 mV, and it is back within 1 % of its rail (|V - rail| <= 2.8 mV) within 100 us after the edge (transient, 400 us per edge).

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
| dulow_tiehi | tt | -40 | 279.9772 | 0.0228 | 0.008 | 0.211 | pass |
| dulow_tiehi | tt | 25 | 279.9752 | 0.0248 | 0.009 | 4.433 | pass |
| dulow_tiehi | tt | 85 | 279.9104 | 0.0896 | 0.032 | 76.006 | pass |
| dulow_tiehi | ss | -40 | 279.2906 | 0.7094 | 0.253 | 0.039 | pass |
| dulow_tiehi | ss | 25 | 279.9682 | 0.0318 | 0.011 | 0.409 | pass |
| dulow_tiehi | ss | 85 | 279.9116 | 0.0884 | 0.032 | 10.164 | pass |
| dulow_tiehi | ff | -40 | 279.9925 | 0.0075 | 0.003 | 1.480 | pass |
| dulow_tiehi | ff | 25 | 279.9746 | 0.0254 | 0.009 | 33.974 | pass |
| dulow_tiehi | ff | 85 | 279.8939 | 0.1061 | 0.038 | 422.255 | pass |
| dulow_tiehi | sf | -40 | 279.9614 | 0.0386 | 0.014 | 0.264 | pass |
| dulow_tiehi | sf | 25 | 279.9876 | 0.0124 | 0.004 | 5.017 | pass |
| dulow_tiehi | sf | 85 | 279.9562 | 0.0438 | 0.016 | 83.243 | pass |
| dulow_tiehi | fs | -40 | 279.9102 | 0.0898 | 0.032 | 0.358 | pass |
| dulow_tiehi | fs | 25 | 279.8479 | 0.1521 | 0.054 | 8.632 | pass |
| dulow_tiehi | fs | 85 | 279.6200 | 0.3800 | 0.136 | 124.545 | pass |
| dulow_tielo | tt | -40 | 0.0442 | 0.0442 | 0.016 | 0.531 | pass |
| dulow_tielo | tt | 25 | 0.0157 | 0.0157 | 0.006 | 1.730 | pass |
| dulow_tielo | tt | 85 | 0.0362 | 0.0362 | 0.013 | 18.837 | pass |
| dulow_tielo | ss | -40 | 0.2972 | 0.2972 | 0.106 | 0.130 | pass |
| dulow_tielo | ss | 25 | 0.0376 | 0.0376 | 0.013 | 0.352 | pass |
| dulow_tielo | ss | 85 | 0.0757 | 0.0757 | 0.027 | 5.326 | pass |
| dulow_tielo | ff | -40 | 0.0180 | 0.0180 | 0.006 | 2.309 | pass |
| dulow_tielo | ff | 25 | 0.0134 | 0.0134 | 0.005 | 9.762 | pass |
| dulow_tielo | ff | 85 | 0.0361 | 0.0361 | 0.013 | 88.181 | pass |
| dulow_tielo | sf | -40 | 0.3978 | 0.3978 | 0.142 | 1.055 | pass |
| dulow_tielo | sf | 25 | 0.1185 | 0.1185 | 0.042 | 4.014 | pass |
| dulow_tielo | sf | 85 | 0.2023 | 0.2023 | 0.072 | 40.293 | pass |
| dulow_tielo | fs | -40 | 0.0088 | 0.0088 | 0.003 | 0.300 | pass |
| dulow_tielo | fs | 25 | 0.0030 | 0.0030 | 0.001 | 0.854 | pass |
| dulow_tielo | fs | 85 | 0.0086 | 0.0086 | 0.003 | 9.865 | pass |

| cell | edge | before (mV) | extreme (mV) | moved (mV) | back in the band after (us) | verdict |
|---|---|---:|---:|---:|---:|---|
| dulow_tiehi | VDD -> 0 | 279.9684 | 275.4888 | 4.480 | 2.06 | pass |
| dulow_tiehi | 0 -> VDD | 279.9683 | 284.4470 | 4.479 | 1.78 | pass |
| dulow_tielo | VDD -> 0 | 0.0377 | -4.7824 | 4.820 | 2.74 | pass |
| dulow_tielo | 0 -> VDD | 0.0376 | 4.8595 | 4.822 | 3.16 | pass |

dulow_tiehi: worst DC level 0.709 mV from its rail (0.253 % of VDD, ss -40 C); kick: moved at most 4.48 mV, back in the band after at most 2.06 us; passes the stated test.
dulow_tielo: worst DC level 0.398 mV from its rail (0.142 % of VDD, sf -40 C); kick: moved at most 4.82 mV, back in the band after at most 3.16 us; passes the stated test.
