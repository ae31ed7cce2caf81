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

Wire capacitance per net (fF): VSS 32.39, c1 2.77, clk 0.49, clk_g0 7.15, d0 1.56, d1 1.58, rst_g0 8.62, rst_n 0.78, sum[0] 4.83, sum[1] 6.39, x[0] 1.28, x[1] 1.22.

## tt, VDD = 0.28 V

clk slew (20-80 %) 3.4 us.

Captured sum after each rising edge (expected / simulated): 1/1, 2/2, 3/3, 0/0, 1/1 -> **pass**

Sum and carry arrival times from the clk pin (50 %), simulated and propagated through the Liberty tables:

| edge | net | out | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---:|---:|---:|---|
| 0 | clk_g0 | rise | 4.602 | 4.601 | +0.0 % | pass |
| 0 | sum[0] | rise | 7.675 | 7.489 | +2.5 % | pass |
| 0 | c1 | rise | 14.712 | 14.537 | +1.2 % | pass |
| 0 | d0 | fall | 15.982 | 16.282 | -1.8 % | pass |
| 0 | d1 | rise | 20.349 | 20.550 | -1.0 % | pass |
| 1 | clk_g0 | rise | 4.602 | 4.601 | +0.0 % | pass |
| 1 | sum[0] | fall | 7.080 | 6.889 | +2.8 % | pass |
| 1 | c1 | fall | 13.457 | 13.292 | +1.2 % | pass |
| 1 | d0 | rise | 15.071 | 15.131 | -0.4 % | pass |
| 2 | clk_g0 | rise | 4.602 | 4.601 | +0.0 % | pass |
| 2 | sum[0] | rise | 7.677 | 7.489 | +2.5 % | pass |
| 2 | c1 | rise | 14.734 | 14.537 | +1.4 % | pass |
| 2 | d0 | fall | 15.985 | 16.282 | -1.8 % | pass |
| 2 | d1 | fall | 23.679 | 23.823 | -0.6 % | pass |
| 3 | clk_g0 | rise | 4.601 | 4.601 | +0.0 % | pass |
| 3 | sum[0] | fall | 7.024 | 6.889 | +2.0 % | pass |
| 3 | c1 | fall | 13.662 | 13.292 | +2.8 % | pass |
| 3 | d0 | rise | 14.916 | 15.131 | -1.4 % | pass |
| 4 | clk_g0 | rise | 4.602 | 4.601 | +0.0 % | pass |
| 4 | sum[0] | rise | 7.675 | 7.489 | +2.5 % | pass |
| 4 | c1 | rise | 14.712 | 14.537 | +1.2 % | pass |
| 4 | d0 | fall | 15.982 | 16.282 | -1.8 % | pass |
| 4 | d1 | rise | 20.349 | 20.550 | -1.0 % | pass |

Single stages (table at the simulated input transition):

| edge | stage | net | out | state | input slew (us) | load (fF) | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---|---|---:|---:|---:|---:|---:|---|
| 0 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 3.400 | 11.33 | 4.602 | 4.601 | +0.0 % | pass |
| 0 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 0.950 | 17.42 | 3.074 | 2.865 | +7.3 % | pass |
| 0 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 0.634 | 11.99 | 7.037 | 7.058 | -0.3 % | pass |
| 0 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 0.634 | 8.12 | 8.306 | 8.803 | -5.6 % | pass |
| 0 | s1_fa CI->S | c1->d1 | rise | !A&!B | 2.062 | 8.14 | 5.637 | 5.962 | -5.5 % | pass |
| 1 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 3.400 | 11.33 | 4.602 | 4.601 | +0.0 % | pass |
| 1 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 0.950 | 17.42 | 2.478 | 2.265 | +9.4 % | pass |
| 1 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 0.831 | 11.99 | 6.377 | 6.388 | -0.2 % | pass |
| 1 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 0.831 | 8.12 | 7.992 | 8.227 | -2.9 % | pass |
| 2 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 3.400 | 11.33 | 4.602 | 4.601 | +0.0 % | pass |
| 2 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 0.950 | 17.42 | 3.075 | 2.865 | +7.3 % | pass |
| 2 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 0.634 | 11.99 | 7.056 | 7.058 | -0.0 % | pass |
| 2 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 0.634 | 8.12 | 8.308 | 8.803 | -5.6 % | pass |
| 2 | s1_fa CI->S | c1->d1 | fall | A&!B | 2.124 | 8.14 | 8.946 | 9.273 | -3.5 % | pass |
| 3 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 3.400 | 11.33 | 4.601 | 4.601 | +0.0 % | pass |
| 3 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 0.950 | 17.42 | 2.422 | 2.265 | +7.0 % | pass |
| 3 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 0.816 | 11.99 | 6.639 | 6.379 | +4.1 % | pass |
| 3 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 0.816 | 8.12 | 7.893 | 8.218 | -4.0 % | pass |
| 4 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 3.400 | 11.33 | 4.602 | 4.601 | +0.0 % | pass |
| 4 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 0.950 | 17.42 | 3.074 | 2.865 | +7.3 % | pass |
| 4 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 0.634 | 11.99 | 7.037 | 7.058 | -0.3 % | pass |
| 4 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 0.634 | 8.12 | 8.306 | 8.803 | -5.6 % | pass |
| 4 | s1_fa CI->S | c1->d1 | rise | !A&!B | 2.062 | 8.14 | 5.637 | 5.962 | -5.5 % | pass |

