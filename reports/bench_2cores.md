# Benchmark: check stages (2 cores via taskset)

`.venv/bin/python scripts/bench_test_time.py --cores 2` on vm (8 cores, Python 3.11.7).

| stage | wall time (s) | exit |
|---|---|---|
| setup (setup/setup.sh, already done) | 0 | 0 |
| pytest tests/test_block.py | 280 | 0 |
| pytest tests/test_dc.py | 4 | 0 |
| pytest tests/test_drc.py | 112 | 0 |
| pytest tests/test_errors.py | 6 | 0 |
| pytest tests/test_ff.py | 273 | 0 |
| pytest tests/test_function.py | 123 | 0 |
| pytest tests/test_hold.py | 11 | 0 |
| pytest tests/test_lvs.py | 84 | 0 |
| pytest tests/test_macro.py | 793 | 0 |
| pytest tests/test_slice.py | 2 | 0 |
| pytest tests/test_views.py | 167 | 0 |
| pytest tests/test_xor.py | 10 | 0 |
| make test (all checks + planted faults, one session) | 1574 | 0 |
| sum of the per-file runs | 1864 | - |
