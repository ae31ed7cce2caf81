# Two chained slices of the accumulator, extracted (issue 9)

Written by `python -m dulow.slice` (`make slice`; run by tests/test_slice.py).

1. The tiler lays out `dulow_acc2` (two slices, the same cells, tiler and router as dulow_acc16)
   into build/slice/, with its internal nets named on Metal3 so the extraction keeps their names.
2. klayout-pex (2.5D) extracts it against the tiler's CDL (written from the gate-level netlist).
3. ngspice at the library VDD: rst_n low, then x = 01 on every rising clk edge (period 1 ms):
   sum goes 1, 2, 3, 0, 1. Every cycle's sum is checked (the flip-flops capture at that corner),
   and on the carry path the 50 % delays of each stage are measured where the stage alone
   switches: clock buffer clk -> clk_g0, flip-flop CLK -> Q (sum[0]), slice 0 A -> CO (c1) and
   A -> S (d0), slice 1 CI -> S (d1).
4. Each stage is looked up in the Liberty tables of the same corner: the arc with the same
   related pin, `when` state and output edge, at the input slew measured in the same run (20-80 %)
   and the load = the receivers' Liberty pin capacitances + the net's wire capacitance (the
   extracted capacitance of the macro net less that of the cell pins in the cells' own
   extractions). Table and simulation must agree within 10 %.
