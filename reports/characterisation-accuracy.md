# Characterisation accuracy

The characterisation of `make lib` against a fine reference: `python -m dulow.characterise --accuracy FILE --corner C --cell ...` characterises the cells as `make lib` does and again with a fixed maximum step min(input transition, FO1 transition) / 20 (error control as in make lib; every arc on an instance of its own with only its output loaded), and lists the largest deviation per cell over all arcs and table points: delay and 20-80 % transition relative to the reference value, internal energy relative to the largest value of its table (it crosses zero), input capacitance at the entry the pin capacitance comes from. dulow_fa_1's delays include the effect of sharing an instance between its S and CO arcs (the other output loaded too; the reference loads only the measured output). On the runs below the reference cost 2.6 to 7.9 times the ngspice effort of the make lib settings on the same cells (`--accuracy` keeps each run's timings in build/accuracy/).

## With the make lib settings of this commit (abstol 1e-14 A)

`python -m dulow.characterise --accuracy build/accS_tt.md --corner tt --cell dulow_inv_1 --cell dulow_fa_1`

| corner | cell | delay | transition | internal energy | input cap |
|---|---|---|---|---|---|
| tt | dulow_inv_1 | 0.18 % (A->Y delay_a[0][0]) | 0.46 % (A->Y tran_a[0][0]) | 0.34 % (A->Y energy_a[3][0]) | 0.30 % (A->Y cin_b[0][0]) |
| tt | dulow_fa_1 | 2.33 % (CI->S A&!B delay_a[0][3]) | 0.80 % (CI->S !A&B tran_a[3][1]) | 2.49 % (A->CO !B&CI energy_a[1][3]) | 1.19 % (A->S !B&CI cin_b[0][0]) |

`python -m dulow.characterise --accuracy build/accS_ss.md --corner ss --cell dulow_inv_1 --cell dulow_fa_1`

| corner | cell | delay | transition | internal energy | input cap |
|---|---|---|---|---|---|
| ss | dulow_inv_1 | 0.21 % (A->Y delay_a[0][0]) | 0.63 % (A->Y tran_a[3][0]) | 0.52 % (A->Y energy_a[2][0]) | 0.07 % (A->Y cin_b[0][0]) |
| ss | dulow_fa_1 | 2.32 % (CI->S !A&B delay_a[0][3]) | 0.74 % (CI->S !A&B tran_b[3][3]) | 2.80 % (A->S !B&CI energy_a[0][3]) | 0.21 % (CI->S !A&B cin_a[0][0]) |

`python -m dulow.characterise --accuracy build/acc_ss_abs14.md --corner ss --cell dulow_inv_1 --cell dulow_inv_2 --cell dulow_nand2_1 --cell dulow_xor2_1 --cell dulow_oai21_1`

| corner | cell | delay | transition | internal energy | input cap |
|---|---|---|---|---|---|
| ss | dulow_inv_1 | 0.21 % (A->Y delay_a[0][0]) | 0.63 % (A->Y tran_a[3][0]) | 0.52 % (A->Y energy_a[2][0]) | 0.07 % (A->Y cin_b[0][0]) |
| ss | dulow_inv_2 | 0.21 % (A->Y delay_b[3][0]) | 0.81 % (A->Y tran_a[2][0]) | 0.52 % (A->Y energy_a[2][0]) | 0.03 % (A->Y cin_b[0][0]) |
| ss | dulow_nand2_1 | 0.18 % (B->Y delay_a[3][0]) | 0.58 % (B->Y tran_a[3][0]) | 0.84 % (B->Y energy_a[2][0]) | 0.04 % (A->Y cin_b[0][0]) |
| ss | dulow_xor2_1 | 0.15 % (B->X A delay_a[3][0]) | 0.51 % (B->X A tran_a[3][0]) | 0.36 % (B->X A energy_a[2][0]) | 0.07 % (A->X B cin_b[0][0]) |
| ss | dulow_oai21_1 | 0.21 % (B1->Y A1&A2 delay_a[3][0]) | 0.71 % (B1->Y A1&A2 tran_a[3][0]) | 0.73 % (B1->Y A1&A2 energy_a[2][0]) | 0.18 % (A2->Y cin_b[0][0]) |

`python -m dulow.characterise --accuracy build/accS_ff.md --corner ff --cell dulow_inv_1 --cell dulow_nand2_1 --cell dulow_nand3_1 --cell dulow_xor2_1 --cell dulow_mux2_1 --cell dulow_aoi21_1`

