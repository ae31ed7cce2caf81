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

## Fill and tie cells (DC tests at every corner)

Tie cells: output within 1 % of its rail with a 10 nA load. Fill cells: VDD-VSS leakage below 1 fA.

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
| dulow_tiehi | ff | V(out) = 272.185 mV with 10 nA load | FAIL |
| dulow_tiehi | fs | V(out) = -1516.500 mV with 10 nA load | FAIL |
| dulow_tiehi | sf | V(out) = 245.358 mV with 10 nA load | FAIL |
| dulow_tiehi | ss | V(out) = -1362.070 mV with 10 nA load | FAIL |
| dulow_tiehi | tt | V(out) = -251.396 mV with 10 nA load | FAIL |
| dulow_tielo | ff | V(out) = 16.700 mV with 10 nA load | FAIL |
| dulow_tielo | fs | V(out) = 106.272 mV with 10 nA load | FAIL |
| dulow_tielo | sf | V(out) = 2761.955 mV with 10 nA load | FAIL |
| dulow_tielo | ss | V(out) = 1943.801 mV with 10 nA load | FAIL |
| dulow_tielo | tt | V(out) = 734.407 mV with 10 nA load | FAIL |
