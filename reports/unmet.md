# Figures not yet met

The one list of figures the project has set or been given and does not meet yet, and of
the parts of the library not built yet. `.ci/run` prints it at every run; no release is
cut while it holds a row. Each row names the bench that measures the figure: a `make`
target, a test node pytest collects, or a bench module the row's make target runs
(tests/test_unmet.py checks that each exists; a make target of a part not built yet
fails with "not built yet: ..." and must have its row here, so the list is empty only
when every part is built). What a check cannot do in CI is a row here with its reason.
Limits come from `spec/uvtspcslice.toml`.

The list holds an `unselected word-line glitch, <macro>, <corner>` row for exactly the
(macro, corner) pairs whose glitch in the full acceptance bench (`make bench`,
reports/macro.md) is over the spec's limit (tolerances.wl_glitch_frac x VDD): `make bench`
and tests/test_spec_liberty.py fail on a glitch over the limit without its row and on a
row whose glitch is within it. CI's reduced bench (tt, ss, ff) fails on any glitch over
the limit it finds that has no row. The seeded random vector set is not built yet: its
own row below.

| figure | target | measured now | bench | why not met / not in CI |
|---|---|---|---|---|
| unselected word-line glitch, uts_dec5to32_conv, ss | <= 10 % VDD (108 mV at 1.08 V) | 114 mV (ordered vector set); 242 mV with seeded random addresses (issue 13) | `make bench` (`src/uvtspcslice/benches/macro_bench.py`), `tests/test_macro.py::test_macro_bench_matches_model` | the predecoder lines settle late at ss while the rows evaluate (issue 13); not fixed yet |
| unselected word-line glitch, uts_dec5to32_dio, ss | <= 10 % VDD (108 mV) | 269 mV (ordered vector set); 690 mV with seeded random addresses (issue 13) | `make bench` (`src/uvtspcslice/benches/macro_bench.py`), `tests/test_macro.py::test_macro_bench_matches_model` | as above; the diode-stacked OR latch passes more of it (issue 13) |
| word-line glitch under a seeded random vector set, both macros, tt, ss and ff | every unselected word line <= 10 % VDD (spec `tolerances.wl_glitch_frac`) at 500 MHz under seeded random addresses (an address change every cycle, random EN, a scan shift and a reset mid-run, in both clock phases), every sample matching (issue 13) | not built: the benches run the ordered vector set only (full set: conv 17 / 114 mV, dio 19 / 269 mV at tt / ss; reduced set in CI also at ff: conv 20 mV, dio 25 mV). With such a set, as issue 13 measured it: conv 242 mV, dio 690 mV at ss | `make bench` (`src/uvtspcslice/benches/macro_bench.py`), `tests/test_macro.py::test_macro_bench_matches_model` | the random vector set and the circuit fix are issue 13 |
| critical charge of every storage node (use case 2) | reports/qcrit.md: Qcrit of each storage node of the ten flip-flops, the decoder's dynamic nodes and sg13g2_dfrbp_1 at tt and ss (dynamic nodes also at 110 C), each above a floor in the spec (issue 17) | not built: no bench, no report | `make qcrit` | not built yet (issue 17) |
| TS1 gate cut caught by the critical-charge check (use case 2, planted fault) | a cut of the TS1 gate connection in the diode-stacked OR4 changes its dynamic node's Qcrit table and fails the check, and fails LVS (issue 17) | not built: the bench it plants into does not exist | `make qcrit` | not built yet (issue 17) |
| TLP/TLN diode sizing sweep after extraction (use case 3) | reports/diode_sizing.md: the diode-stacked OR2 at 1, 1.5, 2 and 2.5x diode width (each DRC clean, LVS matched, extracted) beside the conventional OR2: energy, delay, idle leakage at 25 and 110 C, both input states, both idle clock levels; the 1x layout reported as 2x caught (issue 16) | not built: no sweep, no report | `make diode-sizing` | not built yet (issue 16) |
| idle leakage of the diode-stacked macro, explained (use case 3) | where its extra idle leakage flows, measured per instance; below the conventional macro's if a change allows it (issue 16) | 143.3 nW vs 93.6 nW for the conventional macro at tt, 25 C (1.53x; reports/macro.md), while the diode-stacked OR2 leaks 0.76x the conventional one; no breakdown measured | `make bench` (`src/uvtspcslice/benches/macro_bench.py`), `make diode-sizing` | the breakdown bench is not built yet (issue 16) |
| unity noise gain, both variants (use case 4) | UNG of the extracted OR2, OR4 (both variants) and the domino AND2 pair at tt and ss, in reports/noise.md; the bench code tested on a hand-sized inverter against its own DC transfer curve (issue 18) | not built: no bench, no report | `make noise` | not built yet (issue 18) |
| supply and ground bounce, both variants (use case 4) | VDD/VSS extremes and peak-to-peak with the 7 nH / 0.6 ohm / 4 pF network, all input pairs at 500 MHz, OR2 and OR4 both variants at tt; the bench code tested on the inverter (bounce scales with L, first-order RLC estimate) (issue 18) | not built: no bench, no report | `make noise` | not built yet (issue 18) |
| every cell re-characterized from scratch in CI | all Liberty files regenerated and byte-equal at every CI run | CI re-characterizes one seeded cell per corner and checks every cell's input hash; the full regeneration (`make views-check`) is run by hand | `make views-check`, `tests/test_views.py::test_liberty_sample_regenerated_equals_committed` | 69 (cell, corner) jobs: 72 min on 6 cores at the last full regeneration (the other two cores busy), several hours on CI's 2 cores, far over CI's 60 min |
| macro Liberty regenerated in CI | lib/uvtspcslice_macros__<corner>.lib characterized again and byte-equal at every CI run | CI checks that each macro Liberty records the input hash of this checkout and that OpenSTA reads it and times CLK->WL; the characterization itself (`make macro`) is run by hand | `make macro`, `tests/test_macro.py::test_macro_liberty_records_the_current_inputs` | six (macro, corner) characterization jobs of the extracted 5-to-32 macros: 38 min on 8 loaded cores at the last regeneration (each job one core); not fitted into CI's 60 min on 2 cores |
| cell datasheets and the kit comparison regenerated in CI | docs/cells/*.md written again, with the side-by-side benches against the kit cells run again, and byte-equal at every CI run | not in CI: no test runs the side-by-side benches or writes the datasheets; the last regeneration from an empty build/ wrote every page byte-equal but the domino AND2's A->X rows, which its changed bench moved by 0.4-0.5 ps | `make views` (`src/uvtspcslice/benches/kit_compare.py`, `src/uvtspcslice/benches/kit_compare_ff.py`) | the side-by-side benches simulate every logic cell and flip-flop beside its kit counterpart at each corner: 21 jobs, about 25 min on 6 cores at the last regeneration; not fitted into CI's 60 min on 2 cores yet |
| kit-cell decoder flow in CI | flow/kit_decoder through ORFS, extracted and measured on the macro bench, its row of reports/macro.md current at every CI run | CI compares the flow's SDC and config with the spec only; the ORFS run and its bench run in `make bench` | `make bench` (`src/uvtspcslice/benches/kit_decoder.py`), `tests/test_spec.py::test_flow_matches_spec[kit_decoder]` | an ORFS run plus the full acceptance bench on 151 kit cells: over CI's time budget on 2 cores |
| full macro acceptance vector set, reports/macro.md and the macro datasheets in CI | 3366 samples per macro at tt and ss at every CI run; reports/macro.md and docs/macros/ written from it | CI runs the reduced set (at tt, ss and ff) and writes neither | `make bench` (`src/uvtspcslice/benches/macro_bench.py`), `tests/test_macro.py::test_macro_bench_matches_model` | about 5 min a run on one core, four runs: over CI's time budget on 2 cores |