| corner | cell | delay | transition | internal energy | input cap |
|---|---|---|---|---|---|
| ff | dulow_inv_1 | 0.21 % (A->Y delay_b[3][0]) | 0.37 % (A->Y tran_b[2][0]) | 0.56 % (A->Y energy_a[0][0]) | 0.95 % (A->Y cin_a[0][0]) |
| ff | dulow_nand2_1 | 0.20 % (B->Y delay_b[3][0]) | 0.34 % (A->Y tran_b[3][0]) | 0.50 % (A->Y energy_a[0][1]) | 1.23 % (A->Y cin_a[0][0]) |
| ff | dulow_nand3_1 | 0.20 % (C->Y delay_b[3][0]) | 0.42 % (A->Y tran_b[3][0]) | 1.47 % (C->Y energy_a[0][0]) | 1.29 % (A->Y cin_b[0][0]) |
| ff | dulow_xor2_1 | 0.09 % (B->X A delay_b[3][1]) | 0.30 % (B->X !A tran_a[3][0]) | 1.04 % (B->X A energy_a[0][0]) | 1.37 % (A->X B cin_a[0][0]) |
| ff | dulow_mux2_1 | 0.03 % (A1->X !A0&S delay_b[1][0]) | 0.35 % (A0->X !A1&!S tran_a[0][0]) | 0.13 % (A0->X !A1&!S energy_a[0][0]) | 1.28 % (S->X A0&!A1 cin_b[0][0]) |
| ff | dulow_aoi21_1 | 0.22 % (B1->Y !A1&!A2 delay_b[3][0]) | 0.33 % (B1->Y !A1&A2 tran_a[3][0]) | 1.01 % (A1->Y energy_a[0][0]) | 1.18 % (A2->Y cin_a[0][0]) |

## Before the abstol change (default 1e-12 A; otherwise the same settings), every cell

The ss transitions up to 5 % off are what made abstol 1e-14 A the setting (the same cells within 1 % above).

`python -m dulow.characterise --accuracy build/acc_tt.md --corner tt --cell dulow_aoi21_1 --cell dulow_buf_2 --cell dulow_fa_1 --cell dulow_fill_1 --cell dulow_fill_2 --cell dulow_fill_4 --cell dulow_fill_8 --cell dulow_inv_1 --cell dulow_inv_2 --cell dulow_inv_4 --cell dulow_mux2_1 --cell dulow_nand2_1 --cell dulow_nand3_1 --cell dulow_nor2_1 --cell dulow_oai21_1 --cell dulow_tiehi --cell dulow_tielo --cell dulow_xor2_1`

| corner | cell | delay | transition | internal energy | input cap |
|---|---|---|---|---|---|
| tt | dulow_aoi21_1 | 0.51 % (A1->Y delay_a[2][0]) | 1.42 % (B1->Y A1&!A2 tran_a[2][0]) | 2.35 % (A1->Y energy_a[2][0]) | 0.67 % (B1->Y !A1&A2 cin_b[0][0]) |
| tt | dulow_buf_2 | 0.33 % (A->X delay_b[2][0]) | 1.26 % (A->X tran_b[3][0]) | 0.26 % (A->X energy_b[3][0]) | 0.19 % (A->X cin_b[0][0]) |
| tt | dulow_fa_1 | 2.36 % (CI->S !A&B delay_a[1][3]) | 1.75 % (CI->S !A&!B tran_b[3][0]) | 2.54 % (A->CO !B&CI energy_a[0][3]) | 1.23 % (A->CO !B&CI cin_a[0][0]) |
| tt | dulow_inv_1 | 0.53 % (A->Y delay_a[2][0]) | 2.08 % (A->Y tran_a[2][0]) | 1.27 % (A->Y energy_a[2][0]) | 0.39 % (A->Y cin_b[0][0]) |
| tt | dulow_inv_2 | 0.56 % (A->Y delay_a[2][0]) | 1.85 % (A->Y tran_a[2][0]) | 1.14 % (A->Y energy_a[2][0]) | 0.80 % (A->Y cin_b[0][0]) |
| tt | dulow_inv_4 | 0.44 % (A->Y delay_a[2][0]) | 1.37 % (A->Y tran_a[2][0]) | 1.10 % (A->Y energy_a[2][0]) | 0.26 % (A->Y cin_b[0][0]) |
| tt | dulow_mux2_1 | 0.36 % (A1->X !A0&S delay_a[2][0]) | 0.83 % (A0->X !A1&!S tran_b[3][0]) | 0.15 % (A0->X !A1&!S energy_a[2][0]) | 0.69 % (S->X A0&!A1 cin_b[0][0]) |
| tt | dulow_nand2_1 | 0.43 % (A->Y delay_b[3][0]) | 1.24 % (A->Y tran_a[3][0]) | 1.48 % (B->Y energy_a[2][0]) | 0.66 % (A->Y cin_b[0][0]) |
| tt | dulow_nand3_1 | 0.42 % (C->Y delay_a[1][0]) | 0.94 % (A->Y tran_b[2][0]) | 2.63 % (C->Y energy_a[2][0]) | 0.80 % (A->Y cin_a[0][0]) |
| tt | dulow_nor2_1 | 0.44 % (A->Y delay_b[3][0]) | 1.50 % (A->Y tran_a[2][0]) | 1.89 % (A->Y energy_a[2][0]) | 0.31 % (B->Y cin_b[0][0]) |
| tt | dulow_oai21_1 | 0.45 % (B1->Y A1&!A2 delay_a[2][0]) | 1.49 % (B1->Y A1&A2 tran_a[2][0]) | 2.37 % (B1->Y A1&!A2 energy_a[2][0]) | 0.39 % (A1->Y cin_b[0][0]) |
| tt | dulow_xor2_1 | 0.50 % (B->X A delay_a[2][0]) | 1.15 % (B->X !A tran_b[3][0]) | 0.93 % (B->X A energy_a[2][0]) | 0.49 % (A->X B cin_a[0][0]) |

