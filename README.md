# Dulow

Low-leakage, subthreshold standard cells for the IHP SG13G2 open kit
(`$PDK_ROOT/ihp-sg13g2`), and a tiler that builds a bit-sliced datapath macro from them, for an
always-on sensor front end sampling at 1 kHz. At that rate the kit's `sg13g2_stdcell` cells leak
far more energy than they switch; Dulow cells trade leakage against switching (stacking, chosen
L, fingers instead of width, balanced noise margins) and run at the lowest VDD that meets the
speed rule (t_FO4 <= 20 us at the ss corner, i.e. a 250-deep gate chain at 1 kHz), applied to the
extracted inverter at 25 C; `reports/supply.md` gives the temperature from which 1 kHz holds at ss
(in subthreshold the cold corner is the slow one).
The method follows the papers in `docs/references/` (copied from `../shared/references/` by `make`).

## Set-up: two commands

    make          # creates the venvs, installs pinned packages, builds the library (and macro)
    make test     # everything CI checks; prints a per-stage time summary, then the unmet list

`.ci/run` calls `make test` and nothing else, pinned to the first two of the CPUs it may use when
it has more (`taskset`): the landing check is judged on two CPUs. A second `make` with nothing
changed does nothing. The test files run in two lanes side by side (`tests/lanes.toml`). K9 (the
whole landing within 60 minutes on two CPUs) is judged by each CI run: the project's CI machine
took 2639-3215 s before the characteriser work below; on a fresh clone on CPUs 0-1 of an 8-core
`chip` machine the landing took 3584-3895 s before it and 2962 s after it (venvs 63 s, build 1581 s
with the characterisation 868 s wall and 1478 ngspice CPU-s, the two test lanes 1318 s, the
fine-step reference 465 s of lane 1). `build/ci-times.md` holds each run's per-stage times, with
the CPUs it had. The cost of the characterisation, and why the landing does not
yet fit in 35 minutes, is measured under **Characterisation cost** below.
With the supply rule on extracted cells (library VDD 0.30 V) and the always-on Liberty set
apart (`make aon`, row M6), a fresh clone's `.ci/run` on CPUs 0-1 of the same machine took
3001 s (K1 and K9 ok); with the nine Liberty points inside `make` it was still building after
44 minutes.
The committed files are what a fresh clone's `make` writes: reports carry no machine paths and no
run times (each stage keeps its times in `build/`), so `make && make test` leaves `git status` clean.

Needs, as on the `chip` machines: the IHP kit in `$PDK_ROOT` (default `/opt/pdk`), ngspice,
KLayout, OpenROAD-flow-scripts in `$FLOW_HOME`, OpenROAD, OpenSTA, Icarus Verilog, Yosys, the
kit's Python (`$PYTHON_EXE`, `/opt/eda/bin/python3`) for its `run_drc.py`/`run_lvs.py`, and
Python 3.11 and 3.12 for the venvs. Every one of them is listed, with what needs it, in
**`tools.toml`** (the one place): `make tools`, run first by `make`, `make venvs` and `make test`,
checks them where they are (PATH, the given paths), installs the missing ones that Debian
provides (`apt-get`, as root, non-interactive) and stops naming the others and how to get
them; with everything present it installs nothing. `python3 dulow/tools.py check` runs the same
check alone. To add a tool, see `DEVELOPERS.md`.

Venvs made by `make`, every package pinned, dependencies and pip itself included
(`requirements-pip.txt`: pip 26.3.1; a venv holding anything its files do not pin stops the build):

| venv | Python | what |
|---|---|---|
| `.venv` | 3.11 | the project: klayout, numpy, matplotlib, pytest (`requirements.txt`) |
| `.venv-lclayout` | 3.11 | LibreCell's lclayout 0.0.18 pinned to `klayout==0.29.12` (it crashes with 0.30 in `fill_all_notches`) |
| `.venv-kpex` | 3.12 | klayout-pex (`kpex --pdk ihp-sg13g2 --2.5D`) for extraction |

LibreCell's characteriser **lctime is not served** by the package registry here, so Dulow's
characteriser is its own ngspice driver (`dulow/characterise.py`).

