# Characterisation run: the always-on set

Written by `make aon` (`python -m dulow.characterise --build ... --temp -40 --temp 85`; run times: build/dulow-lib-aon/times.json), every (corner, temperature) point in one pass, each point's probe, axes and decks its own, at most `-j` ngspice processes over all of them. Temperatures: -40 C, 85 C (the always-on set of brief M6); one Liberty per point, `dulow_ss_0p30V_m40C.lib` and so on.

| corner | T (C) | VDD | simulations (instances) | ngspice decks | slews (us) | loads (fF) | windows / max steps per slew (us) | flip-flop window P (us) |
|---|---:|---:|---:|---:|---|---|---|---:|
| tt | -40 | 0.3 | 874 | 124 | 0.74, 2.5, 8.3, 28 | 1.2, 2.3, 7, 19 | 56/1.48, 59/2.98, 69/1.49, 100/1.49 | 93 |
| tt | 85 | 0.3 | 874 | 124 | 0.028, 0.11, 0.4, 1.5 | 1.2, 2.5, 7.5, 20 | 3/0.056, 3.2/0.112, 3.6/0.0561, 5.5/0.0561 | 5 |
| ss | -40 | 0.3 | 874 | 124 | 20, 55, 160, 440 | 1.1, 2.2, 6.6, 18 | 920/40, 980/78.1, 1200/39, 1600/39 | 1500 |
| ss | 85 | 0.3 | 874 | 124 | 0.17, 0.57, 1.9, 6.3 | 1.2, 2.3, 7, 19 | 13/0.34, 14/0.688, 16/0.344, 23/0.344 | 21 |
| ff | -40 | 0.3 | 875 | 125 | 0.036, 0.12, 0.39, 1.3 | 1.2, 2.4, 7.1, 19 | 2.7/0.072, 2.8/0.142, 3.3/0.071, 4.8/0.071 | 4.3 |
| ff | 85 | 0.3 | 874 | 124 | 0.0062, 0.024, 0.092, 0.35 | 1.3, 2.7, 8, 21 | 0.72/0.0124, 0.75/0.0247, 0.86/0.0124, 1.3/0.0124 | 1.2 |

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

One simulation = one independent cell instance in a deck (one input edge pair at one table point, measuring every arc of that input and state: dulow_fa_1's S and CO arcs of one input share an instance, both outputs loaded; or one leakage state). One deck per instance group (an input in one state of the others) and input transition, holding its four loads; the leakage states of each cell share one DC operating-point deck (one per cell: see `plan_decks`). A timing deck runs the four input transitions of its group one after the other in one ngspice run (the netlist expanded once, the sources altered between transients); a flip-flop constraint's coarse sweep is one ngspice run likewise, its bisection one run a point.

Flip-flop leakage: every state (D, CLK, RESET_B, stored Q) is reached by one documented sequence (`ff_leak_sequence`: clear, release, a CLK edge storing Q, then CLK, D and RESET_B moved to the state), shared with the transient bench of tests/test_lib.py; its level is the DC operating point at the state's inputs, seeded (.nodeset) with every node's voltage at the end of the sequence (a short transient of 5 P, then one .op deck). A long hold was not enough: a stack node held only by leakage (NJ, between the slave feedback's two off NMOS in CLK=1, Q=0 states) settles with a time constant of ~1.5 ms at ss (the former 9 P = 3 ms hold read 0.4252 pW for !D&CLK&RESET_B&!Q, the settled level is 0.4373 pW). The level is unique per state: operating points seeded with each internal node at 0 or VDD instead (tt, ff, ss) give the same leakage or flip the stored Q; the characteriser fails if Q at the operating point is not the state's. The former 16 % disagreement at ff (!D&!CLK&RESET_B&Q: 50.2 pW in the Liberty, 43.1 pW in the bench) was the bench's: with ngspice's default charge tolerance (1e-14 C, above every node charge of the cell) its 5 us steps lost the stored 1 when D fell, and it measured the !Q state (43.09 pW in the Liberty).

Time step: ngspice's error control (trtol 0.3, chgtol 1e-18 C: the default 1e-14 C is above every charge of these cells, so the default control did not act; abstol 1e-14 A, below the capacitor currents at ss), bounded by 2 x min(input transition, FO1 output transition) for input transitions up to the FO8 output transition, the FO1 output transition beyond, inside a dense region after each input edge (its ramp plus 12 FO8 output transitions of the library inverter, the slower of rise and fall; a breakpoint every 1.8 maximum steps; every output crossing and the supply current above 10 % of its peak checked to fall inside it), the window / 160 outside it (combinational decks, where that saves timepoints; flip-flop clock-to-Q decks: the first bound throughout) (flip-flop constraint and leakage decks: P / 10); breakpoints on every integration bound. Delays and transitions come from the waveforms: output crossings on the cubic through the four nearest samples (linear interpolation as in .meas needs about twice the samples for the same error). The window is the input ramp plus 8 FO8 output transitions (twice that for 3-stacks; settle check on every point).

Probe (the library inverter, FO1 and FO8): tt -40 C window 340 us, maximum step 0.15 us (2 runs); tt 85 C window 19 us, maximum step 0.0056 us (2 runs); ss -40 C window 5600 us, maximum step 3.9 us (3 runs); ss 85 C window 79 us, maximum step 0.034 us (2 runs); ff -40 C window 16 us, maximum step 0.0071 us (2 runs); ff 85 C window 4.4 us, maximum step 0.0012 us (2 runs) (`probe`: the window and step scale with the corner and temperature).

## Accuracy

Against a fine-step reference of the same decks on a stated sample of every cell and entry type at every corner at 25 C: reports/characterisation-reference.md (`python -m dulow.reference`, checked by tests/test_reference.py). The always-on set (tt, ss, ff at the other temperatures) against benches of its own: one delay table entry and one leakage state of every cell at each of those points, re-simulated within 10 % (tests/test_aon.py, brief M6).
