# Benchmark: the decoder macros' characterization

Written by `scripts/bench_macro_char.py` (a benchmark, not a test: nothing here passes or fails on time): both 5-to-32 macros drawn, extracted and characterized from scratch at tt, ss and ff, one ngspice thread a run.

| side | code | wall (min) | ngspice and worker CPU (min) | cores |
|---|---|---|---|---|
| before | e681889 | 62.4 | 334.6 | 8 |
| after | 00fb568 | 40.8 | 318.7 | 8 |

before: Run: `scripts/bench_macro_char.py --before e681889 --only before` (8 cores of a 8-core machine), commit e681889, 2026-12-20 12:52 UTC.
after: Run: `scripts/bench_macro_char.py --before e681889 --only after` (8 cores of a 8-core machine), commit 00fb568, 2026-12-20 13:57 UTC.