## Characterisation cost

`make lib` writes the ngspice cost per corner and temperature, entry type and cell to `build/dulow-lib/cost.json`
(CPU seconds of the ngspice processes themselves, decks, simulations, timepoints);
`python -m dulow.characterise --corner C [--temp T] --cost F.json -j N` does the same for one
corner on a copy. Measured on one `chip` machine (8 cores, shared; each run alone on one core,
`-j 1`, other runs on the other cores): *before* is the characteriser as it was (one ngspice run
per instance group and input transition, the fixed 400 us / 1 us probe), *after* is this one (one
run per instance group, its four input transitions as transients of one circuit; a flip-flop
constraint's coarse sweep as one run; the probe scaled to the corner; the maximum step
`2 x min(slew, FO1)` up to the FO8 transition, `FO1` beyond):

| corner | entry type | ngspice CPU-s before | after | decks before / after | simulations | timepoints before / after |
|---|---|---:|---:|---:|---:|---:|
| tt | probe | 1 | 3 | 1 / 2 | 2 | 0 / 0 |
| tt | combinational timing | 584 | 456 | 172 / 43 | 688 | 145044 / 173501 |
| tt | leakage | 12 | 8 | 14 / 14 | 62 | 0 / 0 |
| tt | flip-flop clock-to-Q | 30 | 29 | 4 / 4 | 16 | 8077 / 8470 |
| tt | flip-flop constraints | 97 | 84 | 96 / 60 | 96 | 77447 / 76669 |
| tt | flip-flop leakage | 13 | 13 | 2 / 2 | 24 | 764 / 759 |
| tt | **total** | **736** | **593** | 289 / 125 | 888 | 231332 / 259399 |
| ss | probe | 1 | 3 | 1 / 2 | 2 | 0 / 0 |
| ss | combinational timing | 581 | 375 | 172 / 43 | 688 | 150885 / 122949 |
| ss | leakage | 9 | 14 | 14 / 14 | 62 | 0 / 0 |
| ss | flip-flop clock-to-Q | 25 | 26 | 4 / 4 | 16 | 7351 / 7030 |
| ss | flip-flop constraints | 87 | 73 | 96 / 60 | 96 | 68692 / 68644 |
| ss | flip-flop leakage | 12 | 12 | 2 / 2 | 24 | 677 / 679 |
| ss | **total** | **716** | **504** | 289 / 125 | 888 | 227605 / 199302 |
| ff | probe | 1 | 4 | 1 / 2 | 2 | 0 / 0 |
| ff | combinational timing | 525 | 525 | 172 / 43 | 688 | 150612 / 184785 |
| ff | leakage | 10 | 8 | 14 / 14 | 62 | 0 / 0 |
| ff | flip-flop clock-to-Q | 21 | 34 | 4 / 4 | 16 | 8071 / 8484 |
| ff | flip-flop constraints | 66 | 75 | 96 / 63 | 99 | 76805 / 78223 |
| ff | flip-flop leakage | 9 | 10 | 2 / 2 | 24 | 768 / 755 |
| ff | **total** | **632** | **656** | 289 / 128 | 891 | 236256 / 272247 |

