# Benchmark: characterization

Written by `scripts/bench_characterization.py` (a benchmark, not a test: nothing here passes or fails on time). Each section names the run that made it.

## Profile

Tabulated by `.venv/bin/python scripts/bench_characterization.py profile --before f9721f8 --jobs 6`, this checkout at 4764031 (with uncommitted changes), 2026-12-18, 8-core machine.

Each job characterized from scratch, the jobs side by side; per deck kind the ngspice runs, their transients, the simulated time (sum of the `tran` stop times), the ngspice CPU seconds and their share of the job's ngspice CPU.

### before

Run: `scripts/bench_characterization.py profile --jobs 6`, characterization code of f9721f8, started 2026-12-17 23:55 UTC, 6 workers on a 8-core machine.

| job | job wall (s) | deck kind | runs | transients | simulated ns | ngspice CPU (s) | share of job CPU |
|---|---|---|---|---|---|---|---|
| uts_or2_dio_x1:ss | 122 | cprobe | 9 | 648 | 11826 | 91 | 74 % |
| uts_or2_dio_x1:ss | 122 | delay | 1 | 25 | 834 | 29 | 24 % |
| uts_or2_dio_x1:ss | 122 | cref | 1 | 12 | 176 | 2 | 1 % |
| uts_or2_dio_x1:ss | 122 | caps | 1 | 6 | 18 | 1 | 1 % |
| uts_or2_dio_x1:ss | 122 | leakage | 1 | 0 | 0 | 0 | 0 % |
| uts_or2_dio_x1:ss | | all | 13 | 691 | 12854 | 122 | 100 % |
| uts_or2_dio_x1:tt | 121 | cprobe | 9 | 648 | 11826 | 90 | 74 % |
| uts_or2_dio_x1:tt | 121 | delay | 1 | 25 | 834 | 28 | 23 % |
| uts_or2_dio_x1:tt | 121 | cref | 1 | 12 | 176 | 2 | 1 % |
| uts_or2_dio_x1:tt | 121 | caps | 1 | 6 | 18 | 1 | 1 % |
| uts_or2_dio_x1:tt | 121 | leakage | 1 | 0 | 0 | 0 | 0 % |
| uts_or2_dio_x1:tt | | all | 13 | 691 | 12854 | 121 | 100 % |
| uts_predec2to4_dio_x1:ss | 1425 | cprobe | 9 | 1296 | 23652 | 893 | 63 % |
| uts_predec2to4_dio_x1:ss | 1425 | delay | 1 | 100 | 3337 | 513 | 36 % |
| uts_predec2to4_dio_x1:ss | 1425 | cref | 1 | 24 | 351 | 13 | 1 % |
| uts_predec2to4_dio_x1:ss | 1425 | caps | 1 | 6 | 18 | 3 | 0 % |
| uts_predec2to4_dio_x1:ss | 1425 | leakage | 1 | 0 | 0 | 1 | 0 % |
| uts_predec2to4_dio_x1:ss | | all | 13 | 1426 | 27358 | 1423 | 100 % |
| uts_predec2to4_dio_x1:tt | 1390 | cprobe | 9 | 1296 | 23652 | 867 | 62 % |
| uts_predec2to4_dio_x1:tt | 1390 | delay | 1 | 100 | 3337 | 505 | 36 % |
| uts_predec2to4_dio_x1:tt | 1390 | cref | 1 | 24 | 351 | 13 | 1 % |
| uts_predec2to4_dio_x1:tt | 1390 | caps | 1 | 6 | 18 | 3 | 0 % |
| uts_predec2to4_dio_x1:tt | 1390 | leakage | 1 | 0 | 0 | 1 | 0 % |
| uts_predec2to4_dio_x1:tt | | all | 13 | 1426 | 27358 | 1389 | 100 % |
| uts_sdffr_dio_x1:ss | 609 | cprobe | 9 | 1458 | 26609 | 498 | 82 % |
| uts_sdffr_dio_x1:ss | 609 | delay | 1 | 25 | 834 | 71 | 12 % |
| uts_sdffr_dio_x1:ss | 609 | async | 1 | 25 | 287 | 23 | 4 % |
| uts_sdffr_dio_x1:ss | 609 | cref | 1 | 27 | 395 | 8 | 1 % |
| uts_sdffr_dio_x1:ss | 609 | caps | 1 | 10 | 30 | 4 | 1 % |
| uts_sdffr_dio_x1:ss | 609 | leakage | 1 | 0 | 0 | 3 | 1 % |
| uts_sdffr_dio_x1:ss | | all | 14 | 1545 | 28155 | 608 | 100 % |
| uts_sdffr_dio_x1:tt | 614 | cprobe | 9 | 1458 | 26609 | 505 | 82 % |
| uts_sdffr_dio_x1:tt | 614 | delay | 1 | 25 | 834 | 71 | 12 % |
| uts_sdffr_dio_x1:tt | 614 | async | 1 | 25 | 287 | 22 | 4 % |
| uts_sdffr_dio_x1:tt | 614 | cref | 1 | 27 | 395 | 8 | 1 % |
| uts_sdffr_dio_x1:tt | 614 | leakage | 1 | 0 | 0 | 4 | 1 % |
| uts_sdffr_dio_x1:tt | 614 | caps | 1 | 10 | 30 | 3 | 0 % |
| uts_sdffr_dio_x1:tt | | all | 14 | 1545 | 28155 | 613 | 100 % |

