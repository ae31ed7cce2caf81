# Characterisation run

Written by `make lib` (`python -m dulow.characterise --build lib`), 8 ngspice processes at a time, corners in parallel; wall time 189.2 s for all corners, ngspice CPU time 832 s (13.9 min).

| corner | VDD | simulations (instances) | ngspice decks | seconds (corner, wall, sharing the cores) | slews (us) | loads (fF) | windows / max steps per slew (us) | flip-flop window P (us) |
|---|---:|---:|---:|---:|---|---|---|---:|
| tt | 0.28 | 874 | 275 | 180.0 | 0.47, 1.4, 4.3, 13 | 1.4, 2.8, 8.4, 22 | 27/0.47, 28/0.947, 33/0.947, 48/0.947 | 43 |
| ss | 0.28 | 874 | 275 | 189.2 | 2.8, 9.1, 30, 99 | 1.4, 2.7, 8.1, 22 | 200/2.8, 210/5.57, 250/5.57, 360/5.57 | 330 |
| ff | 0.28 | 874 | 275 | 181.8 | 0.054, 0.16, 0.5, 1.5 | 2, 4, 12, 32 | 3.1/0.054, 3.3/0.108, 3.9/0.108, 5.5/0.108 | 5 |

Netlist characterised per cell:

- dulow_aoi21_1: klayout-pex, 5 arcs, 8 leakage states
- dulow_buf_2: klayout-pex, 1 arcs, 2 leakage states
- dulow_dfrbp_1: klayout-pex, 0 arcs, 12 leakage states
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

One simulation = one independent cell instance in a deck (one input edge pair at one table point, measuring every arc of that input and state: dulow_fa_1's S and CO arcs of one input share an instance, both outputs loaded; or one leakage state). One deck per instance group (an input in one state of the others) and input transition, holding its four loads; all leakage states share one DC operating-point deck.

Time step: ngspice's error control (trtol 0.3, chgtol 1e-18 C: the default 1e-14 C is above every charge of these cells, so the default control did not act), bounded by the faster of the input transition and the FO1 output transition; breakpoints on every integration bound. Delays and transitions come from the waveforms: output crossings on the cubic through the four nearest samples (linear interpolation as in .meas needs about twice the samples for the same error). The window is the input ramp plus 8 FO8 output transitions (twice that for 3-stacks; settle check on every point).

## Accuracy

(no accuracy run recorded: `python -m dulow.characterise --accuracy reports/characterisation-accuracy.md`)