The after total is 19 % lower at tt, 30 % at ss and 4 % higher at ff (1753 against 2084 CPU-s for
the three corners), not the 2x the landing needs. Why: the old probe read the FO1 transition
1.85x too long at tt and 2.1x at ff (without the decks' error control, on 1 us steps), so the old
maximum step `min(slew, FO1)` was that much longer than it says there; scaled to the corner, the
probe makes every tt and ff deck finer. Coarser steps fail the fine-step reference
(reports/characterisation-reference.md, `dulow/reference.py`): 2x everywhere puts dulow_inv_1's fall
transition at ss, slowest slew, 1.03 % off (bound 1 %); 5x fails it by 1.3-1.4 %, 20x puts pin
capacitances 2-12 % off. The rest is device evaluation at the timepoints the error control
(trtol 0.3, chgtol 1e-18 C, abstol 1e-14 A) asks for: dulow_fa_1 (56 PSP devices an instance)
is about two thirds of the combinational CPU; looser trtol (1), abstol (1e-13) or chgtol (1e-16)
moved delays and transitions 1-5 % on single decks, and a `.nodeset` from the leakage operating
point saved 2 % of a deck. The fine-step reference check itself costs 344 CPU-s for its sample at
the three corners.

Projection from the measured per-point cost (after; 4 x 4 tables: 688 combinational
simulations a corner at 0.55-0.76 CPU-s each, 16 flip-flop clock-to-Q simulations at 1.6-2.1 s):
- nine corners (tt/ss/ff at -40, 25 and 85 C) at 4 x 4: about 3 x 1753 = 5300 CPU-s projected.
  Measured (when `make lib` characterised all nine points; now `make lib` does the 25 C set and
  `make aon` the always-on set, row M6): all nine (corner, temperature) points in one pass, at most two ngspice at a time on two CPUs of a shared `chip` machine: 3732 ngspice CPU-s
  (2496 for the six always-on points, 1236 for the 25 C set), 1944 s wall for the nine, against
  868 s wall / 1478 CPU-s for the 25 C set alone in the CI landing above: about 1300 s more on two
  CPUs, so the landing (2962 s) is projected at about 4260 s, over K9's 3600 s until the
  characteriser is faster. At ss, -40 C three dulow_fa_1 timing decks are rerun with Gear after
  ngspice stopped a transient early, and dulow_fa_1's leakage deck has no DC solution for its eight
  states together (gmin and source stepping fail; ngspice's 'Transient op' fallback had read
  1.7-6.1 pW where the DC solution is 0.003-0.015 pW), so it is rerun one state a deck (listed in
  reports/characterisation.md). Per point, `build/dulow-lib/cost.json`:

| corner | T (C) | probe | combinational timing | leakage | flip-flop clock-to-Q | flip-flop constraints | flip-flop leakage | total | decks | timepoints |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | -40 | 4 | 326 | 6 | 21 | 55 | 11 | 421 | 125 | 223659 |
| tt | 25 | 4 | 338 | 9 | 23 | 57 | 8 | 439 | 125 | 259399 |
| tt | 85 | 3 | 343 | 7 | 20 | 58 | 7 | 438 | 125 | 277746 |
| ss | -40 | 3 | 267 | 31 | 13 | 33 | 5 | 352 | 137 | 126329 |
| ss | 25 | 3 | 303 | 8 | 21 | 49 | 7 | 391 | 125 | 199302 |
| ss | 85 | 3 | 311 | 6 | 17 | 63 | 9 | 409 | 125 | 236297 |
| ff | -40 | 2 | 330 | 6 | 21 | 60 | 8 | 427 | 126 | 241692 |
| ff | 25 | 3 | 315 | 6 | 18 | 57 | 7 | 405 | 128 | 272247 |
| ff | 85 | 3 | 358 | 5 | 20 | 54 | 10 | 449 | 125 | 272305 |

  The always-on set's independent check (tests/test_aon.py: one delay entry and one leakage state
  of every cell at each of the six points, 168 entries, benches of its own) costs 133 CPU-s
  (pytest and ngspice together) on the same machine; its largest deviation is 8.4 %
  (dulow_buf_2 cell_fall[2][1] at ss, -40 C), every other entry within 2.4 %. That entry is not
  a bench error (the bench is converged: a fifth of its step moves it by 0.01 %): dulow_buf_2's
  falling output depends on how long the input was high before. The characteriser's falling
  edge comes one window (3.8 ms at ss, -40 C, slew index 2) after the rising one: 720 us; ten
  windows later 737 us; from the DC operating point (the bench) 784 us. Over the table's slews
  the Liberty's cell_fall at the second load is 4.2-12.9 % below the DC start at ss, -40 C,
  0.8-3.9 % at tt, -40 C and 0.8-3.3 % at ss, 25 C; its cell_rise, and dulow_inv_2 either way,
  within 2.2 %. Not resolved here: which idle time the Liberty should assume.
- 7 x 7 tables at the three corners: the combinational and clock-to-Q simulations grow by 49/16
  (seven transients of seven loads a group), the constraints, leakage and probe stay: about
  4700 CPU-s, 39 minutes of two CPUs.