5. Sum and carry timing: the arrival times, from the clk pin's 50 % crossing, at the sum[0],
   carry (c1) and sum-input (d0, d1) nets at every edge, simulated, against the same arrivals
   propagated through the Liberty tables as a static timing analyser does (each stage's delay
   and output transition from its tables, the next stage's input transition being the table's
   transition, only the clk pin's transition taken from the bench). They must agree within 10 %.
   A stage's delay also depends on the shape of its input edge, which NLDM tables describe by
   the 20-80 % transition alone (measured on the extracted provisional dulow_fa_1 at tt, A->S:
   -4 % to +9 % between a linear ramp, a flip-flop's Q and an inverter's output of equal
   transition): single stages scatter more than arrivals.

Wire capacitance per net (fF): VSS 32.39, c1 2.77, clk 0.49, clk_g0 7.15, d0 1.56, d1 1.58, rst_g0 8.62, rst_n 0.78, sum[0] 4.83, sum[1] 6.39, x[0] 1.28, x[1] 1.22.

## tt, VDD = 0.28 V

clk slew (20-80 %) 4.3 us.

Captured sum after each rising edge (expected / simulated): 1/1, 2/2, 3/3, 0/0, 1/1 -> **pass**

Sum and carry arrival times from the clk pin (50 %), simulated and propagated through the Liberty tables:

| edge | net | out | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---:|---:|---:|---|
| 0 | clk_g0 | rise | 5.158 | 5.158 | -0.0 % | pass |
| 0 | sum[0] | rise | 8.241 | 8.049 | +2.4 % | pass |
| 0 | c1 | rise | 15.287 | 15.095 | +1.3 % | pass |
| 0 | d0 | fall | 16.557 | 16.841 | -1.7 % | pass |
| 0 | d1 | rise | 20.925 | 21.110 | -0.9 % | pass |
| 1 | clk_g0 | rise | 5.158 | 5.158 | +0.0 % | pass |
| 1 | sum[0] | fall | 7.649 | 7.448 | +2.7 % | pass |
| 1 | c1 | fall | 14.028 | 13.848 | +1.3 % | pass |
| 1 | d0 | rise | 15.642 | 15.689 | -0.3 % | pass |
| 2 | clk_g0 | rise | 5.158 | 5.158 | +0.0 % | pass |
| 2 | sum[0] | rise | 8.243 | 8.049 | +2.4 % | pass |
| 2 | c1 | rise | 15.308 | 15.095 | +1.4 % | pass |
| 2 | d0 | fall | 16.561 | 16.841 | -1.7 % | pass |
| 2 | d1 | fall | 24.257 | 24.379 | -0.5 % | pass |
| 3 | clk_g0 | rise | 5.158 | 5.158 | -0.0 % | pass |
| 3 | sum[0] | fall | 7.593 | 7.448 | +2.0 % | pass |
| 3 | c1 | fall | 14.235 | 13.848 | +2.8 % | pass |
| 3 | d0 | rise | 15.489 | 15.689 | -1.3 % | pass |
| 4 | clk_g0 | rise | 5.158 | 5.158 | -0.0 % | pass |
| 4 | sum[0] | rise | 8.241 | 8.049 | +2.4 % | pass |
| 4 | c1 | rise | 15.287 | 15.095 | +1.3 % | pass |
| 4 | d0 | fall | 16.557 | 16.841 | -1.7 % | pass |
| 4 | d1 | rise | 20.925 | 21.110 | -0.9 % | pass |

Single stages (table at the simulated input transition):

| edge | stage | net | out | state | input slew (us) | load (fF) | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---|---|---:|---:|---:|---:|---:|---|
| 0 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 4.300 | 11.33 | 5.158 | 5.158 | -0.0 % | pass |
| 0 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 0.957 | 17.40 | 3.083 | 2.871 | +7.4 % | pass |
| 0 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 0.659 | 11.98 | 7.046 | 7.070 | -0.3 % | pass |
| 0 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 0.659 | 8.12 | 8.317 | 8.816 | -5.7 % | pass |
| 0 | s1_fa CI->S | c1->d1 | rise | !A&!B | 2.064 | 8.14 | 5.638 | 5.968 | -5.5 % | pass |
| 1 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 4.300 | 11.33 | 5.158 | 5.158 | +0.0 % | pass |
| 1 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 0.957 | 17.40 | 2.491 | 2.270 | +9.7 % | pass |
| 1 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 0.850 | 11.98 | 6.379 | 6.397 | -0.3 % | pass |
| 1 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 0.850 | 8.12 | 7.993 | 8.238 | -3.0 % | pass |
| 2 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 4.300 | 11.33 | 5.158 | 5.158 | +0.0 % | pass |
| 2 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 0.957 | 17.40 | 3.084 | 2.872 | +7.4 % | pass |
| 2 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 0.659 | 11.98 | 7.066 | 7.070 | -0.1 % | pass |
| 2 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 0.659 | 8.12 | 8.318 | 8.816 | -5.6 % | pass |
| 2 | s1_fa CI->S | c1->d1 | fall | A&!B | 2.124 | 8.14 | 8.948 | 9.272 | -3.5 % | pass |
| 3 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 4.300 | 11.33 | 5.158 | 5.158 | -0.0 % | pass |
| 3 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 0.957 | 17.40 | 2.436 | 2.270 | +7.3 % | pass |
| 3 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 0.830 | 11.98 | 6.642 | 6.386 | +4.0 % | pass |
| 3 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 0.830 | 8.12 | 7.896 | 8.226 | -4.0 % | pass |
| 4 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 4.300 | 11.33 | 5.158 | 5.158 | -0.0 % | pass |
| 4 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 0.957 | 17.40 | 3.083 | 2.871 | +7.4 % | pass |
| 4 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 0.659 | 11.98 | 7.046 | 7.070 | -0.3 % | pass |
| 4 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 0.659 | 8.12 | 8.317 | 8.816 | -5.7 % | pass |
| 4 | s1_fa CI->S | c1->d1 | rise | !A&!B | 2.064 | 8.14 | 5.638 | 5.968 | -5.5 % | pass |

## ss, VDD = 0.28 V

clk slew (20-80 %) 30 us.

Captured sum after each rising edge (expected / simulated): 1/1, 2/2, 3/3, 0/0, 1/1 -> **pass**

Sum and carry arrival times from the clk pin (50 %), simulated and propagated through the Liberty tables:

| edge | net | out | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---:|---:|---:|---|
| 0 | clk_g0 | rise | 59.947 | 59.207 | +1.2 % | pass |
| 0 | sum[0] | rise | 90.635 | 88.455 | +2.5 % | pass |
| 0 | c1 | rise | 209.612 | 206.958 | +1.3 % | pass |
| 0 | d0 | fall | 226.669 | 235.519 | -3.8 % | pass |
| 0 | d1 | rise | 299.839 | 302.206 | -0.8 % | pass |
| 1 | clk_g0 | rise | 59.836 | 59.207 | +1.1 % | pass |
| 1 | sum[0] | fall | 85.073 | 83.087 | +2.4 % | pass |
| 1 | c1 | fall | 160.685 | 161.198 | -0.3 % | pass |
| 1 | d0 | rise | 186.771 | 187.338 | -0.3 % | pass |
| 2 | clk_g0 | rise | 59.850 | 59.207 | +1.1 % | pass |
| 2 | sum[0] | rise | 90.527 | 88.455 | +2.3 % | pass |
| 2 | c1 | rise | 209.060 | 206.958 | +1.0 % | pass |
| 2 | d0 | fall | 225.951 | 235.519 | -4.1 % | pass |
| 2 | d1 | fall | 349.089 | 356.921 | -2.2 % | pass |
| 3 | clk_g0 | rise | 59.814 | 59.207 | +1.0 % | pass |
| 3 | sum[0] | fall | 84.729 | 83.087 | +2.0 % | pass |
| 3 | c1 | fall | 165.732 | 161.198 | +2.8 % | pass |
| 3 | d0 | rise | 185.706 | 187.338 | -0.9 % | pass |
| 4 | clk_g0 | rise | 59.829 | 59.207 | +1.0 % | pass |
| 4 | sum[0] | rise | 90.509 | 88.455 | +2.3 % | pass |
| 4 | c1 | rise | 208.888 | 206.958 | +0.9 % | pass |
| 4 | d0 | fall | 225.912 | 235.519 | -4.1 % | pass |
| 4 | d1 | rise | 297.728 | 302.206 | -1.5 % | pass |

Single stages (table at the simulated input transition):

| edge | stage | net | out | state | input slew (us) | load (fF) | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---|---|---:|---:|---:|---:|---:|---|
| 0 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 11.22 | 59.947 | 59.207 | +1.2 % | pass |
| 0 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 10.278 | 17.20 | 30.689 | 29.110 | +5.4 % | pass |
| 0 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 5.081 | 11.91 | 118.976 | 118.669 | +0.3 % | pass |
| 0 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 5.081 | 8.07 | 136.034 | 147.235 | -7.6 % | pass |
| 0 | s1_fa CI->S | c1->d1 | rise | !A&!B | 25.707 | 8.09 | 90.227 | 95.111 | -5.1 % | pass |
| 1 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 11.22 | 59.836 | 59.207 | +1.1 % | pass |
| 1 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 10.274 | 17.20 | 25.237 | 23.738 | +6.3 % | pass |
| 1 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 10.017 | 11.91 | 75.612 | 77.868 | -2.9 % | pass |
| 1 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 10.017 | 8.07 | 101.698 | 104.009 | -2.2 % | pass |
| 2 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 11.22 | 59.850 | 59.207 | +1.1 % | pass |
| 2 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 10.281 | 17.20 | 30.677 | 29.112 | +5.4 % | pass |
| 2 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 5.091 | 11.91 | 118.533 | 118.675 | -0.1 % | pass |
| 2 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 5.091 | 8.07 | 135.424 | 147.241 | -8.0 % | pass |
| 2 | s1_fa CI->S | c1->d1 | fall | A&!B | 26.274 | 8.09 | 140.029 | 150.133 | -6.7 % | pass |
| 3 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 11.22 | 59.814 | 59.207 | +1.0 % | pass |
| 3 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 10.266 | 17.20 | 24.915 | 23.733 | +5.0 % | pass |
| 3 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 9.842 | 11.91 | 81.003 | 77.764 | +4.2 % | pass |
| 3 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 9.842 | 8.07 | 100.977 | 103.905 | -2.8 % | pass |
| 4 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 11.22 | 59.829 | 59.207 | +1.0 % | pass |
| 4 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 10.274 | 17.20 | 30.680 | 29.107 | +5.4 % | pass |
| 4 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 5.090 | 11.91 | 118.379 | 118.674 | -0.2 % | pass |
| 4 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 5.090 | 8.07 | 135.403 | 147.241 | -8.0 % | pass |
| 4 | s1_fa CI->S | c1->d1 | rise | !A&!B | 25.667 | 8.09 | 88.840 | 95.087 | -6.6 % | pass |
