# Characterisation run

Written by `make lib` (`python -m dulow.characterise --build ... --temp 25`; run times: build/dulow-lib/times.json), every (corner, temperature) point in one pass, each point's probe, axes and decks its own, at most `-j` ngspice processes over all of them. Temperatures: 25 C (the 25 C set); one Liberty per point, `dulow_ss_0p30V_25C.lib` and so on.

| corner | T (C) | VDD | simulations (instances) | ngspice decks | slews (us) | loads (fF) | windows / max steps per slew (us) | flip-flop window P (us) |
|---|---:|---:|---:|---:|---|---|---|---:|
| tt | 25 | 0.3 | 874 | 124 | 0.1, 0.36, 1.2, 4.4 | 1.2, 2.4, 7.2, 19 | 8.9/0.2, 9.3/0.407, 11/0.204, 16/0.204 | 15 |
| ss | 25 | 0.3 | 874 | 124 | 1.1, 3.5, 11, 34 | 1.1, 2.2, 6.6, 18 | 70/2.2, 74/4.51, 87/2.26, 130/2.26 | 110 |
| ff | 25 | 0.3 | 877 | 127 | 0.011, 0.042, 0.15, 0.54 | 1.3, 2.5, 7.6, 20 | 1.1/0.022, 1.2/0.0459, 1.3/0.023, 2/0.023 | 1.8 |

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

Probe (the library inverter, FO1 and FO8): tt 25 C window 55 us, maximum step 0.02 us (2 runs); ss 25 C window 430 us, maximum step 0.23 us (2 runs); ff 25 C window 6.8 us, maximum step 0.0023 us (2 runs) (`probe`: the window and step scale with the corner and temperature).

## Accuracy

Against a fine-step reference of the same decks on a stated sample of every cell and entry type at every corner at 25 C: reports/characterisation-reference.md (`python -m dulow.reference`, checked by tests/test_reference.py). The always-on set (tt, ss, ff at the other temperatures) against benches of its own: one delay table entry and one leakage state of every cell at each of those points, re-simulated within 10 % (tests/test_aon.py, brief M6).
