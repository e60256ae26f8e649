# Benchmark: `make` on a fresh clone, nothing stale

Written by `scripts/bench_make.py` (a benchmark, not a test: nothing here passes or fails on time): this checkout's HEAD cloned, then `make` under `taskset -c 0,1` with an empty HOME. The goal (issue 43): under 5 minutes.

- exit status: 0
- wall time of `make`, venv set-up included: 2.5 min (148 s)
- records measured: none (0 (cell, corner) records missing or stale; 0 cells with a side-by-side or hold record missing or stale; 0 (macro, corner) records to measure (missing or stale))
- tracked files changed by it: none

| s from start | stage |
|---|---|
| 0 | setup: creating .venv with pinned packages (setup/requirements.lock) |
| 63 | setup: ok (.venv, tools: ngspice magic iverilog klayout sta yosys openroad, ORFS /opt/orfs/flow, kit /opt/pdk/ihp-sg13g2 |
| 63 | .venv/bin/python -m uvtspcslice build |
| 66 | .venv/bin/python -m uvtspcslice views |
| 70 | == views from the records under results/ (measuring only what is missing or stale) |
| 70 | == characterization (ngspice, extracted layouts) |
| 92 | 0 (cell, corner) records missing or stale |
| 92 | == side-by-side benches against the kit cells |
| 114 | == decoder macros: build, extract, characterize |
| 136 | 0 (macro, corner) records to measure (missing or stale) |
| 139 | .venv/bin/python -m uvtspcslice png |

Run: `scripts/bench_make.py --cores 0,1` (`make` on cores 0,1), commit 12d7f66, 2026-12-20 15:47 UTC.
