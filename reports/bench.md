# Benchmark: check stages (8 cores)

`.venv/bin/python scripts/bench_test_time.py` on vm (8 cores, Python 3.11.7).

| stage | wall time (s) | exit |
|---|---|---|
| setup (setup/setup.sh, already done) | 0 | 0 |
| pytest tests/test_block.py | 181 | 0 |
| pytest tests/test_dc.py | 5 | 0 |
| pytest tests/test_drc.py | 109 | 0 |
| pytest tests/test_errors.py | 5 | 0 |
| pytest tests/test_ff.py | 268 | 0 |
| pytest tests/test_function.py | 125 | 0 |
| pytest tests/test_hold.py | 12 | 0 |
| pytest tests/test_lvs.py | 86 | 0 |
| pytest tests/test_macro.py | 589 | 0 |
| pytest tests/test_slice.py | 3 | 0 |
| pytest tests/test_views.py | 183 | 0 |
| pytest tests/test_xor.py | 8 | 0 |
| sum of the per-file runs | 1574 | - |

One `make test` session from a fresh clone (`git clone` of main, `time make test`): 200 passed, 1481 s wall (pytest 1449 s, set-up 32 s). On 2 cores: reports/bench_2cores.md; from a fresh clone on 2 cores 1831 s.
