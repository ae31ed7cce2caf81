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

Layout and extraction: 70 s. Wire capacitance per net (fF): VSS 23.87, c1 1.94, clk 0.52, clk_g0 4.52, d0 1.48, d1 1.78, rst_g0 6.75, rst_n 0.82, sum[0] 3.63, sum[1] 4.93, x[0] 1.68, x[1] 1.69.

## tt, VDD = 0.28 V

clk slew (20-80 %) 4.3 us; ngspice 145 s.

Captured sum after each rising edge (expected / simulated): 1/1, 2/2, 3/3, 0/0, 1/1 -> **pass**

| edge | stage | net | out | state | input slew (us) | load (fF) | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---|---|---:|---:|---:|---:|---:|---|
| 0 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 4.300 | 8.70 | 5.003 | 4.962 | +0.8 % | pass |
| 0 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 0.788 | 10.16 | 2.790 | 2.575 | +8.4 % | pass |
| 0 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 0.550 | 6.75 | 1.427 | 1.417 | +0.7 % | pass |
| 0 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 0.550 | 8.04 | 1.781 | 1.882 | -5.4 % | pass |
| 0 | s1_fa CI->S | c1->d1 | rise | !A&!B | 0.437 | 8.34 | 1.104 | 1.218 | -9.4 % | pass |
| 1 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 4.300 | 8.70 | 5.003 | 4.962 | +0.8 % | pass |
| 1 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 0.788 | 10.16 | 2.147 | 1.929 | +11.3 % | FAIL |
| 1 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 0.599 | 6.75 | 1.244 | 1.130 | +10.0 % | FAIL |
| 1 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 0.599 | 8.04 | 1.608 | 1.645 | -2.3 % | pass |
| 2 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 4.300 | 8.70 | 5.003 | 4.962 | +0.8 % | pass |
| 2 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 0.788 | 10.16 | 2.792 | 2.575 | +8.4 % | pass |
| 2 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 0.550 | 6.75 | 1.428 | 1.417 | +0.8 % | pass |
| 2 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 0.550 | 8.04 | 1.781 | 1.883 | -5.4 % | pass |
| 2 | s1_fa CI->S | c1->d1 | fall | A&!B | 0.437 | 8.34 | 1.661 | 1.716 | -3.2 % | pass |
| 3 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 4.300 | 8.70 | 5.003 | 4.962 | +0.8 % | pass |
| 3 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 0.788 | 10.16 | 2.100 | 1.929 | +8.9 % | pass |
| 3 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 0.590 | 6.75 | 1.238 | 1.126 | +10.0 % | pass |
| 3 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 0.590 | 8.04 | 1.609 | 1.641 | -1.9 % | pass |
| 4 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 4.300 | 8.70 | 5.003 | 4.962 | +0.8 % | pass |
| 4 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 0.788 | 10.16 | 2.790 | 2.575 | +8.4 % | pass |
| 4 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 0.550 | 6.75 | 1.427 | 1.417 | +0.7 % | pass |
| 4 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 0.550 | 8.04 | 1.781 | 1.882 | -5.4 % | pass |
| 4 | s1_fa CI->S | c1->d1 | rise | !A&!B | 0.437 | 8.34 | 1.104 | 1.218 | -9.4 % | pass |

## ss, VDD = 0.28 V

clk slew (20-80 %) 30 us; ngspice 18 s.

Captured sum after each rising edge (expected / simulated): 1/1, 2/2, 3/3, 0/0, 1/1 -> **pass**

| edge | stage | net | out | state | input slew (us) | load (fF) | ngspice (us) | Liberty (us) | diff | verdict |
|---:|---|---|---|---|---:|---:|---:|---:|---:|---|
| 0 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 8.58 | 58.278 | 57.485 | +1.4 % | pass |
| 0 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 9.005 | 10.05 | 28.330 | 26.459 | +7.1 % | pass |
| 0 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 4.689 | 6.71 | 16.958 | 16.634 | +2.0 % | pass |
| 0 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 4.689 | 7.97 | 21.335 | 22.587 | -5.5 % | pass |
| 0 | s1_fa CI->S | c1->d1 | rise | !A&!B | 4.715 | 8.27 | 14.019 | 14.899 | -5.9 % | pass |
| 1 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 8.58 | 58.162 | 57.485 | +1.2 % | pass |
| 1 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 9.003 | 10.05 | 21.470 | 19.144 | +12.2 % | FAIL |
| 1 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 6.503 | 6.71 | 15.358 | 13.626 | +12.7 % | FAIL |
| 1 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 6.503 | 7.97 | 20.417 | 20.218 | +1.0 % | pass |
| 2 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 8.58 | 58.162 | 57.485 | +1.2 % | pass |
| 2 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 9.003 | 10.05 | 28.316 | 26.457 | +7.0 % | pass |
| 2 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 4.714 | 6.71 | 16.974 | 16.647 | +2.0 % | pass |
| 2 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 4.714 | 7.97 | 21.345 | 22.600 | -5.6 % | pass |
| 2 | s1_fa CI->S | c1->d1 | fall | A&!B | 4.716 | 8.27 | 20.828 | 21.261 | -2.0 % | pass |
| 3 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 8.58 | 58.161 | 57.485 | +1.2 % | pass |
| 3 | s0_ff CLK->Q | clk_g0->sum[0] | fall | - | 9.004 | 10.05 | 21.214 | 19.144 | +10.8 % | FAIL |
| 3 | s0_fa A->CO | sum[0]->c1 | fall | B&!CI | 6.428 | 6.71 | 15.366 | 13.587 | +13.1 % | FAIL |
| 3 | s0_fa A->S | sum[0]->d0 | rise | B&!CI | 6.428 | 7.97 | 20.354 | 20.179 | +0.9 % | pass |
| 4 | clkbuf_0 A->X | clk->clk_g0 | rise | - | 30.000 | 8.58 | 58.161 | 57.485 | +1.2 % | pass |
| 4 | s0_ff CLK->Q | clk_g0->sum[0] | rise | - | 9.004 | 10.05 | 28.300 | 26.458 | +7.0 % | pass |
| 4 | s0_fa A->CO | sum[0]->c1 | rise | B&!CI | 4.716 | 6.71 | 16.964 | 16.648 | +1.9 % | pass |
| 4 | s0_fa A->S | sum[0]->d0 | fall | B&!CI | 4.716 | 7.97 | 21.345 | 22.602 | -5.6 % | pass |
| 4 | s1_fa CI->S | c1->d1 | rise | !A&!B | 4.694 | 8.27 | 14.129 | 14.888 | -5.1 % | pass |