Dense edge regions (`characterise.deck_dense`, rows S2/K9): the maximum step above is kept only in
a region after each input edge of a combinational deck (the ramp plus 12 FO8 output transitions
of the library inverter, the slower of rise and fall; breakpoints every 1.8 maximum steps) and
the window / 160 outside it, where that saves timepoints; `check_dense` fails the run if an
output crossing, a supply current above 10 % of its peak or a longer step falls outside the
region. Measured side by side on the same two cores (base and new, one ngspice each, `-j 1`):

| corner | T (C) | ngspice CPU-s before / after | combinational CPU-s before / after | dulow_fa_1 CPU-s before / after | combinational timepoints before / after |
|---|---:|---:|---:|---:|---:|
| tt | 25 | 456.5 / 397.5 | 353.8 / 302.1 | 268.4 / 216.7 | 173501 / 147928 |
| ss | -40 | 391.4 / 387.4 | 310.1 / 314.7 | 276.4 / 272.3 | 85851 / 85177 |

Timepoints at the other corners (the 25 C build, `make lib`): ss 122949 / 119362, ff 184785 /
153371. The gain is small: the region must hold the slowest cell's switching at every corner
(crossings up to 7.3 and the current above 10 % up to 9.1 FO8 transitions after the ramp:
dulow_nand3_1 at ss; at ss, -40 C the fall is 2.9x slower than the rise, so most ss regions would
cover the window and keep the one step), a breakpoint costs about four timepoints (ngspice
restarts at a tenth of the interval after each), and a coarser tail moves the smallest
energies (dulow_nand3_1's output-fall energies 3.3 % of their table off the fine reference at
window / 40, 0.9 % at / 160). What remains is device evaluation at the timepoints the error
control asks for at the edges, and an operating point of about 330 Newton iterations (gmin
stepping) per transient, four per deck. Nine corners stay about 4400-4600 CPU-s (5028 before).
At the library VDD 0.30 V (the supply rule on the extracted inverter) with the L_P = 1 um cells
the nine points took 3527 ngspice CPU-s in `make lib` (365-416 a point, dulow_fa_1 194-242 of
each; six ngspice at a time: 593 s wall). A region sized per cell does not pay: dulow_fa_1's
outputs settle within 4.7 units at 0.28 V, but at 0.30 V, ss, -40 C its S output crossed 20 %
of VDD 7.1 units after the ramp (a region of 7 failed the dense check).

## Layout

| path | what |
|---|---|
| `dulow/` | the Python package, one module per stage |
| `cells/<name>/` | each cell's hand-written CDL and its recipe (`recipe.toml`) |
| `lib/` | committed library views: `lef/`, `lib/` (one Liberty per corner and temperature: tt, ss, ff at -40, 25 and 85 C), `verilog/`, `cdl/`, `doc/` |
| `macro/` | the tiler's committed LEF and Verilog |
| `reports/` | Markdown reports the build regenerates |
| `tests/` | pytest; our own inputs in `tests/cases/`, others' in `tests/fixtures/` |
| `build/` | everything rebuilt: GDS, extraction, simulations, routed blocks (never committed) |

See `DEVELOPERS.md` for conventions.

## Status

