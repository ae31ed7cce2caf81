# Energy per cycle at 1 kHz (reported, not a pass mark)

Written by `python -m dulow.energy` (`make energy`).

Dulow: transistor level. When the macro layout build/macro/dulow_acc16.gds exists, the macro
extracted with klayout-pex (dulow.extract.extract against macro/dulow_acc16.cdl); otherwise the
schematic: the CDL dulow.tile writes from the gate-level netlist (the same generator as
macro/dulow_acc16_gl.v, checked equal) with the cells' CDL, no wiring parasitics. The report says
which. Reference: the behavioural macro/dulow_acc16.v synthesised by Yosys onto the kit's
sg13g2_stdcell (typ 1.2 V Liberty), netlisted from Yosys' JSON with the kit's own subcircuits
(libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, no parasitics).

Bench (same for both): ideal PWL sources on clk, rst_n, x; period 1 ms; cycle 0 holds rst_n low,
then `cycles` random x words (seeded), x changing at the cycle start, clk rising at mid-cycle,
edges 10 ns at 1.2 V and 1 us at 0.28 V; 1 fF on each sum output.
Energy per cycle = VDD x charge drawn from the VDD source over cycles 1..N, divided by N: dynamic
plus leakage over each 1 ms period. The source energy charging input pins is not included (same for
both). sum is sampled at 95 % of each cycle and compared with the running sum.

Solver: `.option method=gear chgtol=1e-17`; if ngspice still stops on "Timestep too small",
the run is repeated with `method=gear maxord=1 chgtol=1e-17` (backward Euler, ~3x slower), then
`method=gear chgtol=1e-19 abstol=1e-15`, then `method=gear chgtol=1e-18 abstol=1e-15
reltol=1e-4` (OPTION_SETS; the report gives the setting each run used; the kit's deck at ss,
1.2 V, 25 C stopped at a clock edge with the first three and ran with the fourth). Why: ngspice's default chgtol (1e-14 C) is the floor of its charge
truncation-error test, and the charges on these nodes are 1e-16..1e-15 C, so with the default
the step control ignores them: ngspice crosses a clock edge in ~2 ns steps and the integration
error flips the master latch of the kit's sg13g2_dfrbpq_1 (one flip-flop with its xor feedback
at 1.2 V tt captures 0 instead of 1 with chgtol 1e-14 or 1e-15, and correctly with 1e-16 or
below), and in the full deck Newton then fails at an edge ("Timestep too small ... node sum_N").
With abstol=1e-15 A added, the 1.2 V deck still stopped at an edge with chgtol
1e-17 (t=1.5 ms, even with itl4=100) and 1e-18 (t=4.9 ms), but ran with 1e-19 (likely: that
current tolerance is below the numerical noise of the capacitive currents at small steps), hence
the default abstol first. At ss, gear order 2 stopped at an edge on every deck
so far (both designs, both VDD; e.g. the stdcell deck at 1.2 V at t=1 ms, where rst_n rises
together with x: the node voltages there are ordinary, and with rst_n released 0.2 us later, or
with trap, or with backward Euler, it gets past that edge - checked to 1.05 ms; KLU and
pivrel=1e-2 did not help; cause not found). Backward Euler ran them all. On
the 4-cycle tt stdcell decks the settings agree in energy: 1.2 V 19.94 (gear, chgtol 1e-17),
19.94 (chgtol 1e-19 abstol 1e-15), 19.93 pJ (backward Euler); 0.28 V 1.123 and 1.125 pJ (the
first two); the
sums are the same. Other setting changes (trap, maxord=2,
a shunt cshunt) leave chgtol at 1e-14 and do not help. The circuit is unchanged.

Stream: 4 random 16-bit words (seed 9) after one reset cycle, 5 ms simulated per run (a few cycles, to bound the run time).

Dulow netlist: **extracted** -- klayout-pex (2.5D) of `build/macro/dulow_acc16.gds` against `macro/dulow_acc16.cdl`.
Reference: Yosys on sg13g2_stdcell, 89 cells.
ngspice at 25 C: ngspice-45; 6 runs, 2 at a time (run times: build/energy/times.json).

| design | netlist | corner | VDD (V) | energy per cycle (pJ) | mean power at 1 kHz (nW) | sum correct | .option |
|---|---|---|---:|---:|---:|---|---|
| Dulow | extracted | tt | 0.30 | 0.2013 | 0.2013 | 4/4 | method=gear maxord=1 chgtol=1e-17 (after method=gear chgtol=1e-17: stopped at t=1.50706 ms, timestep too small, trouble with node "sum_0") |
| Dulow | extracted | ss | 0.30 | 0.09088 | 0.09088 | 4/4 | method=gear chgtol=1e-19 abstol=1e-15 (after method=gear chgtol=1e-17: stopped at t=1.0463 ms, timestep too small, trouble with node "sum_0") (after method=gear maxord=1 chgtol=1e-17: stopped at t=1.04212 ms, timestep too small, trouble with node "sum_3") |
| sg13g2_stdcell | kit schematic | tt | 0.30 | 1.121 | 1.121 | 4/4 | method=gear chgtol=1e-17 |
| sg13g2_stdcell | kit schematic | ss | 0.30 | 0.1274 | 0.1274 | 4/4 | method=gear maxord=1 chgtol=1e-17 (after method=gear chgtol=1e-17: stopped at t=1.01369 ms, timestep too small, trouble with node "sum_0") |
| sg13g2_stdcell | kit schematic | tt | 1.20 | 18.86 | 18.86 | 4/4 | method=gear chgtol=1e-17 |
| sg13g2_stdcell | kit schematic | ss | 1.20 | 4.018 | 4.018 | 4/4 | method=gear chgtol=1e-18 abstol=1e-15 reltol=1e-4 (after method=gear chgtol=1e-17: stopped at t=2.50001 ms, timestep too small, trouble with node "sum_3") (after method=gear maxord=1 chgtol=1e-17: stopped at t=1.9 ms, timestep too small, trouble with node "sum_10") (after method=gear chgtol=1e-19 abstol=1e-15: stopped at t=3 ms, timestep too small, trouble with node "sum_1") |

tt: Dulow uses 0.179x the energy per cycle of sg13g2_stdcell at 0.30 V and 0.0107x the energy per cycle of sg13g2_stdcell at 1.20 V.

ss: Dulow uses 0.714x the energy per cycle of sg13g2_stdcell at 0.30 V and 0.0226x the energy per cycle of sg13g2_stdcell at 1.20 V.

sum sampled at 95 % of each cycle (hex; `?` = a bit between 10 % and 90 % of VDD):

| cycle | x | running sum | Dulow tt 0.30 V | Dulow ss 0.30 V | sg13g2_stdcell tt 0.30 V | sg13g2_stdcell ss 0.30 V | sg13g2_stdcell tt 1.20 V | sg13g2_stdcell ss 1.20 V |
|---:|---|---|---|---|---|---|---|---|
| 1 | ed0f | ed0f | ed0f | ed0f | ed0f | ed0f | ed0f | ed0f |
| 2 | bf22 | ac31 | ac31 | ac31 | ac31 | ac31 | ac31 | ac31 |
| 3 | 88c5 | 34f6 | 34f6 | 34f6 | 34f6 | 34f6 | 34f6 | 34f6 |
| 4 | 46ee | 7be4 | 7be4 | 7be4 | 7be4 | 7be4 | 7be4 | 7be4 |
