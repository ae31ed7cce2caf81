# CI stage times

## Two cores, commit c41e7fc (`CI=true taskset -c 2,3 bash .ci/run` on a fresh clone), 2026-12-16

A fresh clone in /check2/work/main, venvs made by the run, cores 2 and 3 reserved for it; its
first 17 minutes overlapped the c304d59 run below on cores 0 and 1, the rest had the machine to
itself (hence faster than that run). **1835 s (30.6 min)**, 173 passed, every stage ok. The
commits after it change reports/ci-times.md and README only.

| stage | seconds | result |
|---|---:|---|
| build (make all) | 1142.4 | ok |
| pytest tests/test_block.py | 286.4 | ok |
| pytest tests/test_checks.py | 72.1 | ok |
| pytest tests/test_damage.py | 30.1 | ok |
| pytest tests/test_devices.py | 2.1 | ok |
| pytest tests/test_energy.py | 0.9 | ok |
| pytest tests/test_extract.py | 0.0 | ok |
| pytest tests/test_ff_leakage.py | 19.6 | ok |
| pytest tests/test_flipflops.py | 5.1 | ok |
| pytest tests/test_layout.py | 3.6 | ok |
| pytest tests/test_lclayout.py | 2.5 | ok |
| pytest tests/test_lib.py | 108.4 | ok |
| pytest tests/test_macro.py | 17.1 | ok |
| pytest tests/test_postlayout.py | 7.0 | ok |
| pytest tests/test_signoff.py | 33.4 | ok |
| pytest tests/test_sizing.py | 0.1 | ok |
| pytest tests/test_slice.py | 81.0 | ok |
| pytest tests/test_supply.py | 21.7 | ok |
| pytest (all) | 692.2 | ok |
| total | 1834.7 | ok |

## Two cores, commit c304d59 (`CI=true taskset -c 0,1 bash .ci/run` on a fresh clone), 2026-12-16

A fresh clone in /check/work/main, venvs made by the run itself, cores 0 and 1 reserved for it
(a `make energy` run shared the machine on cores 2-7 during its build stage). **2599 s
(43.3 min)**, 169 passed, every stage ok. The commits after it change reports, one test file
(tests/test_extract.py, 0.1 s) and an error branch of dulow/extract.py.

| stage | seconds | result |
|---|---:|---|
| build (make all) | 1737.8 | ok |
| pytest tests/test_block.py | 315.5 | ok |
| pytest tests/test_checks.py | 90.2 | ok |
| pytest tests/test_damage.py | 40.0 | ok |
| pytest tests/test_devices.py | 2.5 | ok |
| pytest tests/test_energy.py | 1.2 | ok |
| pytest tests/test_ff_leakage.py | 26.1 | ok |
| pytest tests/test_flipflops.py | 6.2 | ok |
| pytest tests/test_layout.py | 5.2 | ok |
| pytest tests/test_lclayout.py | 2.7 | ok |
| pytest tests/test_lib.py | 129.2 | ok |
| pytest tests/test_macro.py | 22.4 | ok |
| pytest tests/test_postlayout.py | 10.2 | ok |
| pytest tests/test_signoff.py | 53.2 | ok |
| pytest tests/test_sizing.py | 0.2 | ok |
| pytest tests/test_slice.py | 124.3 | ok |
| pytest tests/test_supply.py | 30.6 | ok |
| pytest (all) | 861.2 | ok |
| total | 2598.9 | ok |

Before it, commit 9478528 (the contention-less flip-flop as dulow_dfrbp_1): 2742 s (45.7 min),
168 passed, 1 failed: the fresh clone's kpex listed dulow_dfrbp_tg's devices in another order,
its Monte Carlo samples were other circuits and its report picked another winner
(test_flipflops::test_committed_report_equals_build); fixed by the canonical extraction.

## Two cores, commit 128ebb1 (`taskset -c 0,1 bash .ci/run` on a fresh clone), 2026-12-16

A fresh clone in /check/work/main (`git clone`, then `CI=true taskset -c 0,1 bash .ci/run`,
venvs created by the run itself), on this session's machine with cores 0 and 1 reserved for it
(other work ran on cores 2-7). **2627 s (43.8 min)**, 168 passed, every stage ok.