| stage | command | where |
|---|---|---|
| device study, supply rule (on the schematics and the klayout-pex extractions of dulow_inv_1 and the kit's sg13g2_inv_1, at -40/0/25/85 C; the library VDD from the extracted dulow_inv_1 at ss, 25 C) | `make` (reports, `dulow/operating_point.toml`) / `python -m dulow supply --cell NETLIST --corner ss --temp T` | `reports/devices.md`, `reports/supply.md` |
| sizing | search: `make sizing` (about an hour; schematic ranking, then the best 16 inverters laid out, extracted and ranked again; the choice follows the post-layout ranking; then the gates and the full adder at its VDD; rewrites the choice and the logic cells' CDLs; the post-layout ranking alone: `python -m dulow.sizing --search-post`, the choice and the gates from the stored rankings: `--search-gates`, 15 min on 2 cores); report: `make` (re-simulates the chosen cells, the inverter also from its extraction) | `dulow/sizing_choice.toml`, `reports/sizing.md` |
| cell layouts (lclayout first, klayout.db generator) | `make cells` | `build/gds/`, `reports/cells.md` (generator per cell) |
| kit DRC / LVS / XOR / abutment | `make check-cells` and `make test` | `reports/checks.md` |
| extraction + characterisation + views, the 25 C set | `make lib` (in `make`; cost per corner and temperature: `build/dulow-lib/cost.json`) | `lib/`, `reports/characterisation.md` |
| the always-on Liberty set (tt/ss/ff at -40 and 85 C, row M6) | `make aon` (not in `make`: its six points cost about 2350 ngspice CPU-s, which the 60-minute landing on two CPUs does not hold; row M6 of the unmet list) | `lib/lib/*_m40C.lib`, `lib/lib/*_85C.lib`, `reports/characterisation-aon.md` |
| the always-on set against benches of its own (one delay entry and one leakage state of every cell at each of the six points, within 10 %) and read by OpenSTA | `make test` (tests/test_aon.py) | - |
| the Liberty against a fine-step reference (a stated sample of every cell and entry type, three corners) | `python -m dulow.reference --report ...` (run by `make test`) | `reports/characterisation-reference.md` |
| post-layout proof (logic cells against their Verilog; fill leakage; the tie cells' stated test: within 1 % of the rail driving 16 extracted cell inputs at 5 corners x -40/25/85 C, and a 1 fF full-swing kick at ss, benches `benches/tie_*.sp`) | `make` | `reports/postlayout.md` |
| flip-flop study (3-4 CPU-minutes) | `make` (`make flipflops`) | `reports/flipflops.md` |
| OpenROAD block (every Dulow cell with sg13g2_stdcell) | `make block` (run by `make test`) | `reports/block.md` |
| accumulator macro (tiler) | `make macro` (in `make`) | `macro/`, `build/macro/` |
| two extracted slices against the Liberty tables | `make slice` (run by `make test`) | `reports/slice.md` |
| macro sign-off (kit fill, DRC with density, antenna, grid) | `make signoff` (run by `make test`) | `reports/signoff.md` (density fails: row P4 of the unmet list) |
| energy at 1 kHz, Dulow vs sg13g2_stdcell | `make energy` (not in CI: minutes of transistor-level simulation) | `reports/energy.md` |

What the library owes is `docs/brief.md` (a copy of `../shared/brief.md`, made by `make`): every
row, cell and fault, each with its proof. A test that proves a row says so where it is written,
`@pytest.mark.brief("K4")`; `make test-lists` generates from those marks `tests/brief_map.toml`
(each row's tests, by name) and `tests/collected.txt` (every test id the suite collects), both
committed. `tests/unmet.toml` is the one list of rows not yet met (figure, measured value, reason).
`make test` prints that list, with its count, at its very end (after the per-stage time summary)
and writes it to `build/unmet.md`. It fails when a row is neither proven by its tests, all passed
in that run, nor on the list; when the marks and the map differ; when a test of
`tests/collected.txt` did not run (removed, renamed, deselected, ignored, skipped at collection) or
one ran that it does not list; and when a listed test does not fail with its listed exception type
and a message matching its listed reason. K1 (every cell rebuilt) and K9 (the whole landing,
build included, within 60 minutes on at most two CPUs) are judged by the CI run itself
(`CI=true`, as `.ci/run` is run): on a pre-built tree or with more CPUs they are not proven and the
run fails; a local `make test` prints them as judged by `.ci/run` only. `make release VERSION=x.y`
reads the list as committed at HEAD and refuses while it holds a row, on a dirty tree, or unless
the last `make test` passed on HEAD in a CI run.
`dulow_dfrbp_1` (the transmission-gate flip-flop, the winner of reports/flipflops.md on
extracted netlists) is a library cell; `dulow_dfrbp_tg`, `dulow_dfrbp_saff` and `dulow_dfrbp_clff` are
`status = "study"` cells (laid out and checked, not in the library views).
