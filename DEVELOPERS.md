# Dulow conventions (read before adding a stage)

- Python package `dulow/`, one module per stage. Run as `PYTHONPATH=. .venv/bin/python -m dulow.<module>`
  (the Makefile exports PYTHONPATH). CLI entry `python -m dulow <command>`.
- Venvs (made by `make venvs`): `.venv` (Python 3.11: klayout 0.30, numpy, matplotlib, pytest),
  `.venv-lclayout` (lclayout 0.0.18 + klayout==0.29.12), `.venv-kpex` (Python 3.12, klayout-pex).
  Add a package to the right requirements file, pinned, with every dependency it pulls in
  (`make venvs` remakes the venv and `python3 dulow/tools.py pins VENV requirements-pip.txt
  REQS` stops it when the venv holds an unpinned package; tests/test_tools.py checks the same).
  pip itself is pinned in `requirements-pip.txt`.
- External tools: every program, path and interpreter the build or the tests call is listed
  once, in `tools.toml` (`[tool.NAME]`: `command`/`paths`/`python`/`candidates`, `needed_by`,
  `debian` packages or `get`), read by `dulow/tools.py`; `make tools` (first in `make`,
  `make venvs`, `make test`) checks them and installs the missing Debian ones. To add a tool:
  add its table (look the Debian package up with `apt-cache policy NAME` after one
  `apt-get update`; say `get = "..."` when Debian has none, or none that works), then run
  `make tools` and `pytest tests/test_tools.py` (which also fails when a `subprocess` call in
  dulow/ or tests/ names a command the list does not have).
