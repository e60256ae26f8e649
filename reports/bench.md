# Benchmark: make test (8 cores)

`git clone` of main into a fresh directory, then `time make test` on vm (8 cores,
Python 3.11.7): 200 passed, wall time 1481 s (pytest 1449 s, set-up 32 s).
Per-stage times on 2 cores: reports/bench_2cores.md (`scripts/bench_test_time.py --cores 2`);
per-stage times on all cores: `.venv/bin/python scripts/bench_test_time.py`.
