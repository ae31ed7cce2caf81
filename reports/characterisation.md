# Characterisation run

Written by `make lib` (`python -m dulow.characterise --build lib`), 8 ngspice processes at a time, corners in parallel; wall time 372.7 s for all corners.

| corner | VDD | simulations (instances) | ngspice decks | seconds (corner, wall, sharing the cores) | slews (us) | loads (fF) | windows / max steps per slew (us) | flip-flop window P (us) |
|---|---:|---:|---:|---:|---|---|---|---:|
| tt | 0.28 | 846 | 63 | 372.1 | 0.062, 0.18, 0.54, 1.6 | 0.84, 1.7, 5, 13 | 3.3/0.0062, 3.5/0.0125, 4.1/0.0125, 5.8/0.0125 | 5.3 |
| ss | 0.28 | 846 | 63 | 372.3 | 0.63, 1.9, 5.6, 16 | 0.83, 1.7, 5, 13 | 34/0.063, 36/0.127, 42/0.127, 60/0.127 | 53 |
| ff | 0.28 | 846 | 63 | 372.7 | 0.0079, 0.023, 0.068, 0.2 | 0.69, 1.4, 4.1, 11 | 0.41/0.00079, 0.43/0.00159, 0.51/0.00159, 0.73/0.00159 | 0.67 |

Netlist characterised per cell:

- dulow_aoi21_1: klayout-pex, 5 arcs, 8 leakage states
- dulow_buf_2: klayout-pex, 1 arcs, 2 leakage states
- dulow_fa_1: klayout-pex, 18 arcs, 8 leakage states
- dulow_fill_1: klayout-pex, 0 arcs, 0 leakage states
- dulow_fill_2: klayout-pex, 0 arcs, 0 leakage states
- dulow_fill_4: klayout-pex, 0 arcs, 0 leakage states
- dulow_fill_8: klayout-pex, 0 arcs, 0 leakage states
- dulow_inv_1: klayout-pex, 1 arcs, 2 leakage states
- dulow_inv_2: klayout-pex, 1 arcs, 2 leakage states
- dulow_inv_4: klayout-pex, 1 arcs, 2 leakage states
- dulow_mux2_1: klayout-pex, 6 arcs, 8 leakage states
- dulow_nand2_1: klayout-pex, 2 arcs, 4 leakage states
- dulow_nand3_1: klayout-pex, 3 arcs, 8 leakage states
- dulow_nor2_1: klayout-pex, 2 arcs, 4 leakage states
- dulow_oai21_1: klayout-pex, 5 arcs, 8 leakage states
- dulow_tiehi: klayout-pex, 0 arcs, 1 leakage states
- dulow_tielo: klayout-pex, 0 arcs, 1 leakage states
- dulow_xor2_1: klayout-pex, 4 arcs, 4 leakage states

One simulation = one independent cell instance in a deck (one arc at one table point, both input edges; or one leakage state). Decks are grouped by input-transition index.

Time step: the maximum step of a deck is a tenth of the faster of its input transition and the FO1 output transition; the window is the input ramp plus 8 FO8 output transitions (settle check on every point). Against a reference at slew/50 over the old 10x-slowest-slew window (nand2, xor2 arcs; slews 1, 3, 5; loads 1, 3, 5; tt) delays and 20-80 % transitions differ by at most 1.8 %; the previous window/100 step was off by up to 73 % on transitions at the smallest load.