## ss, VDD = 0.28 V

clk slew (20-80 %) 30 us.

Captured sum after each rising edge (expected / simulated): 1/1, 2/2, 3/3, 0/0, 1/1 -> **pass**

Sum and carry arrival times from the clk pin (50 %), simulated and propagated through the Liberty tables:

| edge | net | out | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---:|---:|---:|---|
| 0 | clk_g0 | rise | 59.947 | 59.211 | +1.2 % | pass |
| 0 | sum[0] | rise | 90.635 | 88.456 | +2.5 % | pass |
| 0 | c1 | rise | 209.612 | 206.952 | +1.3 % | pass |
| 0 | d0 | fall | 226.669 | 235.530 | -3.8 % | pass |
| 0 | d1 | rise | 299.839 | 302.172 | -0.8 % | pass |
| 1 | clk_g0 | rise | 59.836 | 59.211 | +1.1 % | pass |
| 1 | sum[0] | fall | 85.073 | 83.091 | +2.4 % | pass |
| 1 | c1 | fall | 160.685 | 161.203 | -0.3 % | pass |
| 1 | d0 | rise | 186.771 | 187.294 | -0.3 % | pass |
| 2 | clk_g0 | rise | 59.850 | 59.211 | +1.1 % | pass |
| 2 | sum[0] | rise | 90.527 | 88.456 | +2.3 % | pass |
| 2 | c1 | rise | 209.060 | 206.952 | +1.0 % | pass |
| 2 | d0 | fall | 225.951 | 235.530 | -4.1 % | pass |
| 2 | d1 | fall | 349.089 | 356.943 | -2.2 % | pass |
| 3 | clk_g0 | rise | 59.814 | 59.211 | +1.0 % | pass |
| 3 | sum[0] | fall | 84.729 | 83.091 | +2.0 % | pass |
| 3 | c1 | fall | 165.732 | 161.203 | +2.8 % | pass |
| 3 | d0 | rise | 185.706 | 187.294 | -0.8 % | pass |
| 4 | clk_g0 | rise | 59.829 | 59.211 | +1.0 % | pass |
| 4 | sum[0] | rise | 90.509 | 88.456 | +2.3 % | pass |
| 4 | c1 | rise | 208.888 | 206.952 | +0.9 % | pass |
| 4 | d0 | fall | 225.912 | 235.530 | -4.1 % | pass |
| 4 | d1 | rise | 297.728 | 302.172 | -1.5 % | pass |

Single stages (table at the simulated input transition):

| edge | stage | net | out | state | input slew (us) | load (fF) | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---|---|---:|---:|---:|---:|---:|---|
| 0 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 11.22 | 59.947 | 59.211 | +1.2 % | pass |
| 0 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 10.278 | 17.20 | 30.689 | 29.107 | +5.4 % | pass |
| 0 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 5.081 | 11.91 | 118.976 | 118.665 | +0.3 % | pass |
| 0 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 5.081 | 8.07 | 136.034 | 147.240 | -7.6 % | pass |
| 0 | s1_fa CI->S | c1->d1 | rise | !A&!B | 25.707 | 8.09 | 90.227 | 95.072 | -5.1 % | pass |
| 1 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 11.22 | 59.836 | 59.211 | +1.1 % | pass |
| 1 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 10.274 | 17.20 | 25.237 | 23.738 | +6.3 % | pass |
| 1 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 10.017 | 11.91 | 75.612 | 77.869 | -2.9 % | pass |
| 1 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 10.017 | 8.07 | 101.698 | 103.961 | -2.2 % | pass |
| 2 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 11.22 | 59.850 | 59.211 | +1.1 % | pass |
| 2 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 10.281 | 17.20 | 30.677 | 29.109 | +5.4 % | pass |
| 2 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 5.091 | 11.91 | 118.533 | 118.671 | -0.1 % | pass |
| 2 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 5.091 | 8.07 | 135.424 | 147.246 | -8.0 % | pass |
| 2 | s1_fa CI->S | c1->d1 | fall | A&!B | 26.274 | 8.09 | 140.029 | 150.153 | -6.7 % | pass |
| 3 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 11.22 | 59.814 | 59.211 | +1.0 % | pass |
| 3 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 10.266 | 17.20 | 24.915 | 23.733 | +5.0 % | pass |
| 3 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 9.842 | 11.91 | 81.003 | 77.765 | +4.2 % | pass |
| 3 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 9.842 | 8.07 | 100.977 | 103.856 | -2.8 % | pass |
| 4 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 11.22 | 59.829 | 59.211 | +1.0 % | pass |
| 4 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 10.274 | 17.20 | 30.680 | 29.104 | +5.4 % | pass |
| 4 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 5.090 | 11.91 | 118.379 | 118.670 | -0.2 % | pass |
| 4 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 5.090 | 8.07 | 135.403 | 147.245 | -8.0 % | pass |
| 4 | s1_fa CI->S | c1->d1 | rise | !A&!B | 25.667 | 8.09 | 88.840 | 95.047 | -6.5 % | pass |
