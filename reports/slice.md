# Two chained slices of the accumulator, extracted (brief P2)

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

Wire capacitance per net (fF): VSS 29.38, c1 3.47, clk 0.38, clk_g0 6.26, d0 1.72, d1 2.12, rst_g0 8.47, rst_n 0.87, sum[0] 4.97, sum[1] 7.54, x[0] 1.59, x[1] 1.45.

## tt, VDD = 0.30 V, 25 C

clk slew (20-80 %) 1.2 us.

Captured sum after each rising edge (expected / simulated): 1/1, 2/2, 3/3, 0/0, 1/1 -> **pass**

Sum and carry arrival times from the clk pin (50 %), simulated and propagated through the Liberty tables:

| edge | net | out | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---:|---:|---:|---|
| 0 | clk_g0 | rise | 1.981 | 1.979 | +0.1 % | pass |
| 0 | sum[0] | rise | 3.700 | 3.615 | +2.4 % | pass |
| 0 | c1 | rise | 7.494 | 7.403 | +1.2 % | pass |
| 0 | d0 | fall | 8.157 | 8.402 | -2.9 % | pass |
| 0 | d1 | rise | 10.417 | 10.545 | -1.2 % | pass |
| 1 | clk_g0 | rise | 1.982 | 1.979 | +0.1 % | pass |
| 1 | sum[0] | fall | 3.307 | 3.222 | +2.6 % | pass |
| 1 | c1 | fall | 6.284 | 6.270 | +0.2 % | pass |
| 1 | d0 | rise | 7.193 | 7.232 | -0.6 % | pass |
| 2 | clk_g0 | rise | 1.981 | 1.979 | +0.1 % | pass |
| 2 | sum[0] | rise | 3.702 | 3.615 | +2.4 % | pass |
| 2 | c1 | rise | 7.499 | 7.403 | +1.3 % | pass |
| 2 | d0 | fall | 8.160 | 8.402 | -2.9 % | pass |
| 2 | d1 | fall | 12.242 | 12.402 | -1.3 % | pass |
| 3 | clk_g0 | rise | 1.981 | 1.979 | +0.1 % | pass |
| 3 | sum[0] | fall | 3.274 | 3.222 | +1.6 % | pass |
| 3 | c1 | fall | 6.518 | 6.270 | +3.9 % | pass |
| 3 | d0 | rise | 7.129 | 7.232 | -1.4 % | pass |
| 4 | clk_g0 | rise | 1.981 | 1.979 | +0.1 % | pass |
| 4 | sum[0] | rise | 3.700 | 3.615 | +2.4 % | pass |
| 4 | c1 | rise | 7.494 | 7.403 | +1.2 % | pass |
| 4 | d0 | fall | 8.157 | 8.402 | -2.9 % | pass |
| 4 | d1 | rise | 10.417 | 10.545 | -1.2 % | pass |

Single stages (table at the simulated input transition):

| edge | stage | net | out | state | input slew (us) | load (fF) | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---|---|---:|---:|---:|---:|---:|---|
| 0 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 1.200 | 10.46 | 1.981 | 1.979 | +0.1 % | pass |
| 0 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 0.396 | 15.38 | 1.719 | 1.621 | +6.0 % | pass |
| 0 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 0.351 | 11.44 | 3.794 | 3.793 | +0.0 % | pass |
| 0 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 0.351 | 8.28 | 4.458 | 4.791 | -7.0 % | pass |
| 0 | s1_fa CI->S | c1->d1 | rise | !A&!B | 0.951 | 8.68 | 2.923 | 3.124 | -6.4 % | pass |
| 1 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 1.200 | 10.46 | 1.982 | 1.979 | +0.1 % | pass |
| 1 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 0.396 | 15.38 | 1.325 | 1.229 | +7.8 % | pass |
| 1 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 0.443 | 11.44 | 2.978 | 3.036 | -1.9 % | pass |
| 1 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 0.443 | 8.28 | 3.886 | 3.998 | -2.8 % | pass |
| 2 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 1.200 | 10.46 | 1.981 | 1.979 | +0.1 % | pass |
| 2 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 0.396 | 15.38 | 1.720 | 1.621 | +6.1 % | pass |
| 2 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 0.351 | 11.44 | 3.797 | 3.793 | +0.1 % | pass |
| 2 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 0.351 | 8.28 | 4.458 | 4.791 | -7.0 % | pass |
| 2 | s1_fa CI->S | c1->d1 | fall | A&!B | 0.980 | 8.68 | 4.743 | 4.998 | -5.1 % | pass |
| 3 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 1.200 | 10.46 | 1.981 | 1.979 | +0.1 % | pass |
| 3 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 0.396 | 15.38 | 1.292 | 1.229 | +5.2 % | pass |
| 3 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 0.433 | 11.44 | 3.244 | 3.030 | +7.1 % | pass |
| 3 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 0.433 | 8.28 | 3.855 | 3.992 | -3.4 % | pass |
| 4 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 1.200 | 10.46 | 1.981 | 1.979 | +0.1 % | pass |
| 4 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 0.396 | 15.38 | 1.719 | 1.621 | +6.0 % | pass |
| 4 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 0.351 | 11.44 | 3.794 | 3.793 | +0.0 % | pass |
| 4 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 0.351 | 8.28 | 4.458 | 4.791 | -7.0 % | pass |
| 4 | s1_fa CI->S | c1->d1 | rise | !A&!B | 0.951 | 8.68 | 2.923 | 3.124 | -6.4 % | pass |

