# CI stage times

One `bash .ci/run` on a fresh clone, this session's 8-core machine, 2026-12-16 (make all with one
job per CPU): 1421 s (23.7 min) wall, 151 passed, 1 failed: the flip-flop's leakage in one state at
ff (tests/test_lib.py then; that check is now tests/test_ff_leakage.py, PENDING with its reason).
Not yet measured on 2 cores (`taskset -c 0,1`, issue 10).

| stage | seconds | result |
|---|---:|---|
| build (make all) | 384.1 | ok |
| pytest tests/test_block.py | 358.7 | ok |
| pytest tests/test_checks.py | 112.3 | ok |
| pytest tests/test_damage.py | 46.8 | ok |
| pytest tests/test_devices.py | 4.5 | ok |
| pytest tests/test_energy.py | 1.3 | ok |
| pytest tests/test_flipflops.py | 7.5 | ok |
| pytest tests/test_layout.py | 12.9 | ok |
| pytest tests/test_lclayout.py | 5.0 | ok |
| pytest tests/test_lib.py | 175.1 | FAILED |
| pytest tests/test_macro.py | 44.3 | ok |
| pytest tests/test_postlayout.py | 68.5 | ok |
| pytest tests/test_signoff.py | 72.1 | ok |
| pytest tests/test_sizing.py | 89.1 | ok |
| pytest tests/test_supply.py | 37.1 | ok |
| pytest (all) | 1037.3 | FAILED (1) |
| total | 1421.4 | FAILED |
