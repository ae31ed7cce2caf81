# Characterisation run

Written by `make lib` (`python -m dulow.characterise --build lib`), 2 ngspice processes at a time, corners in parallel; wall time 436.2 s for all corners.

| corner | VDD | simulations (instances) | ngspice decks | seconds (corner, wall, sharing the cores) | slews (us) | loads (fF) | window (us) |
|---|---:|---:|---:|---:|---|---|---:|
| tt | 0.3 | 1287 | 6 | 363.6 | 0.033, 0.073, 0.16, 0.36, 0.81 | 0.65, 1.3, 2.6, 5.2, 10 | 8.1 |
| ss | 0.3 | 1287 | 6 | 213.9 | 0.45, 0.9, 1.8, 3.6, 7.3 | 0.59, 1.2, 2.4, 4.7, 9.4 | 73 |
| ff | 0.3 | 1287 | 6 | 436.2 | 0.0041, 0.0092, 0.021, 0.046, 0.1 | 0.65, 1.3, 2.6, 5.2, 10 | 1 |

Netlist characterised per cell:

- dulow_aoi21_1: cdl, 5 arcs, 8 leakage states
- dulow_buf_2: cdl, 1 arcs, 2 leakage states
- dulow_dfrbp_clff: cdl, 0 arcs, 0 leakage states
- dulow_dfrbp_saff: cdl, 0 arcs, 0 leakage states
- dulow_dfrbp_tg: cdl, 0 arcs, 0 leakage states
- dulow_fa_1: cdl, 18 arcs, 8 leakage states
- dulow_fill_1: cdl, 0 arcs, 0 leakage states
- dulow_fill_2: cdl, 0 arcs, 0 leakage states
- dulow_fill_4: cdl, 0 arcs, 0 leakage states
- dulow_fill_8: cdl, 0 arcs, 0 leakage states
- dulow_inv_1: cdl, 1 arcs, 2 leakage states
- dulow_inv_2: cdl, 1 arcs, 2 leakage states
- dulow_inv_4: cdl, 1 arcs, 2 leakage states
- dulow_mux2_1: cdl, 6 arcs, 8 leakage states
- dulow_nand2_1: cdl, 2 arcs, 4 leakage states
- dulow_nand3_1: cdl, 3 arcs, 8 leakage states
- dulow_nor2_1: cdl, 2 arcs, 4 leakage states
- dulow_oai21_1: cdl, 5 arcs, 8 leakage states
- dulow_tiehi: cdl, 0 arcs, 1 leakage states
- dulow_tielo: cdl, 0 arcs, 1 leakage states
- dulow_xor2_1: cdl, 4 arcs, 4 leakage states

One simulation = one independent cell instance in a deck (one arc at one table point, both input edges; or one leakage state). Decks are grouped by input-transition index.
