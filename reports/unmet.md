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
reports/macro.md, the higher of the ordered and the seeded random vector set) is over
the spec's limit (tolerances.wl_glitch_frac x VDD): `make bench` and
tests/test_spec_liberty.py fail on a glitch over the limit without its row and on a row
whose glitch is within it. CI's merged-set benches (tt, ss, ff) fail on any
glitch over the limit they find that has no row. None is over it now.

| figure | target | measured now | bench | why not met / not in CI |
|---|---|---|---|---|
| highest clock of the decoder macros at tt | 1000 MHz at tt with every sample matching the model and every unselected word line within the glitch limit, both macros (the goal issue 13 names) | 800 MHz by both criteria, both macros (reports/macro.md, the reduced random set at each clock of `macro_bench.fmax_grid_mhz`); at 1000 MHz 20 (conv) and 38 (dio) of 2574 samples wrong and unselected word lines at 414 / 530 mV | `make bench` (`src/uvtspcslice/benches/macro_bench.py`) | at 1 GHz the predecoders get the CLK-low half period (500 ps) less CLKB's delay after CLK falls to evaluate and drive their lines; a faster predecoder output stage or an earlier CLKB (docs/macro.md, "Clocking the predecoders") is the next step |
| the decoder macros' idle leakage read where it has settled (issue 16) | reports/macro.md's idle leakage and the macros' Liberty leakage read where the supply current has settled after the last clock edge and before the dynamic nodes droop, so that it is leakage | both read 40-60 ns after the clock stops low, in the return of the nodes the last edge drove past the rails: at tt 25 C 118.0 nA diode-stacked / 75.0 nA conventional (1.57x), against 11.19 / 11.42 nA 1 us after the stop and 10.48 / 12.86 nA after 10 us (reports/macro_leakage.md, `python -m uvtspcslice macro-leakage` at 2d34456, 2026-12-21 11:03 UTC, every current as in the runs of 69b77ec and before; docs/macro.md, "Idle supply current") | `make macro`, `make bench` (`src/uvtspcslice/benches/macro_bench.py`), `make macro-leakage` | not changed yet: at the hot corners there is no plateau (at 110 C the row outputs droop within microseconds and the current rises from 1 us on), so the span must be chosen per corner (the lowest mean current before the word lines' hold time); the macros' characterization (40.8 min on 8 cores since issue 43: reports/bench_macro_char.md) and the full acceptance bench run again after it |
| every cell re-characterized from scratch in CI | all Liberty files regenerated and byte-equal at every CI run | CI writes every Liberty file again from the committed records (results/cells/) and compares it byte for byte, checks every record's terms against this checkout, and characterizes the spec's fixed list runs.ci_regenerated again (uts_dff_conv_x1 at tt, uts_wldrv_x4 and uts_or2_conv_x1 at ss, uts_and2_conv_x1 at ff: a cell of each kind), each within tolerances.remeasured_* of its record; measured again only by `make views` or `make views-check`: uts_tiehi, uts_tielo, uts_or4_conv_x1, uts_or4_dio_x1, uts_or2_dio_x1, uts_wldrv_x2, uts_clkbuf_x4, uts_and2_dio_x1, uts_predec2to4_conv_x1, uts_predec2to4_dio_x1, uts_dff_dio_x1, uts_dffr_conv_x1, uts_dffr_dio_x1, uts_dffs_conv_x1, uts_dffs_dio_x1, uts_dffe_conv_x1, uts_dffe_dio_x1, uts_sdffr_conv_x1, uts_sdffr_dio_x1, and the four above at their other corners | `make views-check`, `tests/test_views.py::test_sample_remeasured_equals_its_record_within_tolerance` | 69 (cell, corner) jobs: 8563 s of ngspice CPU, 18.0 min on 8 cores (reports/bench_characterization.md, library run of b777add, 2026-12-18); over an hour on CI's 2 cores, over CI's 60 min |
| characterization CPU a quarter of f9721f8's (issue 24) | the whole library at three corners for at most 1/4 of the ngspice CPU seconds of the characterizer of f9721f8, measured side by side in one benchmark run | 18037 s before, 8563 s after: 0.475, 2.1 times less (reports/bench_characterization.md; the two sides by two invocations of the script on the idle 8-core machine, 2026-12-18 01:15 and 02:22 UTC) | `make benchmark-characterization` | 70 % of what is left is the setup/hold probes: the search now needs 5.6 probes a table point (21658 for 3888 points) instead of 9, but a probe's numerics cannot change (measured on uts_or2_dio_x1 at tt: a 40 ps largest step moved 25 of its 72 entries, some by two grid steps, 9.4 ps; ngspice's truncation control moved its crossings by up to 4.9 ps; the entries may move 4 ps) and its span is the clock periods its verdict reads (the edge that loads the state, the edge under test and the period after it); the predecoder tiles are 41 % of the CPU. Measured 2026-12-18 on the decks of `charlib.run(fresh=True, pairs=[uts_or2_dio_x1 tt, uts_predec2to4_dio_x1 tt])` at 9bdf950, each deck run again by ngspice -b with one option changed: the device evaluation is 89 % of a probe's time (ngspice `rusage`, one probe of uts_or2_dio_x1: 0.20 of 0.23 s, 1190 timepoints over 14.9 ns, 825 of them set by the 0.02 ns largest step); the KLU solver gives no gain (10.2 vs 10.3 s on four predecoder delay points); reltol 1e-3 instead of the spec's 1e-4 leaves the probe decks' CPU within run-to-run noise (three decks of 8 to 15 transients) and saves 33-38 % of a delay deck, but moves an internal energy by 0.11 fJ against reltol 1e-5 (tolerance 0.1 fJ; 3e-4: 20 %, 0.035 fJ): an estimate from the profile's delay-deck shares (9-37 %) puts that at 2-14 % of the library's CPU, not the half still needed |
| the whole library at three corners within 15 min on 8 cores (issue 24) | `charlib.run(fresh=True)` of every cell at every corner in 15 min of wall time or less on 8 cores | 18.0 min (1081 s; every core busy: CPU / 8 = 1070 s), 38.0 min (2279 s) before | `make benchmark-characterization` | bound by the CPU seconds of the row above |
| the decoder macros' characterization within 20 min on 8 cores (issue 43) | both 5-to-32 macros measured from scratch at tt, ss and ff in 20 min of wall time or less on 8 cores | 40.8 min after issue 43's cut into 132 parts run side by side, 62.4 min before (six (macro, corner) jobs on 6 of the 8 cores); 318.7 min of ngspice and worker CPU after, 334.6 before (reports/bench_macro_char.md: runs of e681889 and 00fb568, 2026-12-20: the before run's six jobs had short test runs beside them on the two cores they left, the after run had the machine to itself) | `make benchmark-macro` | bound by the ngspice CPU: every core stays busy to the end (40.8 min against 318.7 / 8 = 39.8), so under 20 min needs half the simulation work: shorter or coarser transients (each timing point is 12 ns at 5 ps steps, each RN->SO point two runs of 7.5 ns), which move the measured numbers and would need their own check against the committed tables; not attempted |
| predecoder energies without another output's load (found while splitting the benches, issue 14's kind) | each output's delay bench of a multi-output cell with the other outputs at the bench's 1 fF, as `characterize.measure_delays` assumes when it subtracts their charge | the delay bench sets only the load of the output under test, so YN3's cases run with the 0.1 pF YN2 kept from its own last case; YN2 rises when YN3 falls: YN3 fall_power reads 71 fJ at tt against 10-11 fJ for YN0-YN2 (both predecoder tiles, every corner); kept as it is by issue 24 (results stay what they are) | `make views` | to fix with issue 14 (each case setting every output's load; a re-characterization of the two tiles) |
| macro Liberty regenerated in CI | lib/uvtspcslice_macros__<corner>.lib characterized again and byte-equal at every CI run | CI writes each macro Liberty file and the macros' Verilog again from the committed records (results/macros/) and compares them byte for byte, checks each record's terms against this checkout, and has OpenSTA read each Liberty and time CLK->WL; the measurement itself runs only in `make` (a stale record) and `make views`, outside CI | `make views`, `tests/test_records.py::test_every_view_written_from_the_records_equals_the_committed_one` | six (macro, corner) characterizations of the extracted 5-to-32 macros (CLK->WL and CLK->SO tables, RN->SO, the RN window, pin capacitance, leakage) cut into 132 parts run side by side (reports/bench_macro_char.md: both macros at three corners on 8 cores, before and after); not fitted into CI's 60 min on 2 cores |
| cell datasheets and the kit comparison regenerated in CI | docs/cells/*.md written again, with the side-by-side benches against the kit cells run again, and byte-equal at every CI run | CI writes every datasheet again from the committed records (results/cells/, results/compare/) and compares it byte for byte (with the run each page names as its writer's), and checks every side-by-side, hold and kit-flop record's terms against this checkout; the side-by-side benches themselves run only in `make` (a stale record) and `make views`, outside CI | `make views` (`src/uvtspcslice/benches/kit_compare.py`, `src/uvtspcslice/benches/kit_compare_ff.py`) | the side-by-side benches simulate every logic cell and flip-flop beside its kit counterpart at each corner: 21 jobs, about 25 min on 6 cores at the last regeneration; not fitted into CI's 60 min on 2 cores yet |
| kit-cell decoder flow in CI | flow/kit_decoder through ORFS, extracted and measured on the macro bench, its row of reports/macro.md current at every CI run | CI compares the flow's SDC and config with the spec only; the ORFS run and its bench run in `make bench` | `make bench` (`src/uvtspcslice/benches/kit_decoder.py`), `tests/test_spec.py::test_flow_matches_spec[kit_decoder]` | an ORFS run plus the full acceptance bench on 151 kit cells: over CI's time budget on 2 cores |
| full macro acceptance vector sets, the highest-clock sweep, reports/macro.md and the macro datasheets in CI | the ordered set (3366 samples a macro) and the seeded random set (64 cycles) at tt, ss and ff, and the reduced random set at each clock of `macro_bench.fmax_grid_mhz`, at every CI run; reports/macro.md and docs/macros/ written from them | CI runs the merged ci set (macro_bench.ci_vectors: every address selected, EN toggling, a scan shift, a reset in each clock phase and a scan-out after one) once per macro at tt, ss and ff, and writes neither | `make bench` (`src/uvtspcslice/benches/macro_bench.py`), `tests/test_macro.py::test_macro_bench_matches_model` | 48 runs of the extracted macros, the full ones 15-40 min each on one core: over CI's time budget on 2 cores |
| critical-charge table regenerated in CI | reports/qcrit.md measured again from scratch and within tolerance (spec qcrit.tolerance_frac / tolerance_fc) at every CI run | CI checks, each by a two-run bracket, the committed rows of uts_dff_conv_x1 and uts_dff_dio_x1 at tt, the diode-stacked macro's row-OR4 DN and the diode-stacked OR4's DN, and runs the TS1 gate-cut fault; the whole table is measured only by `make qcrit`, outside CI | `make qcrit`, `tests/test_qcrit.py::test_a_flop_holds_its_committed_qcrit` | 115 (cell or macro case, column) jobs: 47 min on 6 cores at the last regeneration, the 64 macro jobs (a 2.5-cycle transient of the extracted 5-to-32 macro per bisection round) most of it; several hours on CI's 2 cores |
| the 6-to-64 decoder macro (the mission's next macro) | `MacroSpec(6, variant)` drawn, kit DRC clean, kit LVS matched, extracted, its acceptance bench against its model, its views, both variants | not built: the tiler takes 6 bits but does not route them yet: it finds no Metal4 track on the EN tile's A1 bus for the EN bit's line (docs/macro.md) | `make macro` | not built yet |
| the register-file read decoder (the mission's next macro) | a read-port decoder configuration of the macro (its address register on the read clock, the word lines as read enables), drawn, checked, extracted, benched and viewed as the 5-to-32 | not built: no configuration, no generator option | `make macro` | not built yet |
| the block's antenna check | the routed block (flow/block) checked for antenna rules by the kit or the flow, its result in reports/block.md | not run: `make block` runs kit DRC (run_drc.py --no_density), kit LVS and OpenSTA; no antenna check reads the routed block | `make block` | not built yet; the kit DRC run is the mission's command without density (density is a chip-level rule, filled and judged on the whole chip, not on a block) |
| the rest of issue 31's worst cases and failed measurements | every reduction to a worst, least or greatest value with its both-orders test, every failed measurement and missing or garbled input stopping its check (issue 31) | built (tests/test_worst_cases.py, tests/test_failed_measurements.py, tests/test_parsers.py, tests/test_block.py): the Liberty writer's literal/inverse setup, the Verilog $setuphold, the push-out limit, the flop hold, the macro bench's glitch and vector sets, qcrit's least setting, the word lines' hold time, the router count; every field of a cell characterization result; the macro bench's energy line, rise, fall and glitch, its report's NaN; the block's slack and router metric; the lyrdb, the one-cell STA log and a row's lvsdb missing or cut short; Icarus without samples; stale kit-flop figures. The macro characterization's records (MacroChar) are scanned for failed measurements as every record is (results.read: the decks' -1e30, NaN and infinity, naming the file and the field; tests/test_records.py), a change that moved no record's hash. Not built: the macro characterization's RN->SO maximum over the RN phases and its setup/hold maxima (macro_char.py), the macro datasheet's CLK->SO, the critical-charge summary minima, the block's least word-line slack, the cell datasheets' constraint maxima and hold minima, the flop's two constraint cases in the Liberty writer (cell_ff), and missing/garbled-input tests of the characterizer's ngspice meas lines | `make test` | not built yet: the maxima over the RN phases and the setup/hold in macro_char.py and macro_views.derive_constraints, the datasheet's CLK->SO in macro_report.py (the writers are no term of a record since issue 43: a check there re-measures nothing; macro_char.py is, and re-measures both macros) |
| OpenSTA's hold check of every chain failing within its cells' CLK max_transition (issue 29) | wherever a shift-register chain of the clocked cells fails at a CLK slew within the Liberty's CLK max_transition of its cells, OpenSTA's hold check on the committed Liberty fails too, at every corner and skew (reports/chain.md) | 1 of the 12 such failures passes it: uts_dffe_conv_x1 at ff with 50 ps skew fails at 0.875 ns (its CLK max_transition there 0.9 ns), hold slack +4.0 ps (reports/chain.md and reports/chain.json name the runs: the chains from 2026-12-18 05:53 UTC, OpenSTA by `python -m uvtspcslice chain --sta-only`, both on fd0b143 with issue 29's change uncommitted) | `make chain` | not isolated by a run; as the row below |
| hold check of every failing chain within the tables' CLK slews (issue 29) | OpenSTA's hold check on the committed Liberty fails wherever a shift-register chain of the clocked cells fails at a CLK slew within the tables' 1 ns, at every corner and skew (reports/chain.md) | 35 chain failures within 1 ns: 11 of the 12 within their cells' CLK max_transition fail the hold check too (the other: the row above); at 11 of the 23 above it (listed in reports/chain.md, "Chains that fail above"), the hold check passes by +0.1 to +17.1 ps (one TSPC-gate chain with 50 ps skew: +159.5 ps), and only OpenSTA's max_transition check flags them (same runs) | `make chain` | not isolated by a run; the likely causes: the flops' CLK->Q tables are measured with D settled before the edge, while in a chain D arrives just after the previous edge and leaves the next CLK->Q earlier (the toggling hold case lets it be 10 % early, and along a chain those early edges add up); the TSPC gates' hold has no toggling case; a CLK->Q table with D arriving just after the previous edge, or a hold criterion that bounds the early edge by the chain's, is the next step |
| run named, docs/dff.md | the page names the command, commit and date of the run that made its figures, a commit of main's history run from a committed tree (src/uvtspcslice/runstamp.py) | says some of its figures name no run yet: Figures of the held Q's glitch at the rising edge after extraction (at most 46 mV): from a run not kept; run not named yet. | `make test` | no bench of the project measures a flop's held-Q glitch at the edge; the figure came with commit e95628f from a deck not kept: it waits for such a bench (or leaves the page) |
| run named, docs/domino.md | the page names the command, commit and date of the run that made its figures, a commit of main's history run from a committed tree (src/uvtspcslice/runstamp.py) | holds figures and names no run (a line 'Run: `<command>`, commit <sha>, <date>'); says some of its figures name no run yet: Figures of the footed-diode measurements (0.41-0.50 V, 0.13-0.47 V, 83 to 74 pA, 2.17 to 1.80 nA, the arrangement table): from schematic-level runs not kept; ru | `make test` | a page written in docs/ (not generated): the runs its figures come from are named in its Runs section once those runs land (issue 39) |
| run named, docs/macro.md | the page names the command, commit and date of the run that made its figures, a commit of main's history run from a committed tree (src/uvtspcslice/runstamp.py) | says some of its figures name no run yet: Figures from reports/macro.md: run not named yet (reports/macro.md waits for `make bench`: reports/unmet.md).; says some of its figures name no run yet: Figures from reports/macro.md as committed in ec909a8 (before the OR latch resize): that page names no run; run not named yet.; says some of its figures name no run yet: Figures from reports/macro.md as committed in 7fb0566 (after the OR latch resize, before the three CLKB inverters): that page names no run; run not named yet.; says some of its figures name no run yet: Figures from src/uvtspcslice/macro.py (the macro's tiler): run not named yet (the macro's layout and Liberty wait for `make macro`: reports/unmet.md).; says some of its figures name no run yet: Figures of the row-gate dip, the predecoder race and the inverter experiments (0.70-0.82 V, 170 ps, 0.77 fF, 1.26 V, 0.23-0.27 V, 0.61 / 1.07 V; 202 / 747 mV, 2 | `make test` | a page written in docs/ (not generated): the runs its figures come from are named in its Runs section once those runs land (issue 39) |
| run named, docs/macros/uts_dec5to32_conv.md | the page names the command, commit and date of the run that made its figures, a commit of main's history run from a committed tree (src/uvtspcslice/runstamp.py) | the timing table names the runs of its records (results/macros/), the clock-stop section the macro-leakage run of reports/macro_leakage.json; the acceptance bench and highest-clock sections say their run is not named yet | `make bench` | written by `make bench` (reports/macro.md's run) and `make` (its timing table, from the records); as reports/macro.md: `make bench` not run since pages name their runs |
| run named, docs/macros/uts_dec5to32_dio.md | the page names the command, commit and date of the run that made its figures, a commit of main's history run from a committed tree (src/uvtspcslice/runstamp.py) | the timing table names the runs of its records (results/macros/), the clock-stop section the macro-leakage run of reports/macro_leakage.json; the acceptance bench and highest-clock sections say their run is not named yet | `make bench` | as docs/macros/uts_dec5to32_conv.md |
| run named, docs/noise.md | the page names the command, commit and date of the run that made its figures, a commit of main's history run from a committed tree (src/uvtspcslice/runstamp.py) | says some of its figures name no run yet: Figures of the between-rails reading (+100 / -90 mV) and of the bounce against inductance (4.2-4.4 mV from 3.5 to 14 nH): from runs not kept; run not named yet. | `make test` | a page written in docs/ (not generated): the runs its figures come from are named in its Runs section once those runs land (issue 39) |
| run named, docs/or2.md | the page names the command, commit and date of the run that made its figures, a commit of main's history run from a committed tree (src/uvtspcslice/runstamp.py) | says some of its figures name no run yet: Figures of the TS1-gate table and the 0.23 V / 0.6 V pulse: from decks not kept; run not named yet. | `make test` | a page written in docs/ (not generated): the runs its figures come from are named in its Runs section once those runs land (issue 39) |
| run named, reports/bench_characterization.md | the page names the command, commit and date of the run that made its figures, a commit of main's history run from a committed tree (src/uvtspcslice/runstamp.py) | holds figures and names no run (a line 'Run: `<command>`, commit <sha>, <date>'); names a run from uncommitted changes outside its run lines ('uncommitted changes') | `make benchmark-characterization` | its runs (the library from scratch with the characterizer of f9721f8 and of this checkout: 38 + 18 min on 8 cores) name the code of a tree with uncommitted changes; not run again in issue 39's session |
| run named, reports/macro.md | the page names the command, commit and date of the run that made its figures, a commit of main's history run from a committed tree (src/uvtspcslice/runstamp.py) | holds figures and names no run (a line 'Run: `<command>`, commit <sha>, <date>') | `make bench` | the full acceptance bench of both macros at tt, ss and ff (48 runs of the extracted macros, 15-40 min each on one core) has not run since its writer (src/uvtspcslice/macro_report.py) names its run; not run in issue 39's session, which spent its cores on the chain, noise, diode-sizing, macro-leakage and library runs |
