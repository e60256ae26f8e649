# Benchmark: check stages (8 cores)

`.venv/bin/python scripts/bench_test_time.py` on vm (8 cores, Python 3.11.7).

| stage | wall time (s) | exit |
|---|---|---|
| build (all GDS) | 3 | 0 |
| drc (one kit run: every cell between taps + abutment array) | 84 | 0 |
| lvs (every cell with devices) | 22 | 0 |
| sim (Magic extraction + ngspice vs Icarus, tt and ss) | 7 | 0 |
| dc (tie levels, tap/fill connectivity) | 4 | 0 |
| xor (vs every sg13g2_stdcell cell) | 3 | 0 |
| make test (all checks + planted faults) | 194 | 0 |
