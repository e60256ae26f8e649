# Benchmark: check stages (2 cores via taskset)

`.venv/bin/python scripts/bench_test_time.py --cores 2` on vm (8 cores, Python 3.11.7).

| stage | wall time (s) | exit |
|---|---|---|
| build (all GDS) | 2 | 0 |
| drc (one kit run: every cell between taps + abutment array) | 80 | 0 |
| lvs (every cell with devices) | 19 | 0 |
| sim (Magic extraction + ngspice vs Icarus, tt and ss) | 6 | 0 |
| dc (tie levels, tap/fill connectivity) | 4 | 0 |
| xor (vs every sg13g2_stdcell cell) | 4 | 0 |
| make test (all checks + planted faults) | 198 | 0 |
