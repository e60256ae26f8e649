# Benchmark: where the test suite's time goes (per file, per fixture)

Written by `scripts/bench_test_time.py` (a benchmark, not a test: nothing passes or fails on time). Each column is one whole `pytest -q tests` session under `taskset` on the cores it names (the plugin scripts/pytest_times.py times every test and every fixture's set-up); busy = CPU seconds the bound cores were busy over the same span (all processes on them). Since issue 48 the long runs go to a background pool started when the session has collected its tests (tests/background.py): a file's wall time is then the time its tests ran or waited for their pool results, and its busy CPU counts the pool's work that ran meanwhile; the pool's work shows where a test first waits for it (part1: tests/test_macro.py, the first module that read the pool, waited for most of it; after: tests/test_block.py, whose checks wait for the block's flow, which starts first). Compare the totals; a file's own share reads best in the before column. part1: the suite at the end of issue 48's first session; after: at the end of its second.

- before, 2 cores: pytest 7228 s wall, 12878 CPU-s busy (89% of the cores), 1613 tests, exit 0; cores 2-7 held other work of this session (the macro-bench helper's ngspice runs, DRC and LVS trials) during the run.

  Run: `pytest -q -p fixture_times --durations=0 tests` (the timing plugin as scripts/pytest_times.py has it, then kept outside the tree; under taskset -c 0,1 in a fresh clone, its .venv set up first, empty HOME), commit d195c23, 2026-12-20 23:49 UTC.

- part1, 2 cores: pytest 3270 s wall, 6371 CPU-s busy (97% of the cores), 1633 tests, exit 0; side by side with a fresh clone of 95e8e35's .ci/run on cores 0-1, cores 4-7 idle; the whole .ci/run took 3337 s.

  Run: `bash .ci/run` (a fresh clone, empty HOME, taskset -c 2,3, the timing plugin scripts/pytest_times.py loaded through PYTEST_ADDOPTS), commit 7276a98, 2026-12-21 02:45 UTC.

- after, 2 cores: pytest 2645 s wall, 5129 CPU-s busy (97% of the cores), 1636 tests, exit 0; side by side with a fresh clone of 95e8e35's .ci/run on cores 0-1, cores 4-7 idle; the whole .ci/run took 2717 s, green.

  Run: `bash .ci/run` (a fresh clone, empty HOME, taskset -c 2,3, the timing plugin scripts/pytest_times.py loaded through PYTEST_ADDOPTS), commit e32dd87, 2026-12-21 06:38 UTC.

- after, 8 cores: pytest 688 s wall, 4208 CPU-s busy (76% of the cores), 1636 tests, exit 0.

  Run: `scripts/bench_test_time.py --label after --cores all`, commit e36c4be, 2026-12-21 08:45 UTC.


## Per test file (wall s, and busy CPU-s in brackets)

| file | before, 2 cores | part1, 2 cores | after, 2 cores | after, 8 cores |
|---|---|---|---|---|
| tests/test_macro.py | 2964 (5769) | 978 (1938) | 215 (421) | 1 (1) |
| tests/test_block.py | 774 (1409) | 0 (0) | 1159 (2314) | 0 (0) |
| tests/test_ff.py | 598 (1111) | 42 (83) | 61 (121) | 25 (25) |
| tests/test_views.py | 415 (811) | 174 (342) | 39 (76) | 2 (2) |
| tests/test_noise.py | 205 (346) | 409 (817) | 201 (401) | 105 (837) |
| tests/test_hashes.py | 252 (282) | 386 (772) | 198 (396) | 131 (1042) |
| tests/test_lvs.py | 349 (488) | 10 (10) | 9 (9) | 6 (6) |
| tests/test_diode_sizing.py | 334 (445) | 112 (112) | 114 (115) | 76 (76) |
| tests/test_drc.py | 300 (584) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_qcrit.py | 158 (243) | 294 (588) | 191 (382) | 103 (819) |
| tests/test_macro_leakage.py | 211 (407) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_function.py | 199 (389) | 3 (3) | 2 (2) | 1 (1) |
| tests/test_lvs_row.py | 94 (164) | 161 (322) | 30 (60) | 18 (147) |
| tests/test_records.py | 70 (71) | 104 (208) | 26 (52) | 13 (101) |
| tests/test_chain.py | 49 (95) | 81 (162) | 101 (203) | 51 (406) |
| tests/test_spec.py | 62 (72) | 97 (193) | 88 (176) | 38 (192) |
| tests/test_hold.py | 42 (43) | 81 (162) | 11 (23) | 8 (64) |
| tests/test_no_skip.py | 26 (27) | 59 (118) | 21 (41) | 13 (107) |
| tests/test_ts1_cut.py | 20 (20) | 53 (105) | 18 (36) | 6 (6) |
| tests/test_unmet.py | 19 (19) | 43 (86) | 20 (40) | 7 (8) |
| tests/test_spec_liberty.py | 15 (15) | 28 (55) | 20 (39) | 7 (8) |
| tests/test_qcrit_latch.py | 12 (13) | 24 (48) | 16 (33) | 8 (61) |
| tests/test_xor.py | 14 (14) | 23 (47) | 6 (11) | 4 (4) |
| tests/test_errors.py | 8 (9) | 21 (41) | 15 (30) | 8 (68) |
| tests/test_dc.py | 7 (7) | 11 (21) | 5 (9) | 3 (26) |
| tests/test_libcompare.py | 4 (4) | 9 (18) | 8 (15) | 4 (30) |
| tests/test_spacing.py | 3 (5) | 7 (15) | 6 (12) | 5 (39) |
| tests/test_spec_typed.py | 3 (3) | 7 (13) | 6 (13) | 2 (2) |
| tests/test_macro_vectors.py | 3 (3) | 6 (12) | 6 (11) | 3 (28) |
| tests/test_search.py | 3 (4) | 6 (12) | 6 (11) | 2 (18) |
| tests/test_runstamp.py | 2 (2) | 2 (4) | 3 (5) | 2 (15) |
| tests/test_worst_cases.py | 0 (0) | 1 (2) | 0 (1) | 0 (0) |
| tests/test_parsers.py | 1 (1) | 1 (2) | 1 (1) | 0 (3) |
| tests/test_failed_measurements.py | 0 (0) | 0 (1) | 0 (1) | 0 (1) |
| tests/test_edges.py | 0 (0) | 0 (0) | 0 (0) | 0 (1) |
| tests/test_slice.py | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| all files | 7215 | 3231 | 2600 | 655 |

## Per module or session fixture, 5 s or more in some column (set-up wall s, busy CPU-s)

| fixture | before, 2 cores | part1, 2 cores | after, 2 cores | after, 8 cores |
|---|---|---|---|---|
| tests/test_macro.py::benches | 2484 (4853) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_block.py::checks | - | 0 (0) | 1159 (2314) | 0 (0) |
| tests/test_macro.py::drc | - | 892 (1767) | 122 (235) | 0 (0) |
| tests/test_ff.py::results | 534 (1046) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_qcrit.py::ci | 158 (243) | 293 (587) | 190 (381) | 103 (816) |
| tests/test_block.py::flow | 278 (437) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_block.py::drc_result | 270 (529) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_views.py::arcs | 250 (500) | 166 (330) | 32 (63) | 0 (0) |
| tests/test_diode_sizing.py::reduced | 205 (312) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_macro_leakage.py::runs | 197 (394) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_function.py::results | 190 (379) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_noise.py::inverter_bounce | 71 (142) | 162 (324) | 57 (114) | 16 (131) |
| tests/test_views.py::regenerated | 156 (301) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_noise.py::gates | 78 (137) | 142 (284) | 109 (217) | 60 (481) |
| tests/test_lvs.py::verdicts | 137 (263) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_lvs_row.py::runs | 82 (152) | 135 (270) | 15 (30) | 9 (75) |
| tests/test_chain.py::planted_points | 48 (94) | 80 (160) | 98 (197) | 49 (394) |
| tests/test_block.py::lvs_runs | 92 (183) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_records.py::now | 34 (34) | 65 (131) | 1 (2) | 1 (5) |
| tests/test_macro.py::swapped | 36 (70) | 0 (0) | 0 (0) | 0 (0) |
| (session) extracted_records | 28 (46) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_noise.py::inverter_ung | 12 (23) | 27 (54) | 20 (40) | 9 (69) |
| tests/test_macro.py::lvs_all | - | 16 (32) | 12 (23) | 0 (0) |
| tests/test_macro.py::lvs | 14 (28) | - | - | - |
| tests/test_macro.py::nets | 13 (26) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_macro_leakage.py::netlist | 13 (14) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_function.py::extracted | 7 (7) | 0 (0) | 0 (0) | 0 (0) |
| tests/test_qcrit_latch.py::bench | 3 (3) | 6 (13) | 4 (7) | 2 (16) |
| tests/test_ff.py::extracted | 6 (6) | 0 (0) | 0 (0) | 0 (0) |

## Background jobs, per key (jobs, their wall s summed, CPU-s of the workers and their children)

Recorded by the plugin where the run had the pool (tests/background.py); each job's wall time runs beside the others', so only the CPU column adds up.

| key | before, 2 cores | part1, 2 cores | after, 2 cores | after, 8 cores |
|---|---|---|---|---|
| macro benches | - | - | 8 jobs, 2287 s, 1844 CPU-s | 8 jobs, 1964 s, 1626 CPU-s |
| block flow | - | - | 1 jobs, 720 s, 433 CPU-s | 1 jobs, 411 s, 359 CPU-s |
| function benches | - | - | 33 jobs, 371 s, 324 CPU-s | 33 jobs, 377 s, 251 CPU-s |
| remeasured | - | - | 1 jobs, 218 s, 264 CPU-s | 1 jobs, 98 s, 209 CPU-s |
| flop holds | - | - | 20 jobs, 171 s, 171 CPU-s | 20 jobs, 151 s, 127 CPU-s |
| macro leakage fine | - | - | 1 jobs, 165 s, 165 CPU-s | 1 jobs, 139 s, 130 CPU-s |
| macro driver contact | - | - | 2 jobs, 161 s, 160 CPU-s | 2 jobs, 141 s, 133 CPU-s |
| block checks | - | - | 1 jobs, 120 s, 120 CPU-s | 1 jobs, 114 s, 98 CPU-s |
| library drc | - | - | 1 jobs, 116 s, 118 CPU-s | 1 jobs, 108 s, 93 CPU-s |
| macro leakage own | - | - | 1 jobs, 115 s, 115 CPU-s | 1 jobs, 107 s, 99 CPU-s |
| arcs | - | - | 63 jobs, 134 s, 114 CPU-s | 63 jobs, 78 s, 71 CPU-s |
| macro drc | - | - | 2 jobs, 102 s, 95 CPU-s | 2 jobs, 96 s, 75 CPU-s |
| diode sizing | - | - | 1 jobs, 90 s, 86 CPU-s | 1 jobs, 86 s, 71 CPU-s |
| flop benches | - | - | 30 jobs, 86 s, 85 CPU-s | 30 jobs, 73 s, 57 CPU-s |
| planted drc | - | - | 1 jobs, 62 s, 37 CPU-s | 1 jobs, 29 s, 22 CPU-s |
| macro lvs | - | - | 1 jobs, 19 s, 18 CPU-s | 1 jobs, 19 s, 17 CPU-s |
| lvs cells | - | - | 1 jobs, 13 s, 13 CPU-s | 1 jobs, 10 s, 8 CPU-s |
| all jobs | - | - | 4161 CPU-s | 3448 CPU-s |