## ss, VDD = 0.30 V, 25 C

clk slew (20-80 %) 11 us.

Captured sum after each rising edge (expected / simulated): 1/1, 2/2, 3/3, 0/0, 1/1 -> **pass**

Sum and carry arrival times from the clk pin (50 %), simulated and propagated through the Liberty tables:

| edge | net | out | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---:|---:|---:|---|
| 0 | clk_g0 | rise | 26.879 | 26.554 | +1.2 % | pass |
| 0 | sum[0] | rise | 43.591 | 42.595 | +2.3 % | pass |
| 0 | c1 | rise | 106.518 | 105.177 | +1.3 % | pass |
| 0 | d0 | fall | 115.886 | 121.809 | -4.9 % | pass |
| 0 | d1 | rise | 152.326 | 153.968 | -1.1 % | pass |
| 1 | clk_g0 | rise | 26.842 | 26.554 | +1.1 % | pass |
| 1 | sum[0] | fall | 39.721 | 38.924 | +2.0 % | pass |
| 1 | c1 | fall | 75.397 | 76.454 | -1.4 % | pass |
| 1 | d0 | rise | 89.446 | 89.800 | -0.4 % | pass |
| 2 | clk_g0 | rise | 26.831 | 26.554 | +1.0 % | pass |
| 2 | sum[0] | rise | 43.548 | 42.595 | +2.2 % | pass |
| 2 | c1 | rise | 106.241 | 105.177 | +1.0 % | pass |
| 2 | d0 | fall | 115.596 | 121.809 | -5.1 % | pass |
| 2 | d1 | fall | 180.728 | 186.145 | -2.9 % | pass |
| 3 | clk_g0 | rise | 26.839 | 26.554 | +1.1 % | pass |
| 3 | sum[0] | fall | 39.531 | 38.924 | +1.6 % | pass |
| 3 | c1 | fall | 79.943 | 76.454 | +4.6 % | pass |
| 3 | d0 | rise | 89.028 | 89.800 | -0.9 % | pass |
| 4 | clk_g0 | rise | 26.827 | 26.554 | +1.0 % | pass |
| 4 | sum[0] | rise | 43.532 | 42.595 | +2.2 % | pass |
| 4 | c1 | rise | 106.218 | 105.177 | +1.0 % | pass |
| 4 | d0 | fall | 115.572 | 121.809 | -5.1 % | pass |
| 4 | d1 | rise | 151.430 | 153.968 | -1.6 % | pass |

Single stages (table at the simulated input transition):

| edge | stage | net | out | state | input slew (us) | load (fF) | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---|---|---:|---:|---:|---:|---:|---|
| 0 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 11.000 | 10.34 | 26.879 | 26.554 | +1.2 % | pass |
| 0 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 4.374 | 15.17 | 16.711 | 15.976 | +4.6 % | pass |
| 0 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 2.698 | 11.37 | 62.928 | 62.631 | +0.5 % | pass |
| 0 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 2.698 | 8.23 | 72.296 | 79.263 | -8.8 % | pass |
| 0 | s1_fa CI->S | c1->d1 | rise | !A&!B | 12.130 | 8.64 | 45.807 | 48.852 | -6.2 % | pass |
| 1 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 11.000 | 10.34 | 26.842 | 26.554 | +1.1 % | pass |
| 1 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 4.381 | 15.17 | 12.879 | 12.309 | +4.6 % | pass |
| 1 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 5.048 | 11.37 | 35.676 | 37.361 | -4.5 % | pass |
| 1 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 5.048 | 8.23 | 49.725 | 50.706 | -1.9 % | pass |
| 2 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 11.000 | 10.34 | 26.831 | 26.554 | +1.0 % | pass |
| 2 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 4.373 | 15.17 | 16.716 | 15.976 | +4.6 % | pass |
| 2 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 2.701 | 11.37 | 62.693 | 62.633 | +0.1 % | pass |
| 2 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 2.701 | 8.23 | 72.048 | 79.265 | -9.1 % | pass |
| 2 | s1_fa CI->S | c1->d1 | fall | A&!B | 12.385 | 8.64 | 74.488 | 81.158 | -8.2 % | pass |
| 3 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 11.000 | 10.34 | 26.839 | 26.554 | +1.1 % | pass |
| 3 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 4.379 | 15.17 | 12.693 | 12.308 | +3.1 % | pass |
| 3 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 4.958 | 11.37 | 40.412 | 37.305 | +8.3 % | pass |
| 3 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 4.958 | 8.23 | 49.497 | 50.650 | -2.3 % | pass |
| 4 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 11.000 | 10.34 | 26.827 | 26.554 | +1.0 % | pass |
| 4 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 4.372 | 15.17 | 16.704 | 15.975 | +4.6 % | pass |
| 4 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 2.701 | 11.37 | 62.687 | 62.633 | +0.1 % | pass |
| 4 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 2.701 | 8.23 | 72.041 | 79.265 | -9.1 % | pass |
| 4 | s1_fa CI->S | c1->d1 | rise | !A&!B | 12.124 | 8.64 | 45.212 | 48.848 | -7.4 % | pass |
