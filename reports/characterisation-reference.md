# Characterisation against a fine-step reference

Written by `python -m dulow.reference --report reports/characterisation-reference.md` (tests/test_reference.py regenerates it and compares). The committed Liberty (`lib/lib/`, 25 C) against the same decks re-simulated with the maximum time step cut to min(input transition, FO1 transition) / 10 (flip-flop constraint decks: P / 100), on the sample stated in `dulow/reference.py`: each combinational cell's first instance group at one table point (rotating over the table) and its input's pin capacitance; each flip-flop's clock-to-Q instance at (0, 0) with its pin capacitances, and every constraint bracketed at the reference.

Bounds: delay and transition 1 % of the reference; internal energy 2 % of the largest |value| of its table; pin capacitance 2 %; constraints: the reference fails at L - tol and passes at L + tol, tol = 2 % of |L| + P / 256 (one bisection step).

| corner | entry type | values | largest deviation (% of its bound's scale) | at |
|---|---|---:|---:|---|
| tt | delay | 32 | 0.122 | dulow_nand2_1 Y related_pin A cell_rise[3][1] |
| tt | transition | 32 | 0.227 | dulow_fa_1 CO related_pin A when !B&CI rise_transition[2][0] |
| tt | energy | 26 | 0.315 | dulow_aoi21_1 Y related_pin A1 internal_power fall_power[0][2] |
| tt | capacitance | 30 | 1.241 | dulow_inv_4 A rise_capacitance |
| tt | constraint | 9 | all inside the bracket | - |
| ss | delay | 32 | 0.191 | dulow_nand2_1 Y related_pin A cell_rise[3][1] |
| ss | transition | 32 | 0.657 | dulow_mux2_1 X related_pin A0 when !A1&!S rise_transition[2][0] |
| ss | energy | 26 | 0.212 | dulow_oai21_1 Y related_pin A1 internal_power fall_power[2][0] |
| ss | capacitance | 30 | 0.189 | dulow_xor2_1 A rise_capacitance |
| ss | constraint | 9 | all inside the bracket | - |
| ff | delay | 32 | 0.112 | dulow_nand2_1 Y related_pin A cell_rise[3][1] |
| ff | transition | 32 | 0.224 | dulow_dfrbp_1 Q related_pin RESET_B clear fall_transition[0][0] |
| ff | energy | 26 | 0.596 | dulow_inv_2 Y related_pin A internal_power fall_power[0][2] |
| ff | capacitance | 30 | 1.864 | dulow_inv_2 A fall_capacitance |
| ff | constraint | 9 | all inside the bracket | - |

Outside their bound: 0.
