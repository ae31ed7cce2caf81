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
   extractions). Per stage, table and simulation are compared (informative: see below).
5. Sum and carry timing: the arrival times, from the clk pin's 50 % crossing, at the sum[0],
   carry (c1) and sum-input (d0, d1) nets at every edge, simulated, against the same arrivals
   propagated through the Liberty tables as a static timing analyser does (each stage's delay
   and output transition from its tables, the next stage's input transition being the table's
   transition, only the clk pin's transition taken from the bench). They must agree within 10 %.
   A stage's delay depends on the shape of its input edge, which NLDM tables describe by the
   20-80 % transition alone (measured on the extracted dulow_fa_1 at tt, A->S: -4 % to +9 %
   between a linear ramp, a flip-flop's Q and an inverter's output of equal transition), so
   single stages scatter more than arrivals.

Layout and extraction: 113 s. Wire capacitance per net (fF): VSS 23.87, c1 1.94, clk 0.52, clk_g0 4.52, d0 1.48, d1 1.78, rst_g0 6.75, rst_n 0.82, sum[0] 3.63, sum[1] 4.93, x[0] 1.68, x[1] 1.69.

## tt, VDD = 0.28 V

clk slew (20-80 %) 4.3 us; ngspice 47 s.

Captured sum after each rising edge (expected / simulated): 1/1, 2/2, 3/3, 0/0, 1/1 -> **pass**

Sum and carry arrival times from the clk pin (50 %), simulated and propagated through the Liberty tables:

| edge | net | out | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---:|---:|---:|---|
| 0 | clk_g0 | rise | 5.003 | 5.006 | -0.1 % | pass |
| 0 | sum[0] | rise | 7.793 | 7.603 | +2.5 % | pass |
| 0 | c1 | rise | 9.220 | 8.985 | +2.6 % | pass |
| 0 | d0 | fall | 9.574 | 9.451 | +1.3 % | pass |
| 0 | d1 | rise | 10.324 | 10.169 | +1.5 % | pass |
| 1 | clk_g0 | rise | 5.003 | 5.006 | -0.1 % | pass |
| 1 | sum[0] | fall | 7.150 | 6.956 | +2.8 % | pass |
| 1 | c1 | fall | 8.394 | 8.064 | +4.1 % | pass |
| 1 | d0 | rise | 8.758 | 8.579 | +2.1 % | pass |
| 2 | clk_g0 | rise | 5.003 | 5.006 | -0.1 % | pass |
| 2 | sum[0] | rise | 7.794 | 7.603 | +2.5 % | pass |
| 2 | c1 | rise | 9.223 | 8.985 | +2.6 % | pass |
| 2 | d0 | fall | 9.575 | 9.451 | +1.3 % | pass |
| 2 | d1 | fall | 10.884 | 10.671 | +2.0 % | pass |
| 3 | clk_g0 | rise | 5.003 | 5.006 | -0.1 % | pass |
| 3 | sum[0] | fall | 7.103 | 6.956 | +2.1 % | pass |
| 3 | c1 | fall | 8.341 | 8.064 | +3.4 % | pass |
| 3 | d0 | rise | 8.712 | 8.579 | +1.6 % | pass |
| 4 | clk_g0 | rise | 5.003 | 5.006 | -0.1 % | pass |
| 4 | sum[0] | rise | 7.793 | 7.603 | +2.5 % | pass |
| 4 | c1 | rise | 9.220 | 8.985 | +2.6 % | pass |
| 4 | d0 | fall | 9.574 | 9.451 | +1.3 % | pass |
| 4 | d1 | rise | 10.324 | 10.169 | +1.5 % | pass |

Single stages (table at the simulated input transition):

| edge | stage | net | out | state | input slew (us) | load (fF) | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---|---|---:|---:|---:|---:|---:|---|
| 0 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 4.300 | 8.70 | 5.003 | 5.006 | -0.1 % | pass |
| 0 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 0.788 | 10.16 | 2.790 | 2.580 | +8.1 % | pass |
| 0 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 0.550 | 6.75 | 1.427 | 1.419 | +0.6 % | pass |
| 0 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 0.550 | 8.04 | 1.781 | 1.884 | -5.5 % | pass |
| 0 | s1_fa CI->S | c1->d1 | rise | !A&!B | 0.437 | 8.34 | 1.104 | 1.221 | -9.5 % | pass |
| 1 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 4.300 | 8.70 | 5.003 | 5.006 | -0.1 % | pass |
| 1 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 0.788 | 10.16 | 2.147 | 1.934 | +11.0 % | FAIL |
| 1 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 0.599 | 6.75 | 1.244 | 1.133 | +9.8 % | pass |
| 1 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 0.599 | 8.04 | 1.608 | 1.648 | -2.4 % | pass |
| 2 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 4.300 | 8.70 | 5.003 | 5.006 | -0.1 % | pass |
| 2 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 0.788 | 10.16 | 2.792 | 2.580 | +8.2 % | pass |
| 2 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 0.550 | 6.75 | 1.428 | 1.419 | +0.7 % | pass |
| 2 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 0.550 | 8.04 | 1.781 | 1.884 | -5.5 % | pass |
| 2 | s1_fa CI->S | c1->d1 | fall | A&!B | 0.437 | 8.34 | 1.661 | 1.721 | -3.4 % | pass |
| 3 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 4.300 | 8.70 | 5.003 | 5.006 | -0.1 % | pass |
| 3 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 0.788 | 10.16 | 2.100 | 1.934 | +8.6 % | pass |
| 3 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 0.590 | 6.75 | 1.238 | 1.129 | +9.7 % | pass |
| 3 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 0.590 | 8.04 | 1.609 | 1.643 | -2.1 % | pass |
| 4 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 4.300 | 8.70 | 5.003 | 5.006 | -0.1 % | pass |
| 4 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 0.788 | 10.16 | 2.790 | 2.580 | +8.1 % | pass |
| 4 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 0.550 | 6.75 | 1.427 | 1.419 | +0.6 % | pass |
| 4 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 0.550 | 8.04 | 1.781 | 1.884 | -5.5 % | pass |
| 4 | s1_fa CI->S | c1->d1 | rise | !A&!B | 0.437 | 8.34 | 1.104 | 1.221 | -9.5 % | pass |

## ss, VDD = 0.28 V

clk slew (20-80 %) 30 us; ngspice 8 s.

Captured sum after each rising edge (expected / simulated): 1/1, 2/2, 3/3, 0/0, 1/1 -> **pass**

Sum and carry arrival times from the clk pin (50 %), simulated and propagated through the Liberty tables:

| edge | net | out | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---:|---:|---:|---|
| 0 | clk_g0 | rise | 58.278 | 57.763 | +0.9 % | pass |
| 0 | sum[0] | rise | 86.608 | 84.687 | +2.3 % | pass |
| 0 | c1 | rise | 103.566 | 101.271 | +2.3 % | pass |
| 0 | d0 | fall | 107.942 | 107.238 | +0.7 % | pass |
| 0 | d1 | rise | 117.585 | 116.291 | +1.1 % | pass |
| 1 | clk_g0 | rise | 58.162 | 57.763 | +0.7 % | pass |
| 1 | sum[0] | fall | 79.632 | 77.886 | +2.2 % | pass |
| 1 | c1 | fall | 94.990 | 91.775 | +3.5 % | pass |
| 1 | d0 | rise | 100.049 | 98.386 | +1.7 % | pass |
| 2 | clk_g0 | rise | 58.162 | 57.763 | +0.7 % | pass |
| 2 | sum[0] | rise | 86.478 | 84.687 | +2.1 % | pass |
| 2 | c1 | rise | 103.452 | 101.271 | +2.2 % | pass |
| 2 | d0 | fall | 107.823 | 107.238 | +0.5 % | pass |
| 2 | d1 | fall | 124.280 | 122.791 | +1.2 % | pass |
| 3 | clk_g0 | rise | 58.161 | 57.763 | +0.7 % | pass |
| 3 | sum[0] | fall | 79.374 | 77.886 | +1.9 % | pass |
| 3 | c1 | fall | 94.740 | 91.775 | +3.2 % | pass |
| 3 | d0 | rise | 99.728 | 98.386 | +1.4 % | pass |
| 4 | clk_g0 | rise | 58.161 | 57.763 | +0.7 % | pass |
| 4 | sum[0] | rise | 86.461 | 84.687 | +2.1 % | pass |
| 4 | c1 | rise | 103.425 | 101.271 | +2.1 % | pass |
| 4 | d0 | fall | 107.806 | 107.238 | +0.5 % | pass |
| 4 | d1 | rise | 117.555 | 116.291 | +1.1 % | pass |

Single stages (table at the simulated input transition):

| edge | stage | net | out | state | input slew (us) | load (fF) | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---|---|---:|---:|---:|---:|---:|---|
| 0 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 8.60 | 58.278 | 57.763 | +0.9 % | pass |
| 0 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 9.005 | 10.05 | 28.330 | 26.865 | +5.4 % | pass |
| 0 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 4.689 | 6.70 | 16.958 | 16.837 | +0.7 % | pass |
| 0 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 4.689 | 7.99 | 21.335 | 22.806 | -6.5 % | pass |
| 0 | s1_fa CI->S | c1->d1 | rise | !A&!B | 4.715 | 8.29 | 14.019 | 15.159 | -7.5 % | pass |
| 1 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 8.60 | 58.162 | 57.763 | +0.7 % | pass |
| 1 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 9.003 | 10.05 | 21.470 | 20.063 | +7.0 % | pass |
| 1 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 6.503 | 6.70 | 15.358 | 13.912 | +10.4 % | FAIL |
| 1 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 6.503 | 7.99 | 20.417 | 20.523 | -0.5 % | pass |
| 2 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 8.60 | 58.162 | 57.763 | +0.7 % | pass |
| 2 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 9.003 | 10.05 | 28.316 | 26.864 | +5.4 % | pass |
| 2 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 4.714 | 6.70 | 16.974 | 16.852 | +0.7 % | pass |
| 2 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 4.714 | 7.99 | 21.345 | 22.821 | -6.5 % | pass |
| 2 | s1_fa CI->S | c1->d1 | fall | A&!B | 4.716 | 8.29 | 20.828 | 21.640 | -3.8 % | pass |
| 3 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 8.60 | 58.161 | 57.763 | +0.7 % | pass |
| 3 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 9.004 | 10.05 | 21.214 | 20.064 | +5.7 % | pass |
| 3 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 6.428 | 6.70 | 15.366 | 13.871 | +10.8 % | FAIL |
| 3 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 6.428 | 7.99 | 20.354 | 20.482 | -0.6 % | pass |
| 4 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 8.60 | 58.161 | 57.763 | +0.7 % | pass |
| 4 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 9.004 | 10.05 | 28.300 | 26.865 | +5.3 % | pass |
| 4 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 4.716 | 6.70 | 16.964 | 16.854 | +0.7 % | pass |
| 4 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 4.716 | 7.99 | 21.345 | 22.822 | -6.5 % | pass |
| 4 | s1_fa CI->S | c1->d1 | rise | !A&!B | 4.694 | 8.29 | 14.129 | 15.147 | -6.7 % | pass |
