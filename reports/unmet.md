# Figures not yet met

The one list of figures the project has set or been given and does not meet yet.
`.ci/run` prints it at every run; no release is cut while it holds a row. Each row names
the bench that measures the figure (tests/test_unmet.py checks that it exists); what a
check cannot do in CI is a row here with its reason. Limits come from
`spec/uvtspcslice.toml`.

| figure | target | measured now | bench | why not met / not in CI |
|---|---|---|---|---|
| unselected word-line glitch, uts_dec5to32_conv, ss | <= 10 % VDD (108 mV at 1.08 V; spec `tolerances.wl_glitch_frac`) | 114 mV (ordered vector set); 242 mV with seeded random addresses (issue 13) | `make bench` (`src/uvtspcslice/benches/macro_bench.py`) | the predecoder lines settle late at ss while the rows evaluate (issue 13); not fixed yet |
| unselected word-line glitch, uts_dec5to32_dio, ss | <= 10 % VDD (108 mV) | 269 mV (ordered vector set); 690 mV with seeded random addresses (issue 13) | `make bench` (`src/uvtspcslice/benches/macro_bench.py`) | as above; the diode-stacked OR latch passes more of it (issue 13) |
| every cell re-characterized from scratch in CI | all Liberty files regenerated and byte-equal at every CI run | CI re-characterizes one seeded cell per corner and checks every cell's input hash; the full regeneration (`make views-check`) is run by hand | `make views-check` | 69 (cell, corner) jobs: 58 min on 8 cores at this session's regeneration, several hours on CI's 2 cores, far over CI's 60 min |
| full macro acceptance vector set in CI | 3366 samples per macro at tt and ss at every CI run | CI runs the reduced set (at tt, ss and ff) | `make bench` (`src/uvtspcslice/benches/macro_bench.py`) | about 5 min a run on one core, four runs: over CI's time budget on 2 cores |