### after

Run: `scripts/bench_characterization.py library --before f9721f8 --only after --jobs 8`, characterization code of b777add, started 2026-12-18 01:15 UTC, 8 workers on a 8-core machine (the profile jobs' decks of that library run of every cell; a job's wall time is not recorded there: its jobs shared the cores).

| job | job wall (s) | deck kind | runs | transients | simulated ns | ngspice CPU (s) | share of job CPU |
|---|---|---|---|---|---|---|---|
| uts_or2_dio_x1:ss | - | cprobe | 47 | 321 | 5008 | 42 | 73 % |
| uts_or2_dio_x1:ss | - | delay | 1 | 25 | 834 | 11 | 19 % |
| uts_or2_dio_x1:ss | - | delay_x2 | 1 | 4 | 208 | 2 | 4 % |
| uts_or2_dio_x1:ss | - | cref | 1 | 12 | 159 | 1 | 2 % |
| uts_or2_dio_x1:ss | - | leakage | 1 | 0 | 0 | 0 | 1 % |
| uts_or2_dio_x1:ss | - | caps | 1 | 6 | 18 | 0 | 1 % |
| uts_or2_dio_x1:ss | | all | 52 | 368 | 6227 | 57 | 100 % |
| uts_or2_dio_x1:tt | - | cprobe | 45 | 321 | 4960 | 41 | 74 % |
| uts_or2_dio_x1:tt | - | delay | 1 | 25 | 834 | 11 | 20 % |
| uts_or2_dio_x1:tt | - | cref | 1 | 12 | 159 | 1 | 2 % |
| uts_or2_dio_x1:tt | - | delay_x2 | 1 | 2 | 82 | 1 | 2 % |
| uts_or2_dio_x1:tt | - | leakage | 1 | 0 | 0 | 0 | 1 % |
| uts_or2_dio_x1:tt | - | caps | 1 | 6 | 18 | 0 | 1 % |
| uts_or2_dio_x1:tt | | all | 50 | 366 | 6053 | 55 | 100 % |
| uts_predec2to4_dio_x1:ss | - | cprobe | 61 | 754 | 11894 | 400 | 60 % |
| uts_predec2to4_dio_x1:ss | - | delay | 1 | 100 | 3337 | 229 | 34 % |
| uts_predec2to4_dio_x1:ss | - | delay_x2 | 1 | 8 | 329 | 25 | 4 % |
| uts_predec2to4_dio_x1:ss | - | cref | 1 | 24 | 318 | 12 | 2 % |
| uts_predec2to4_dio_x1:ss | - | caps | 1 | 6 | 18 | 1 | 0 % |
| uts_predec2to4_dio_x1:ss | - | leakage | 1 | 0 | 0 | 1 | 0 % |
| uts_predec2to4_dio_x1:ss | | all | 66 | 892 | 15896 | 668 | 100 % |
| uts_predec2to4_dio_x1:tt | - | cprobe | 60 | 745 | 11790 | 389 | 60 % |
| uts_predec2to4_dio_x1:tt | - | delay | 1 | 100 | 3337 | 240 | 37 % |
| uts_predec2to4_dio_x1:tt | - | cref | 1 | 24 | 318 | 12 | 2 % |
| uts_predec2to4_dio_x1:tt | - | leakage | 1 | 0 | 0 | 2 | 0 % |
| uts_predec2to4_dio_x1:tt | - | caps | 1 | 6 | 18 | 1 | 0 % |
| uts_predec2to4_dio_x1:tt | | all | 64 | 875 | 15463 | 644 | 100 % |
| uts_sdffr_dio_x1:ss | - | cprobe | 48 | 795 | 13641 | 252 | 84 % |
| uts_sdffr_dio_x1:ss | - | delay | 1 | 25 | 834 | 28 | 9 % |
| uts_sdffr_dio_x1:ss | - | async | 1 | 25 | 287 | 8 | 3 % |
| uts_sdffr_dio_x1:ss | - | cref | 1 | 27 | 358 | 7 | 2 % |
| uts_sdffr_dio_x1:ss | - | leakage | 1 | 0 | 0 | 3 | 1 % |
| uts_sdffr_dio_x1:ss | - | caps | 1 | 10 | 30 | 1 | 0 % |
| uts_sdffr_dio_x1:ss | | all | 53 | 882 | 15150 | 299 | 100 % |
| uts_sdffr_dio_x1:tt | - | cprobe | 56 | 826 | 14278 | 268 | 85 % |
| uts_sdffr_dio_x1:tt | - | delay | 1 | 25 | 834 | 29 | 9 % |
| uts_sdffr_dio_x1:tt | - | async | 1 | 25 | 287 | 8 | 2 % |
| uts_sdffr_dio_x1:tt | - | cref | 1 | 27 | 358 | 7 | 2 % |
| uts_sdffr_dio_x1:tt | - | leakage | 1 | 0 | 0 | 4 | 1 % |
| uts_sdffr_dio_x1:tt | - | caps | 1 | 10 | 30 | 1 | 0 % |
| uts_sdffr_dio_x1:tt | | all | 61 | 913 | 15787 | 317 | 100 % |

## Whole library

Tabulated by `.venv/bin/python scripts/bench_characterization.py library --before f9721f8 --jobs 8`, this checkout at 4764031 (with uncommitted changes), 2026-12-18, 8-core machine.

Every characterized cell at every corner from scratch (`charlib.run(fresh=True)`, as `make views` runs it); the CPU seconds are the ngspice children's (user + system), the wall time the whole run's.

| code | (cell, corner) jobs | ngspice runs | transients | ngspice CPU (s) | wall (s) |
|---|---|---|---|---|---|
| before: `scripts/bench_characterization.py library --before f9721f8 --only before --jobs 8`, characterization code of f9721f8, started 2026-12-18 02:22 UTC, 8 workers on a 8-core machine | 69 | 693 | 43743 | 18037 | 2279 |
| after: `scripts/bench_characterization.py library --before f9721f8 --only after --jobs 8`, characterization code of b777add, started 2026-12-18 01:15 UTC, 8 workers on a 8-core machine | 69 | 2474 | 25581 | 8563 | 1081 |

CPU after / before: 0.475; wall after / before: 0.474.

