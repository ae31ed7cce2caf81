# CI stage times

One `bash .ci/run` on a fresh clone, 8-core machine (this session's CI machine), 2026-12-16: 13 min 44 s wall, 63.5 CPU-minutes (user), 95 tests passed. Not yet measured on 2 cores (`taskset -c 0,1`); at 63.5 CPU-minutes, characterisation (~52 of them) is what decides the 2-core budget (issue 10).

| stage | seconds | result |
|---|---:|---|
| build (make all) | 514.7 | ok |
| pytest tests/test_checks.py | 60.2 | ok |
| pytest tests/test_damage.py | 22.8 | ok |
| pytest tests/test_devices.py | 3.4 | ok |
| pytest tests/test_flipflops.py | 7.0 | ok |
| pytest tests/test_layout.py | 9.1 | ok |
| pytest tests/test_lclayout.py | 4.2 | ok |
| pytest tests/test_lib.py | 57.1 | ok |
| pytest tests/test_postlayout.py | 31.3 | ok |
| pytest tests/test_sizing.py | 14.4 | ok |
| pytest tests/test_supply.py | 39.6 | ok |
| pytest (all) | 250.6 | ok |
| total | 765.3 | ok |
