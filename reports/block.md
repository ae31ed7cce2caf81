# Block: Dulow cells placed and routed with sg13g2_stdcell (brief P3, K5)

Written by `python -m dulow.block` (`make block`); the run lives in `build/block/base/`.

**What this proves and what not.** The Dulow cells are characterised at 0.3 V (subthreshold), the kit cells at 1.2 V. In this block both share the same VDD/VSS rails: it proves that the Dulow cells abut the kit cells in rows, that the router reaches their pins, and that the merged GDS is DRC-clean and LVS-matches the netlist. It is not a power domain; the timing below is each cell at its own Liberty corner, not a working mixed-supply circuit.

Mode: kit + Dulow.

## Instances

| library | instances | cell area (um^2) |
|---|---:|---:|
| dulow | 554 | 4891.6 |
| sg13g2 | 302 | 4661.2 |

Die 139.94 x 139.94 um (19585 um^2); core 104.64 x 102.06 um.

Dulow masters placed:

| cell | placed |
|---|---:|
| dulow_aoi21_1 | 2 |
| dulow_buf_2 | 2 |
| dulow_dfrbp_1 | 2 |
| dulow_fa_1 | 2 |
| dulow_fill_1 | 154 |
| dulow_fill_2 | 104 |
| dulow_fill_4 | 88 |
| dulow_fill_8 | 178 |
| dulow_inv_1 | 2 |
| dulow_inv_2 | 2 |
| dulow_inv_4 | 2 |
| dulow_mux2_1 | 2 |
| dulow_nand2_1 | 2 |
| dulow_nand3_1 | 2 |
| dulow_nor2_1 | 2 |
| dulow_oai21_1 | 2 |
| dulow_tiehi | 2 |
| dulow_tielo | 2 |
| dulow_xor2_1 | 2 |

Fill cells placed: dulow_fill_1 154, dulow_fill_2 104, dulow_fill_4 88, dulow_fill_8 178

## Flow settings (`flow/block/config.mk`)

- ORFS stock platform `ihp-sg13g2`; design `dulow_block` = `flow/block/core.v` (16-bit accumulator + counter, kit cells by Yosys/ABC) plus the generated top (`build/block/<variant>/src/dulow_block.v`) holding two `(* keep *)` instances of every Dulow row cell (list from `dulow.cells.names()`, fill cells excepted).
- Dulow views: `ADDITIONAL_LEFS` lib/lef/dulow.lef, `ADDITIONAL_GDS` build/gds/dulow.gds, `ADDITIONAL_TYP_LIBS`/`ADDITIONAL_SLOW_LIBS`/`ADDITIONAL_FAST_LIBS` = Dulow tt/ss/ff Liberty (plain `ADDITIONAL_LIBS` would only black-box them). `DONT_USE_CELLS += dulow_*` so Yosys/ABC and the resizer never pick Dulow cells on their own; `PRE_FLOORPLAN_TCL` (`flow/block/dont_touch.tcl`) sets dont_touch on the Dulow instances so remove_buffers and sizing leave them alone.
- `PRE_GLOBAL_PLACE_TCL` (`flow/block/pdn_keepout.tcl`): no cell under the power grid's via stacks. The platform's PDN drops a Metal1-to-TopMetal1 via stack on the row rails under every vertical TopMetal1 stripe; its Metal2 pad reaches 0.145 um into the row, and the Dulow cells draw internal Metal2 closer to their edges (dulow_dfrbp_1 0.11 um: placed under a stripe, its D-side node was shorted to VDD and the block's LVS failed). A hard placement blockage covers each vertical TopMetal1 stripe and one site either side, until the cells keep their Metal2 clear of the pads.
- `FILL_CELLS = dulow_fill_1 dulow_fill_2 dulow_fill_4 dulow_fill_8 sg13g2_fill_1 sg13g2_fill_2` (no decaps, see below; among fill cells of one width the filler takes the first listed, so the Dulow fills are the ones placed); `CORE_UTILIZATION 50`, `PLACE_DENSITY 0.60`, routing Metal2-Metal5 (platform default), clock period 20 us (`flow/block/constraint.sdc`: Dulow delays are microseconds).

## M1.b in the stock flow: cause and fix

The platform's `FILL_CELLS` contains `sg13g2_decap_4` and `sg13g2_decap_8`. Fill cells are placed by `filler_placement` after detailed routing, so the router never sees them. The decaps carry Metal1 straps besides the VDD/VSS rails, 0.13 um from the cell edge; the router, seeing empty space beside a pin, may put a Via1 landing pad 0.035 um inside the neighbouring cell's edge. When a flipped decap lands there the spacing is 0.165 um < 0.18 um (M1.b). Seen on the stock `gcd` design (one M1.b at (102.59-102.755, 64.7) between sg13g2_decap_4 and the Via1 pad on sg13g2_and2_1 pin B). Fix: `FILL_CELLS` holds true fill cells only (rails and nothing else on Metal1); `dulow.block.check_fill_metal` refuses any fill cell, kit or Dulow, with Metal1 outside the rail bands before the flow runs.

## Pin access (DRT-0073): cause and fix

The LEF declares all cell-internal Metal2 and Via1 as OBS (the router must avoid them). With that, the first full run stopped in pin access (DRT-0073) on dulow_mux2_1/S, dulow_xor2_1/A and dulow_fa_1/CI: the cell router had run Metal2 straps over those Metal1 pins, so no Via1 could land on them. Fix in the cell generator (`dulow/layout/gen.py`): every pin reserves the Metal2 its access via needs (the Via1 Metal2 pad at every via position in the pin, stretched to M2.d along or across the track) and no cell Metal2 of any net comes within M2.b of it. Cells routed on Metal1 alone are unchanged. `dulow.block.check_pin_access` refuses, before the flow, a LEF pin on which no platform Via1 fits clear of the Metal2/Via1 OBS (the old LEF fails it on 7 pins of those three cells).

## Checks

- DRC (kit `run_drc.py --no_density`): **0 violations**
  `$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/block/base/work/results/ihp-sg13g2/dulow_block/base/6_final.gds --topcell=dulow_block --run_dir=build/block/base/drc --no_density`
- LVS (kit `run_lvs.py --run_mode=deep`, netlist from `write_cdl -include_fillers`): **match**
  `$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/block/base/work/results/ihp-sg13g2/dulow_block/base/6_final.gds --netlist=build/block/base/dulow_block_lvs.cdl --topcell=dulow_block --run_dir=build/block/base/lvs --run_mode=deep`

## Timing (OpenSTA on the routed block, SPEF from OpenRCX)

| corner | setup WNS (ns) | setup TNS (ns) | hold WNS (ns) | max-slew violations | max-cap violations |
|---|---:|---:|---:|---:|---:|
| tt | 7304.450 | 0.000 | 0.309 | 76 | 0 |
| ss | -66322.438 | -66322.438 | 0.493 | 96 | 0 |

At ss the worst setup path (negative slack) runs through dulow_fa_1: the Dulow cell delay at its own corner, microseconds at 0.3 V, against the 20 us clock with 4 us input and output delays.

Kit corners: typ 1.20 V 25 C (tt), slow 1.08 V 125 C (ss); Dulow corners tt/ss at 0.3 V 25 C. The clock is 20 us. Slew/capacitance violations sit on the nets of the Dulow pins, left as routed (dont_touch): a subthreshold output slews in microseconds into 1.2 V kit inputs, which no kit buffer repairs. They are expected in this mixed-rail proof and would not exist in a real Dulow-only domain.
Full paths: `build/block/base/sta_tt.rpt`, `sta_ss.rpt`.

Run times: `build/block/base/times.md`.