`python -m dulow.characterise --accuracy build/acc_ss.md --corner ss --cell dulow_aoi21_1 --cell dulow_buf_2 --cell dulow_fa_1 --cell dulow_fill_1 --cell dulow_fill_2 --cell dulow_fill_4 --cell dulow_fill_8 --cell dulow_inv_1 --cell dulow_inv_2 --cell dulow_inv_4 --cell dulow_mux2_1 --cell dulow_nand2_1 --cell dulow_nand3_1 --cell dulow_nor2_1 --cell dulow_oai21_1 --cell dulow_tiehi --cell dulow_tielo --cell dulow_xor2_1`

| corner | cell | delay | transition | internal energy | input cap |
|---|---|---|---|---|---|
| ss | dulow_aoi21_1 | 1.53 % (A1->Y delay_a[1][0]) | 4.02 % (B1->Y !A1&!A2 tran_b[2][0]) | 1.28 % (B1->Y !A1&!A2 energy_a[1][0]) | 0.04 % (A1->Y cin_a[0][0]) |
| ss | dulow_buf_2 | 2.78 % (A->X delay_b[1][0]) | 1.95 % (A->X tran_b[3][0]) | 0.65 % (A->X energy_b[2][0]) | 0.01 % (A->X cin_b[0][0]) |
| ss | dulow_fa_1 | 2.97 % (CI->S !A&B delay_a[1][3]) | 4.95 % (CI->CO A&!B tran_b[2][0]) | 2.84 % (B->S !A&CI energy_a[0][3]) | 0.15 % (B->S A&CI cin_b[0][0]) |
| ss | dulow_inv_1 | 1.29 % (A->Y delay_b[2][0]) | 3.96 % (A->Y tran_b[2][0]) | 1.23 % (A->Y energy_a[0][0]) | 0.01 % (A->Y cin_a[0][0]) |
| ss | dulow_inv_2 | 1.15 % (A->Y delay_b[2][0]) | 5.03 % (A->Y tran_a[2][0]) | 0.68 % (A->Y energy_a[2][0]) | 0.04 % (A->Y cin_b[0][0]) |
| ss | dulow_inv_4 | 0.92 % (A->Y delay_b[2][0]) | 3.10 % (A->Y tran_a[2][0]) | 0.89 % (A->Y energy_a[2][0]) | 0.05 % (A->Y cin_a[0][0]) |
| ss | dulow_mux2_1 | 1.95 % (A0->X !A1&!S delay_a[1][0]) | 2.49 % (A1->X A0&S tran_a[1][0]) | 0.39 % (A0->X !A1&!S energy_a[1][3]) | 0.10 % (A1->X !A0&S cin_b[0][0]) |
| ss | dulow_nand2_1 | 1.24 % (B->Y delay_a[1][0]) | 4.42 % (B->Y tran_b[2][0]) | 1.40 % (A->Y energy_a[2][3]) | 0.03 % (B->Y cin_b[0][0]) |
| ss | dulow_nand3_1 | 1.23 % (C->Y delay_a[1][0]) | 2.98 % (C->Y tran_b[2][0]) | 1.56 % (C->Y energy_a[0][0]) | 0.13 % (A->Y cin_b[0][0]) |
| ss | dulow_nor2_1 | 1.44 % (B->Y delay_b[2][0]) | 3.98 % (B->Y tran_b[2][0]) | 1.05 % (A->Y energy_a[2][0]) | 0.03 % (A->Y cin_a[0][0]) |
| ss | dulow_oai21_1 | 1.71 % (A2->Y delay_a[1][0]) | 4.51 % (B1->Y A1&!A2 tran_b[2][0]) | 1.61 % (A1->Y energy_a[0][0]) | 0.04 % (B1->Y !A1&A2 cin_b[0][0]) |
| ss | dulow_xor2_1 | 3.10 % (B->X !A delay_a[1][0]) | 2.09 % (B->X A tran_a[1][0]) | 2.63 % (B->X !A energy_a[1][2]) | 0.05 % (B->X !A cin_b[0][0]) |
