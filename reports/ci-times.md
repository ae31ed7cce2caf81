# CI stage times

One `bash .ci/run` on a fresh clone, this session's 8-core machine, 2026-12-16 (make all with one
job per CPU): 1282 s (21.4 min) wall, all stages ok (152 passed, 240 warnings in 988.44s (0:16:28)).
Not yet measured on 2 cores (`taskset -c 0,1`, issue 10). PENDING (tests/conftest.py):
test_slice, test_signoff_density, test_tie_dc, test_ff_leakage, each with its measured reason.

| stage | seconds | result |
|---|---:|---|
| build (make all) | 292.3 | ok |
| pytest tests/test_block.py | 345.1 | ok |
| pytest tests/test_checks.py | 105.7 | ok |
| pytest tests/test_damage.py | 44.4 | ok |
| pytest tests/test_devices.py | 4.2 | ok |
| pytest tests/test_energy.py | 1.5 | ok |
| pytest tests/test_flipflops.py | 7.9 | ok |
| pytest tests/test_layout.py | 10.2 | ok |
| pytest tests/test_lclayout.py | 4.8 | ok |
| pytest tests/test_lib.py | 163.5 | ok |
| pytest tests/test_macro.py | 45.5 | ok |
| pytest tests/test_postlayout.py | 72.5 | ok |
| pytest tests/test_signoff.py | 57.8 | ok |
| pytest tests/test_sizing.py | 87.9 | ok |
| pytest tests/test_supply.py | 36.3 | ok |
| pytest (all) | 989.4 | ok |
| total | 1281.7 | ok |
