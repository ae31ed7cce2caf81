# Dulow

Low-leakage, subthreshold standard cells for the IHP SG13G2 open kit
(`$PDK_ROOT/ihp-sg13g2`), and a tiler that builds a bit-sliced datapath macro from them, for an
always-on sensor front end sampling at 1 kHz. At that rate the kit's `sg13g2_stdcell` cells leak
far more energy than they switch; Dulow cells trade leakage against switching (stacking, chosen
L, fingers instead of width, balanced noise margins) and run at the lowest VDD that meets the
speed rule (t_FO4 <= 20 us at the ss corner, i.e. a 250-deep gate chain at 1 kHz).
The method follows the papers in `docs/references/` (copied from `../shared/references/` by `make`).

## Set-up: two commands

    make          # creates the venvs, installs pinned packages, builds the library (and macro)
    make test     # everything CI checks; prints a per-stage time summary, then the unmet list

`.ci/run` calls `make test` and nothing else, pinned to the first two of the CPUs it may use when
it has more (`taskset`): the landing check is judged on two CPUs. A second `make` with nothing
changed does nothing. The test files run in two lanes side by side (`tests/lanes.toml`). Measured
on fresh clones with an empty HOME, `.ci/run` pinning itself to CPUs 0-1 of an 8-core machine:
3627 s with the tests in one process (venvs 97 s, build 1985 s, tests 1545 s), 3584 s with two
lanes (venvs 57, build 2117, tests 1409 s), 3895 s with the lanes rebalanced (venvs 70, build
2407, tests 1418 s): the same work, on a machine whose speed varied by a third between runs.
**K9 (60 minutes on two CPUs) is on the unmet list**: the build alone takes 2000-2400 s of it, and
the characteriser and the flows must do less redundant work before the landing fits with a
margin. Each run writes its per-stage times, with the CPUs it had, to `build/ci-times.md`.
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

## Layout

| path | what |
|---|---|
| `dulow/` | the Python package, one module per stage |
| `cells/<name>/` | each cell's hand-written CDL and its recipe (`recipe.toml`) |
| `lib/` | committed library views: `lef/`, `lib/` (one Liberty per corner), `verilog/`, `cdl/`, `doc/` |
| `macro/` | the tiler's committed LEF and Verilog |
| `reports/` | Markdown reports the build regenerates |
| `tests/` | pytest; our own inputs in `tests/cases/`, others' in `tests/fixtures/` |
| `build/` | everything rebuilt: GDS, extraction, simulations, routed blocks (never committed) |

See `DEVELOPERS.md` for conventions.

## Status

| stage | command | where |
|---|---|---|
| device study, supply rule | `make` (reports) / `python -m dulow supply --cell NETLIST --corner ss` | `reports/devices.md`, `reports/supply.md` |
| sizing | search: `make sizing` (about an hour; rewrites the choice and the logic cells' CDLs); report: `make` | `dulow/sizing_choice.toml`, `reports/sizing.md` |
| cell layouts (lclayout first, klayout.db generator) | `make cells` | `build/gds/`, `reports/cells.md` (generator per cell) |
| kit DRC / LVS / XOR / abutment | `make check-cells` and `make test` | `reports/checks.md` |
| extraction + characterisation + views | `make lib` | `lib/`, `reports/characterisation.md` |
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
