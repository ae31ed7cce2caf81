# Post-layout proof

Extracted netlists (klayout-pex 2.5D, `build/pex/`) simulated in ngspice at VDD = 0.28 V, every input combination (flip-flops: reset, capture 0/1, hold), inputs through dulow_inv_1, outputs loaded by four dulow_inv_1, each vector held 200 us; settled outputs compared with the Verilog model in Icarus. Delay difference: mean over measured arcs of (extracted - schematic) / schematic.

| cell | tt | ss | extracted cap per net (fF) | delay diff tt | ss |
|---|---|---|---|---:|---:|
| dulow_aoi21_1 | pass | pass | A1 0.37, A2 0.33, B1 0.42, Y 0.46, n_1 0.02, n_2 0.24 | +9.9 % | +12.3 % |
| dulow_buf_2 | pass | pass | A 0.39, X 0.45, n_1 1.02 | +25.6 % | +42.1 % |
| dulow_fa_1 | pass | pass | A 2.16, B 2.23, CI 1.57, CO 0.51, S 0.35, n_1 0.35, n_10 0.29, n_11 0.02, n_12 0.02, n_2 1.92, n_3 0.03, n_4 0.36, n_5 1.28, n_6 0.02, n_7 0.02, n_8 0.26, n_9 0.02 | +31.2 % | +37.6 % |
| dulow_inv_1 | pass | pass | A 0.38, Y 0.33 | +12.5 % | +12.7 % |
| dulow_inv_2 | pass | pass | A 0.60, Y 0.36 | +42.5 % | +23.6 % |
| dulow_inv_4 | pass | pass | A 1.03, Y 0.64 | +13.3 % | +37.9 % |
| dulow_mux2_1 | pass | pass | A0 0.37, A1 0.36, S 0.60, X 1.62, n_1 1.39, n_2 1.14, n_3 0.02, n_4 0.02, n_5 0.60 | +30.7 % | +35.1 % |
| dulow_nand2_1 | pass | pass | A 0.35, B 0.39, Y 0.38, n_1 0.02 | +3.8 % | +8.5 % |
| dulow_nand3_1 | pass | pass | A 0.32, B 0.34, C 0.38, Y 0.48, n_1 0.01, n_2 0.01 | +5.6 % | +9.5 % |
| dulow_nor2_1 | pass | pass | A 0.33, B 0.38, Y 0.39, n_1 0.01 | +9.3 % | +10.5 % |
| dulow_oai21_1 | pass | pass | A1 0.35, A2 0.35, B1 0.39, Y 0.41, n_1 0.24, n_2 0.02 | +4.6 % | +8.5 % |
| dulow_xor2_1 | pass | pass | A 0.58, B 0.90, X 0.46, n_1 1.04, n_2 0.02, n_3 0.34, n_4 0.02 | +19.0 % | +20.5 % |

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
