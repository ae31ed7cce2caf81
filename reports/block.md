# Block: Dulow cells placed and routed with sg13g2_stdcell (issue 8)

Written by `python -m dulow.block` (`make block`); the run lives in `build/block/base/`.

**What this proves and what not.** The Dulow cells are characterised at 0.28 V (subthreshold), the kit cells at 1.2 V. In this block both share the same VDD/VSS rails: it proves that the Dulow cells abut the kit cells in rows, that the router reaches their pins, and that the merged GDS is DRC-clean and LVS-matches the netlist. It is not a power domain; the timing below is each cell at its own Liberty corner, not a working mixed-supply circuit.

Mode: kit + Dulow; NUM_CORES=4.

**PARTIAL development run (`--partial`), not the issue's proof:** placed dulow_aoi21_1, buf_2, inv_1/2/4, nand2_1, nand3_1, nor2_1, oai21_1, tiehi, tielo (2 each) and dulow_fill_1/2/4/8; left out dulow_fa_1, dulow_mux2_1, dulow_xor2_1, dulow_dfrbp_clff/saff/tg.

## Status (interim, written by hand around the generated part)

- Not yet the issue's proof: a `--partial` development run with a LEF/GDS made from the
  per-cell layouts at the time (`build/block/dev/`), leaving out dulow_mux2_1, dulow_xor2_1,
  dulow_fa_1 and the three flip-flops. `make block` / tests/test_block.py use
  lib/lef/dulow.lef + build/gds/dulow.gds + lib/lib + lib/cdl and fail until all are consistent.
- Found on the way: (1) the LEF writer emitted only Metal1 OBS: the router ran wires over the
  internal Metal2/Via1 of dulow_mux2_1/xor2_1 (M2.b, M2.c1, V1.a, V1.b in the kit DRC); fixed
  in dulow/views/lef.py, and `check_lef_obs` now refuses such a LEF before the flow.
  (2) With that OBS, ORFS finds no access point (DRT-0073) for dulow_mux2_1/S,
  dulow_xor2_1/A, dulow_fa_1/CI: their Metal1 pins sit under cell-internal Metal2. Cell layout
  work. (3) PDN global_connect skips dont_touch instances: Dulow VDD/VSS are tied in the hook.
- Measured on a shared 8-core machine with load 15-24 from other jobs: times are pessimistic.

## Instances

| library | instances | cell area (um^2) |
|---|---:|---:|
| dulow | 282 | 3255.0 |
| sg13g2 | 552 | 5279.9 |

Die 129.54 x 129.54 um (16781 um^2); core 94.08 x 90.72 um.

Dulow masters placed:

| cell | placed |
|---|---:|
| dulow_aoi21_1 | 2 |
| dulow_buf_2 | 2 |
| dulow_fill_4 | 95 |
| dulow_fill_8 | 165 |
| dulow_inv_1 | 2 |
| dulow_inv_2 | 2 |
| dulow_inv_4 | 2 |
| dulow_nand2_1 | 2 |
| dulow_nand3_1 | 2 |
| dulow_nor2_1 | 2 |
| dulow_oai21_1 | 2 |
| dulow_tiehi | 2 |
| dulow_tielo | 2 |

**Placed fewer than twice:** dulow_fill_1, dulow_fill_2

Fill cells placed: dulow_fill_4 95, dulow_fill_8 165, sg13g2_fill_1 127, sg13g2_fill_2 123

## Flow settings (`flow/block/config.mk`)

