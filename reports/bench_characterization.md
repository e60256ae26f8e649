# Benchmark: characterization

`.venv/bin/python scripts/bench_characterization.py --jobs 8` on a 8-core machine. Per cell: one job alone (extraction + delay, transition and power tables, leakage, capacitances, setup/hold bisection).

| cell | corner | wall time (s) |
|---|---|---|
| uts_or2_conv_x1 | tt | 125 |
| uts_or2_conv_x1 | ss | 112 |
| uts_or2_conv_x1 | ff | 107 |
| uts_or2_dio_x1 | tt | 144 |
| uts_or2_dio_x1 | ss | 153 |
| uts_or2_dio_x1 | ff | 156 |

Whole library per corner, 8 parallel jobs:

| corner | wall time (s) |
|---|---|
| tt | 152 |
| ss | 156 |
| ff | 175 |