| stage | seconds | result |
|---|---:|---|
| build (make all) | 1516.1 | ok |
| pytest tests/test_block.py | 390.6 | ok |
| pytest tests/test_checks.py | 123.0 | ok |
| pytest tests/test_damage.py | 56.9 | ok |
| pytest tests/test_devices.py | 3.6 | ok |
| pytest tests/test_energy.py | 1.5 | ok |
| pytest tests/test_ff_leakage.py | 35.4 | ok |
| pytest tests/test_flipflops.py | 8.1 | ok |
| pytest tests/test_layout.py | 7.6 | ok |
| pytest tests/test_lclayout.py | 4.2 | ok |
| pytest tests/test_lib.py | 173.8 | ok |
| pytest tests/test_macro.py | 29.7 | ok |
| pytest tests/test_postlayout.py | 13.0 | ok |
| pytest tests/test_signoff.py | 65.6 | ok |
| pytest tests/test_sizing.py | 0.2 | ok |
| pytest tests/test_slice.py | 156.1 | ok |
| pytest tests/test_supply.py | 39.4 | ok |
| pytest (all) | 1110.6 | ok |
| total | 2626.7 | ok |

## Commit a9ceccf, all 8 cores (fresh clone, `bash .ci/run`), 2026-12-16

1465 s (24.4 min), 168 passed, every stage ok.

| stage | seconds | result |
|---|---:|---|
| build (make all) | 543.6 | ok |
| pytest tests/test_block.py | 276.8 | ok |
| pytest tests/test_checks.py | 80.9 | ok |
| pytest tests/test_damage.py | 57.4 | ok |
| pytest tests/test_devices.py | 3.8 | ok |
| pytest tests/test_energy.py | 1.7 | ok |
| pytest tests/test_ff_leakage.py | 31.7 | ok |
| pytest tests/test_flipflops.py | 8.1 | ok |
| pytest tests/test_layout.py | 5.4 | ok |
| pytest tests/test_lclayout.py | 3.8 | ok |
| pytest tests/test_lib.py | 121.0 | ok |
| pytest tests/test_macro.py | 34.6 | ok |
| pytest tests/test_postlayout.py | 19.2 | ok |
| pytest tests/test_signoff.py | 80.4 | ok |
| pytest tests/test_sizing.py | 0.3 | ok |
| pytest tests/test_slice.py | 151.6 | ok |
| pytest tests/test_supply.py | 42.9 | ok |
| pytest (all) | 921.7 | ok |
| total | 1465.3 | ok |

## Two cores (`taskset -c 0,1 bash .ci/run` on a fresh clone), 2026-12-16

Commit 427b74c, this session's machine with cores 0 and 1 reserved (other work on cores 2-7):
**2836 s (47.3 min) wall**, make all 1480 s, pytest 1355 s. Eight tests of that commit failed at
once for one defect (pickled build results named `__main__` classes, and the sizing numbers
were not rebuilt in a fresh clone), fixed in the next two commits. Their cost in the fixed
commit: make all re-simulates the sizing report's cells (about 5.7 CPU-minutes, ~3 min on
2 cores) and those tests read the build's numbers (seconds): about 51 min expected on 2 cores.

| stage | seconds | result |
|---|---:|---|
| build (make all) | 1480.3 | ok |
| pytest tests/test_block.py | 414.9 | ok |
| pytest tests/test_checks.py | 156.4 | ok |
| pytest tests/test_damage.py | 80.1 | ok |
| pytest tests/test_devices.py | 4.1 | ok |
| pytest tests/test_energy.py | 1.8 | ok |
| pytest tests/test_ff_leakage.py | 44.6 | ok |
| pytest tests/test_flipflops.py | 9.4 | ok |
| pytest tests/test_layout.py | 8.7 | ok |
| pytest tests/test_lclayout.py | 5.8 | ok |
| pytest tests/test_lib.py | 226.0 | FAILED |
| pytest tests/test_macro.py | 44.8 | ok |
| pytest tests/test_postlayout.py | 17.3 | FAILED |
| pytest tests/test_signoff.py | 87.5 | ok |
| pytest tests/test_sizing.py | 0.2 | FAILED |
| pytest tests/test_slice.py | 196.4 | ok |
| pytest tests/test_supply.py | 53.9 | ok |
| pytest (all) | 1355.5 | FAILED (1) |
| total | 2835.8 | FAILED |

Before this session's fixes a 2-core run took 3677 s (61.3 min; commit 2a47017): four ngspice
runs with two OpenMP threads each spun on two cores (65 s of CPU for a 2.6 s deck), and the
tests re-simulated the post-layout benches and the flip-flop characterisation the build had
just run. ngspice now runs one thread per deck (spice.run), and those tests read the build's
results.

PENDING (tests/conftest.py): test_signoff_density (chip-level density rule), test_tie_dc (the
10 nA tie spec), each with its measured reason.