- ORFS stock platform `ihp-sg13g2`; design `dulow_block` = `flow/block/core.v` (16-bit accumulator + counter, kit cells by Yosys/ABC) plus the generated top (`build/block/<variant>/src/dulow_block.v`) holding two `(* keep *)` instances of every Dulow row cell (list from `dulow.cells.names()`, fill cells excepted).
- Dulow views: `ADDITIONAL_LEFS` lib/lef/dulow.lef, `ADDITIONAL_GDS` build/gds/dulow.gds, `ADDITIONAL_TYP_LIBS`/`ADDITIONAL_SLOW_LIBS`/`ADDITIONAL_FAST_LIBS` = Dulow tt/ss/ff Liberty (plain `ADDITIONAL_LIBS` would only black-box them). `DONT_USE_CELLS += dulow_*` so Yosys/ABC and the resizer never pick Dulow cells on their own; `PRE_FLOORPLAN_TCL` (`flow/block/dont_touch.tcl`) sets dont_touch on the Dulow instances so remove_buffers and sizing leave them alone.
- `FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 dulow_fill_1 dulow_fill_2 dulow_fill_4 dulow_fill_8` (no decaps, see below); `CORE_UTILIZATION 50`, `PLACE_DENSITY 0.60`, routing Metal2-Metal5 (platform default), clock period 20 us (`flow/block/constraint.sdc`: Dulow delays are microseconds).

## M1.b in the stock flow: cause and fix

The platform's `FILL_CELLS` contains `sg13g2_decap_4` and `sg13g2_decap_8`. Fill cells are placed by `filler_placement` after detailed routing, so the router never sees them. The decaps carry Metal1 straps besides the VDD/VSS rails, 0.13 um from the cell edge; the router, seeing empty space beside a pin, may put a Via1 landing pad 0.035 um inside the neighbouring cell's edge. When a flipped decap lands there the spacing is 0.165 um < 0.18 um (M1.b). Seen on the stock `gcd` design (one M1.b at (102.59-102.755, 64.7) between sg13g2_decap_4 and the Via1 pad on sg13g2_and2_1 pin B). Fix: `FILL_CELLS` holds true fill cells only (rails and nothing else on Metal1); `dulow.block.check_fill_metal` refuses any fill cell, kit or Dulow, with Metal1 outside the rail bands before the flow runs.

## Checks

- DRC (kit `run_drc.py --no_density`): **0 violations**
  `/opt/eda/bin/python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/block/partial/work/results/ihp-sg13g2/dulow_block/base/6_final.gds --topcell=dulow_block --run_dir=build/block/partial/drc --no_density --mp=4`
- LVS (kit `run_lvs.py --run_mode=deep`, netlist from `write_cdl -include_fillers`): **match**
  `/opt/eda/bin/python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/block/partial/work/results/ihp-sg13g2/dulow_block/base/6_final.gds --netlist=build/block/partial/dulow_block_lvs.cdl --topcell=dulow_block --run_dir=build/block/partial/lvs --run_mode=deep`

## Timing (OpenSTA on the routed block, SPEF from OpenRCX)

| corner | setup WNS (ns) | setup TNS (ns) | hold WNS (ns) | max-slew violations | max-cap violations |
|---|---:|---:|---:|---:|---:|
| tt | 11523.405 | 0.000 | 0.292 | 50 | 0 |
| ss | 6827.104 | 0.000 | 0.464 | 58 | 0 |

Kit corners: typ 1.20 V 25 C (tt), slow 1.08 V 125 C (ss); Dulow corners tt/ss at 0.28 V 25 C. The clock is 20 us. Slew/capacitance violations sit on the nets of the Dulow pins, left as routed (dont_touch): a subthreshold output slews in microseconds into 1.2 V kit inputs, which no kit buffer repairs. They are expected in this mixed-rail proof and would not exist in a real Dulow-only domain.
Full paths: `build/block/partial/sta_tt.rpt`, `sta_ss.rpt`.

## Run time

| step | seconds |
|---|---:|
| pin check | 0.0 |
| flow | 242.7 |
| write_cdl | 0.2 |
| sta | 0.6 |
| drc | 120.8 |
| lvs | 11.7 |
| total | 376.6 |

CPU seconds (user+sys of the tools): flow 398, DRC 208, LVS 11. Measured on a shared machine (other jobs running), so wall times above are pessimistic; the CPU seconds are the load-independent part.