- No clock decides a result. A timeout is a hang guard only, far above the normal run time,
  and fails loudly: `spice.run` raises `SpiceHang` (not a `SpiceError`: no bench takes it as a
  failed simulation), lclayout's `LclayoutHang` stops the build (no fallback to the klayout.db
  generator), test and tool timeouts raise. Searches are bounded by counts (`SPREAD_TRIES`,
  `PF_TRIES`/`PF_ITERS`, lclayout's place candidates and router iterations).
- Kit paths only through `dulow/kit.py` (clear error if the kit is missing). ngspice only
  through `dulow/spice.py` (copies the kit .spiceinit, sets PDK). Batch measurements per deck.
- Library VDD, corners, temperatures, names: `dulow/library.py`. The VDD itself is not typed
  anywhere: the supply rule (brief S2, `python -m dulow.supply --report`, target
  `build/supply/rows.pkl`) applies the FO4 rule to the klayout-pex extraction of dulow_inv_1 at
  ss, 25 C and writes the VDD (rounded up to 10 mV) and the temperature from which 1 kHz holds at
  ss to `dulow/operating_point.toml`; every later stage depends on that file (`$(OP_POINT)` in
  mk/devices.mk) and reads it through `library.VDD`. When a layout or sizing change moves the VDD,
  `make` rewrites the file, every Liberty name and table follows, and `git status` shows it.
- Every ngspice deck states its temperature (`.temp T` or `.option temp=T`); `spice.run`
  refuses one that does not (ngspice's default is 27 C, which no report states).
- Cells: `cells/<name>/<name>.cdl` (hand-written, kit device names sg13_lv_nmos/pmos, pins:
  inputs, outputs, VDD, VSS) and `cells/<name>/recipe.toml`; read them with `dulow/cells.py`.
- Cell status (recipe `status`, `dulow.cells.status()`): none = a library cell
  (`dulow.cells.names()`, `CELL_NAMES` in mk/cells.mk: merged into build/gds/dulow.gds,
  extracted, characterised, in every view); `"study"` = laid out by `make cells` and checked by
  `make check-cells` / tests/test_checks.py (DRC, LVS, abutment array, XOR) like a library cell,
  but in no library view (`names(study=True)`, `STUDY_NAMES`: the C13-C15 flip-flop study);
  `"candidate"` = not built at all. Anything else is an error naming the recipe line.
- Layout generator hints (`[layout]` in the recipe): `metal2 = true` (Metal2 from the start);
  `router = "negotiated"` skips the rip-up router's tries and goes straight to the
  negotiated-congestion router (`Gen.negotiate`, PathFinder style; the flip-flops). The rip-up
  router tries the first `SPREAD_TRIES` (2) spreads of `SPREADS` (a count, not a clock; every
  current rip-up cell routes at the first); the
  negotiated router is the fallback when those fail; its tries (column orders
  from `place_alternatives` x spreads, `PF_TRIES`) are bounded by iteration counts, not by a
  clock, so its result does not depend on the machine's load. `first_try = N` skips the
  first N (order, spread) tries of `PF_TRIES` (known not to give a usable layout; the recipe
  says why). `access_slack = ["PIN", ...]` lengthens those pins' Metal2 access keep-outs by
  `Router.ACCESS_SLACK` at each end (dulow_dfrbp_clff's D: OpenROAD found no access point
  with the default). OpenROAD's own pin access runs on the library LEF before the block flow
  (`block.drt_pin_access`, flow/pin_access/pin_access.tcl).
  `place = "stacks"` (dulow_fa_1): each forced NMOS stack (same-gate fingers joined by
  contact-less nodes) is placed as one unit under the long-L PMOS of the same gate (one poly
  net, one gate contact), so the stacked fingers cost no width beyond the PMOS pitch
  (`place_stacks`); the default `"columns"` gives every NMOS finger a column of its own.
- Make: each stage has `mk/<stage>.mk` adding its rules and appending its outputs to
  `ALL_TARGETS`. Outputs go to `build/` (ignored). Committed views: `lib/`, `macro/`, `reports/`.
- Tests: `tests/test_<stage>.py`, real tool runs only; inputs we write in `tests/cases/`,
  taken from elsewhere in `tests/fixtures/`. `make test` runs `python -m dulow.ci`, which
  runs `make all` then pytest, checks that the work tree is as it was (`git status`), prints the
  per-stage time table and then the unmet list. CI budget: 60 min on 2 cores.
- The brief and the unmet list (`dulow/brief.py`, plug-in `dulow/pytest_brief.py` loaded by
  tests/conftest.py): `docs/brief.md` is copied from `../shared/brief.md` (`make docs/brief.md`;
  tests/test_brief.py fails when they differ). A test that proves a row carries the mark
  `@pytest.mark.brief("C05", ...)` (per-cell parameters: `rows.cell_params`, the cell's row from
  tests/rows.py). `make test-lists` regenerates `tests/brief_map.toml` (every row's tests, named,
  never a file; `ci:build` / `ci:time` for K1 / K9, judged by dulow/ci.py) and
  `tests/collected.txt` from a `pytest --collect-only`; commit both with the marks. A row not yet
  met goes on `tests/unmet.toml` with its figure, measured value and reason: `status = "failing"`
  names the `tests` that must fail, the `exception` type they fail with (AssertionError when not
  given) and a `match` regex their failure MESSAGE must contain (the assert's message or the
  exception's text; not the traceback, not pytest's explanation of the expression; a regex that
  finds something in an empty or one-character text is refused), reported as the row's expected
  failure, strictly (a pass or another failure fails the run); `status = "not built"` when no test
  proves the whole row yet. K1 and K9 (judged by the CI run itself) are listed only as
  `failing` with `tests = ["ci:build"]` / `["ci:time"]` and a `match` on the stage's reason (e.g.
  "over the 3600 s budget"): strict both ways like a test. Nothing is skipped, xfailed, deselected or left out of collection:
  the plug-in turns a skip, an xfail mark and a module-level skip into a failure, and the check
  names every test of tests/collected.txt that did not run. When your commit proves a row, mark its
  tests, take it off the list and run `make test-lists` in the same commit; `make test` tells you
  when a listed test passes. A row whose tests prove less than the brief's proof column stays on
  the list with the measured reason.
- `make test` runs the test files in the lanes of `tests/lanes.toml`, one pytest process a lane,
  side by side (at most one lane a CPU): a new test file goes into the lighter lane, and files
  that share build state or run `make` stay in one lane (dulow/ci.py names a file in no lane or in
  two). Each lane has its own temporary folder (build/pytest-tmp/laneN) and log
  (build/pytest-laneN.log, printed when the lanes are done).
- Measured here (fresh clones, empty HOME, CI=true, `.ci/run` pinned to CPUs 0-1 of an 8-core
  machine): whole landing 3627 / 3584 / 3895 s; build 1985 / 2117 / 2407 s (characterisation
  1259 s wall and 2160 ngspice CPU-s for tt/ss/ff; the flip-flop study 314 / 350 / 443 ngspice
  CPU-s for the same work: the machine's speed varies by a third between runs); venvs 97 s one
  at a time, 57-70 s three at a time; tests 1545 s in one process, 1409-1418 s in two lanes (the
  OpenROAD flow alone 754 CPU-s, mostly one thread, 942-1013 s wall beside the other lane).
  After the characteriser work of rows S2/K9 (one ngspice run per instance group, the probe scaled
  to the corner, the supply rows and the macro views read from the build): 2962 s (venvs 63, build
  1581 with the characterisation 868 s wall / 1478 ngspice CPU-s, tests 1318 s in two even lanes:
  the block test 799 s and the fine-step reference 465 s in lane 1).
- To stop a `.ci/run` in a clone, kill every process whose working directory is in the clone
  (`readlink /proc/PID/cwd`): `make test`, dulow.ci, the characteriser and ngspice run with
  relative paths, so `pkill -f <clone>` misses them and they keep the two CPUs busy.
- `make test` (dulow/ci.py) times the whole run from its start (tools and venvs included) and
  writes build/ci-times.md (with the CPUs), build/unmet.md and build/ci-result.json (HEAD, clean
  tree, passed: what `make release` reads). `.ci/run` pins it to two CPUs when there are more.
- Benches a designer can run by hand: `benches/*.sp` (the kit's `.spiceinit` beside them,
  `PDK=ihp-sg13g2`); tests render them by rewriting the lines marked in their header, or (the
  tie benches, `dulow/ties.py`) by filling in the `{NAME}` placeholders their header lists
  (`{PINS PIN=net ...}`: an instance's nets in the port order of the extracted .SUBCKT); the
  rendered decks run in `build/`. An unknown placeholder or a pin list that does not match is
  an error naming the bench file and line.
- Operating points of many subthreshold cells: ngspice's Newton iteration does not converge
  from its own start on a bench of a few dozen extracted cells (their internal nodes carry fA),
  and its fallback, the 'Transient op', returns 10 us of transient, not a DC solution. Give it
  an initial guess (`.nodeset`) from smaller pieces solved alone (`ties.nodeset`) and treat a
  log with 'Transient op' in it as no result (`ties.converged`).
- A flip-flop's state out of reset: release the reset (and any tie input) in a transient from
  the reset operating point (`ties._release`: 1 us ramp, 10 ms held), then Newton from its last
  point. A release in DC steps is not a way out of reset: dulow_dfrbp_1 with D = 1, CLK = 0 at
  tt, 85 C, 0.30 V has no reset-state DC solution at RESET_B = 0.17 V and flipped there.
- The supply rule at -40 C: without a `.nodeset` of the FO4 benches' logic state ngspice's
  operating point fails (gmin and source stepping) and the 'Transient op' leaves the nodes
  mid-rail, so the first edges measured are garbage (negative delays); `supply.bench` sets it and
  `supply.delays` rejects a negative delay. A wide VDD grid in one deck is slow (84 benches over
  0.10-0.60 V at -40 C: 171 s, the fast high-VDD benches force tiny steps): `supply.estimate`
  simulates two VDDs an inverter a pass around the interpolated crossing instead (6 s for four
  inverters at -40 C), then the 1 mV grid. At 85 C the kit's sg13g2_inv_1 meets 20 us at 0.10 V
  (the floor searched), reported as `< 0.10`.
- The platform PDN's via stacks (Metal1 to TopMetal1 under every vertical TopMetal1 stripe) put a
  Metal2 pad 0.145 um into the row; dulow_dfrbp_1's internal Metal2 is 0.11 um from its edge. In
  the block a flip-flop under a stripe had its D-side node shorted to VDD (kit LVS: pin `$5`,
  "additional physical connections are made to the subcircuit"); `flow/block/pdn_keepout.tcl`
  keeps every cell out from under the stripes until the cells keep their Metal2 clear.
- The tiler routes its nets in a fixed order; when one finds no way it starts again with that net
  and every net joining the same cell pins first (`tile_layout.ROUTE_TRIES`): with the L_P = 1 um
  dulow_fa_1 the S pin reaches Metal3 only on the row's two lowest tracks, which the carries took.
- Kit DRC: `$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=X.gds
  --topcell=T --run_dir=D --no_density` (record the exact invocation in reports). Kit LVS:
  `run_lvs.py --layout --netlist --topcell --run_dir`; it exits 0 on mismatch: read the verdict.
- Never commit GDS, raw, extraction output, routed results.
- Committed files (`reports/*.md`, `lib/`, `macro/`) are what a fresh clone's `make` writes, byte
  for byte: no machine paths (write commands through `kit.portable`: `$PYTHON_EXE`,
  `$PDK_ROOT/ihp-sg13g2/...`, `$FLOW_HOME`, repo-relative `build/...`), no dates, no wall/CPU
  times, core counts or load (keep them in `build/`, e.g. `kit.write_times(build/<stage>/times.json)`).
  A report that `make` or a test regenerates has a test comparing it with the committed one
  (`tests/committed.py`); `tests/test_reports.py` scans every committed report for machine paths
  and run times.

## Characterisation cost (measured here; rows S2/K9)

- `make lib` characterises every corner at the temperatures of `library.BUILD_TEMPS` (25 C) and
  `make aon` at those of `library.AON_TEMPS` (-40 and 85 C: the always-on set of row M6, into
  build/dulow-lib-aon/, not part of `make`: with it the landing on two CPUs took over 60 minutes),
  each in one pass
  (`characterise.build`): one thread a (corner, temperature) point, each with its own probe, axes,
  decks and working folder, the ngspice job slots (`-j`) shared; the point's temperature is a
  context variable (`characterise.temp()`) copied into every task of the point's thread pools
  (`_Pool`), never a module global. One Liberty per point (`library.liberty_name(corner, temp)`),
  `results_<corner>.pkl` at 25 C and `results_<corner>_<tag>.pkl` (`results_ss_m40C.pkl`) at the
  others; `--build DIR --temp T ...` builds another set of temperatures (without 25 C it writes
  the Liberty files only: the other views come from tt at 25 C). K1 (dulow/ci.py) wants the
  three 25 C files written in the run; tests/test_aon.py wants the always-on six regenerated
  with the build (it fails in a landing check, which does not run `make aon`: row M6).
- `make lib` writes `build/dulow-lib/cost.json`: per (corner, temperature) point (`"ss -40 C"`)
  and entry type (probe, combinational
  timing, leakage, flip-flop clock-to-Q, constraints, leakage) the ngspice CPU seconds of the
  ngspice processes themselves (`wait4`, exact beside other runs: `spice.run(cost=...)`), decks
  (ngspice runs), simulations and timepoints, and the same per cell. `python -m dulow.characterise
  --corner C --temp T --cost F.json -j N` characterises one corner on a copy (no views written)
  and writes the same; `-j` bounds the ngspice processes on every path.
- One ngspice run per instance group: its four input transitions are four transients of one
  circuit (`alter @vi_<key>[pwl]`, then `tran`); the waveforms equal a deck per transition (within
  1e-5: the PWL points are printed in seconds instead of `u`). Measured: netlist loading and
  subcircuit expansion are 1.3 s of dulow_fa_1's 4.8 s deck (56 PSP devices in each of 4
  instances); at tt the grouping took the combinational decks from 172 to 43 runs. A flip-flop
  constraint's coarse sweep is one run likewise (5 % of its cost: the dfrbp_1 deck parses in 0.3 s).
- Where the CPU goes: device evaluation at the timepoints the error control (trtol 0.3, chgtol
  1e-18 C, abstol 1e-14 A) asks for; dulow_fa_1 is about two thirds of the combinational cost. Tried
  against the fine-step reference (`python -m dulow.reference`) and rejected: the maximum step
  x5 (transitions at the slowest slew 1.3-1.4 % off at ss: inv_1, fa_1), x20 (pin capacitances
  2-12 % off at tt and ff, an energy 7 %), trtol 1 with x5 (delays and transitions 1.1-2 % off at tt),
  abstol 1e-13 or chgtol 1e-16 (transitions 0.9-5 % off on one deck); a `.nodeset` from the
  leakage operating point (the operating point falls from 330 to 5 iterations, the deck only 2 %).
- Dense edge regions (`deck_dense`, `check_dense`; the probe also measures the FO1 fall, `tf1`,
  for the slower-of-rise-and-fall unit): the maximum step only in a region after each input
  edge, forced by Vtick breakpoints (`deck_ticks`; `alter @vtick[pwl]` takes a vector of
  another length per transient), the window / TAIL_DIV outside. Measured side by side at tt:
  1.15x less ngspice CPU, 15 % fewer timepoints; at ss about none. Costs found on the way:
  ngspice restarts at 0.1 x min(previous step, next breakpoint interval) after every breakpoint
  and grows at most 2x a step, so a breakpoint every S gives four timepoints per S and steps up
  to 0.55 S (at S = 2.5 steps a 1.28-step gap was seen; S = 1.8); the error control does not
  bound the tail's part of 1e-17 C supply charges (window / 40 put dulow_nand3_1's output-fall
  energies 3.3 % of their table off the reference). The fine-step reference (`python -m
  dulow.reference`) keeps the fine step over the whole transient. Without the regions the
  former build was 5.0 % of its table off the reference on dulow_fa_1 S `CI when A&B`
  rise_power[0][0] at ff (outside the reference's sample); with them at most 0.9 % over that table.
- The probe's window and step scale with the corner (`probe`): the former fixed `.tran 1u 400u`
  without the error control read the FO1 transition 1.85x too long at tt and 2.1x at ff (so the
  maximum step of every deck was that much longer than `min(slew, FO1)` says) and failed at ss,
  -40 C.
- A transient ngspice stops early inside a `.control` block ("Timestep too small", then
  "simulation(s) aborted") ends with exit code 0 and a short raw file: `spice.check_complete`
  makes it an error for the characteriser (run_deck reruns it with Gear) and `_covers` refuses a
  raw file that ends before its window. Seen at ss, -40 C on dulow_fa_1.
- An `op` whose Newton iteration, gmin stepping and source stepping all fail ends in ngspice's
  "Transient op" fallback and "finished successfully": not a DC solution. `run_deck` raises
  `OpFallback` for an op deck whose log says so; a leakage deck is then rerun one state a deck
  (listed in the report). Seen on dulow_fa_1's eight leakage states in one deck at ss, -40 C
  (1.7-6.1 pW read, 0.003-0.015 pW at the DC solution each state finds alone by gmin stepping).
- A delay depends on the idle time before the edge at -40 C: dulow_buf_2's cell_fall at ss, -40 C
  is 720 us one window after the opposite edge (the characteriser's instance), 737 us ten windows
  after, 784 us from the DC operating point (tests/test_aon.py's bench; README, Characterisation
  cost).
