# uvtspcslice

An open library of true-single-phase-clock (TSPC) dynamic cells for IHP SG13G2, on a
3.78 um slice that shares rows with `sg13g2_stdcell`, and the 5-to-32 decoder macros
built from them (conventional and diode-stacked; docs/macro.md). Circuits follow the reference papers in `../shared/references/`
(leakage-reduced TSPC OR gate, footed-diode domino AND2); their figures are context,
never targets.

## Set-up, build, test

On a machine of the `chip` kind (Debian 13 with the EDA tools listed below):

```sh
make         # set-up (venv + pinned packages, tool check) and build: GDS, LEF, and every view
             # written from the committed measurements (results/), re-measuring only stale ones
make views  # every measurement made again (about 2 h on 8 cores), then every view
make test    # set-up, then every check with its planted-fault tests (see reports/bench_tests.md)
```

Both commands run `setup/setup.sh` first; it is idempotent (a few seconds when done).
It creates `.venv` (Python 3.11) from `setup/requirements.lock` (exact pins of
PDKMaster 0.12.1, c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3, klayout 0.30.12, numpy,
pytest, and their dependencies), installs this package in it, runs `pip check`, and
checks that the tools below are present, naming any that is missing. It installs the
Debian package `python3.11-venv` only if the venv module is missing. `.ci/run` (CI)
sets HOME to an empty folder, prints `reports/unmet.md`, installs the Debian packages
the project uses itself (make, git, Tcl/Tk 8.6 for Python's tkinter, which evaluates the
SDC files) with apt-get, and runs `make test`.

Time of `.ci/run` from a fresh clone with an empty HOME (it prints the 30 slowest tests):
2026-12-21, two fresh clones side by side on this 8-core VM, each `HOME=$(mktemp -d) bash
.ci/run` under `taskset` on 2 cores, the other four cores idle: commit e32dd87 (1636
tests; the timing plugin scripts/pytest_times.py loaded through PYTEST_ADDOPTS for
reports/bench_tests.md) on cores 2-3, 06:38-07:24 UTC, green, 2717 s (45.3 min; pytest
2648 s, its cores 97 % busy, 5129 CPU-s); commit 95e8e35 (1528 tests) on cores 0-1,
06:38-08:21 UTC, green, 6162 s (102.7 min; pytest 6092 s). e32dd87 took 0.44 of
95e8e35's time (issue 48 asks for at most half). The first such pair, at the end of
issue 48's first session (same VM, 02:45 UTC), gave 3337 s at 7276a98 (6371 CPU-s)
against 6140 s at 95e8e35: 0.54. The same VM had run d195c23 (1613 tests) under
`taskset -c 0,1` on 2026-12-20 in 7228 s of pytest (its cores 89 % busy, 12878 CPU-s),
with other work on its other cores; CI's own 2 cores took 52.7 min at 95e8e35 (the
developers' guide). The longest part is now the macro acceptance bench: one merged run
per macro and corner, 1844 ngspice CPU-s with the missing-reset pair in the e32dd87 run
(reports/bench_tests.md, background jobs).

How `make test` spends its cores (issue 48; reports/bench_tests.md has the time of every test
file and fixture before and after, `make benchmark` measures it again):

* the long runs start first: each test module that needs long, independent runs names
  them (`background_jobs()`, tests/background.py); once the session has collected its
  tests, tests/conftest.py builds the GDS, extracts every netlist once (every test reads
  that one extraction) and hands every job a collected test reads to one pool of a worker
  per usable core, the longest first, while the other tests run; the modules that read
  pool results run last. A job that fails fails the test that reads it;
* the kit's DRC runs with `--mp=1`: the whole deck in one KLayout process and its extra
  rules in a second (the same 862 rules; `--mp=2` started one process per rule table,
  38 of them, each reading the layout again);
* the kit's LVS compares many layouts in one run (`verify/lvs.run_lvs_batch`: each item's
  cells renamed apart under one top, each item judged on its own circuit, the circuits
  under it and its pins by name); tests/test_lvs.py's 44 comparisons and the macros' 9
  each take one run instead of one a comparison (about 17 s of a cell's 18 is the kit's
  start-up; the routed block's six still run one by one: in a batch the intact block did
  not match);
* the macro acceptance bench runs one merged vector set a macro and corner
  (`macro_bench.ci_vectors`, with KLU and a 40 ps largest step: reports/macro_bench_settings.md)
  instead of the reduced ordered and random sets, and scans the register out after a
  reset, which a register bit without its reset fails (tests/test_macro.py);
* the flops' 200 ns hold check steps by up to 50 ps (spec hold.flop_tmax_ns) instead of
  10 ps; the 100 us hold measurement keeps its 5 ns (its records measured again, every
  number as before);
* the block's routing tracks are the kit technology LEF's pitches (flow/block/make_tracks.tcl
  through ORFS's MAKE_TRACKS; the platform's file has the horizontal and vertical pitches
  the other way round, a grid that does not repeat with the site): the router's pin
  access took the block's 201 instances as 165 classes, now 56; the flow's stage CPU
  401 s -> 196 s on 2 cores, no router violation, every cell and check kept;
* a re-simulation or a test's own deck steps no finer than its check needs, each read
  the same before and after: the arc check by 5 ps (was 1 ps; the 63 arcs within 0.12 %),
  the inverter's bounce over 2 cycles (was 4), the diode-stacked OR2's own bounce deck by
  5 ps (was 1 ps); KLU in the own macro-leakage and clock-high idle decks; the
  missing-reset pair with the merged run's solver and step;
* the row checks and the TS1 cut compare in one kit LVS run each (run_lvs_batch); the
  OR4 hold check runs the two periods its verdict reads; a source's spec reads, a
  macro's drawing for its Liberty and a test file's collection are each made once a
  process; a cell's XOR against the kit's cells stops on one that can no longer be
  closer; the no-skip twins run in one nested session.

A fresh clone's `make` measures nothing when no record is stale: it builds the GDS and
LEF, extracts, writes every view from the committed records and draws the pictures
(`make benchmark-make`, reports/bench_make.md: 2.5 min under `taskset -c 0,1` with an empty
HOME, its venv set-up included, no record measured, no tracked file changed; run of 12d7f66,
2026-12-20 15:47 UTC). `make views` measures
everything again: the 69 (cell, corner) jobs took 18.0 min on 8 cores at the last
regeneration from scratch (library run of b777add, reports/bench_characterization.md),
the side-by-side benches about 16 min, and both macros at three corners 40.8 min on 8
cores, cut into 132 parts run side by side, against 62.4 min as six (macro, corner) jobs
before (`make benchmark-macro`, reports/bench_macro_char.md: runs of e681889 and 00fb568,
2026-12-20; short test runs used the two cores the before run left idle, the after run had
the machine to itself); the macro Liberty files written from the parts' records kept every number
of the ones written from the whole jobs (only their recorded input hashes changed).

All packages named in the developers' guide are served by PyPI; no substitute was
needed.

### Machine

The `chip` machine kind brings, and the checks use: `ngspice` 45, `magic` 8.3,
`iverilog`/`vvp` 13, `klayout` 0.30, the kit Python `/opt/eda/bin/python` (klayout +
docopt, runs the kit's `run_drc.py`/`run_lvs.py`; override with `PYTHON_EXE`), and the
kit `ihp-sg13g2` under `PDK_ROOT` (default `/opt/pdk`); for the views' timing checks
and the block, OpenSTA `sta`, `yosys` 0.69, `openroad` 26Q2 and OpenROAD-flow-scripts
under `FLOW_HOME` (default `/opt/orfs/flow`). Set-up names any of these that is
missing. The project forces
`PDK=ihp-sg13g2` for every tool it runs (the shell's default PDK names another kit, with which ngspice fails).

## What is here

| cell | function | size |
|---|---|---|
| `uts_or2_conv_x1` | TSPC OR2, conventional: X = A\|B at CLK rise, held while CLK low | 8 sites (3.84 x 3.78 um) |
| `uts_or2_dio_x1` | TSPC OR2, diode-stacked (TLP/TLN diode pair, TS1/TS2 stack) | 11 sites (5.28 x 3.78 um) |
| `uts_or4_conv_x1`, `uts_or4_dio_x1` | TSPC OR4, both variants | 13 / 14 sites |
| `uts_and2_conv_x1`, `uts_and2_dio_x1` | domino AND2: conventional footed, footed-diode (docs/domino.md); X = CLK & A & B | 7 / 10 sites |
| `uts_wldrv_x2`, `uts_wldrv_x4` | static word-line drivers, Y = !A (docs/drivers.md) | 5 / 7 sites |
| `uts_clkbuf_x4` | clock buffer, Y = A | 10 sites |
| `uts_predec2to4_conv_x1`, `uts_predec2to4_dio_x1` | 2-to-4 predecoder slice (tile): YNi low when A1A0 = i (docs/predecoder.md) | 40 / 52 sites |
| `uts_dff_conv_x1`, `uts_dff_dio_x1` | TSPC D flip-flop (positive edge), Q (docs/dff.md) | 9 / 13 sites |
| `uts_dffr_conv_x1`, `uts_dffr_dio_x1` | with async reset RN (active low) | 14 / 17 sites |
| `uts_dffs_conv_x1`, `uts_dffs_dio_x1` | with async set SN (active low) | 15 / 17 sites |
| `uts_dffe_conv_x1`, `uts_dffe_dio_x1` | with enable E (E = 0 keeps Q) | 18 / 21 sites |
| `uts_sdffr_conv_x1`, `uts_sdffr_dio_x1` | scan (SE = 1 loads SI) with async reset RN | 20 / 24 sites |
| `uts_tiehi`, `uts_tielo` | constant 1 / 0 | 3 sites |
| `uts_tap` | strong substrate and well tie | 2 sites |
| `uts_fill1/2/4/8` | filler with contacted ties | 1/2/4/8 sites |

Names: `uts_<function>[_<variant>]_x<drive>`, variant `conv` (conventional TSPC) or
`dio` (diode-stacked). A cell's name is its GDS top cell (`build/gds/<cell>.gds`), its
schematic (`netlists/<cell>.sp`, subckt of the same name, pins `VDD`/`VSS`), and its
Verilog module (`lib/uvtspcslice.v`).

* `docs/slice.md`: the slice's numbers, the tap policy, and which drawing path each
  cell takes (all cells: our klayout.db generator with PDKMaster rules; flexcell cannot
  build a 3.78 um row).
* `docs/dff.md`: the TSPC flip-flops, their async, enable and scan front ends, and where
  the diode-stacked technique applies;
* `docs/or2.md`: the TSPC OR circuits, and why the diode-stacked one is wired as it is;
  `docs/domino.md`: the domino AND2 pair and what the paper's footed diode does at 1.2 V;
  `docs/drivers.md`: the static drivers and the loads they are sized for.
* `docs/cells/<cell>.md`: one-page datasheets.
* `reports/cells.md`: per cell, size, kit DRC items, kit LVS verdict, extracted
  simulation vs model at tt, ss and ff, XOR against the kit (`make report`).
* `docs/macro.md`, `reports/macro.md`: the 5-to-32 decoder macros and their acceptance
  figures (`make macro` builds their views, `make bench` runs the full acceptance bench).
* `docs/qcrit.md`, `reports/qcrit.md`: the critical charge of every storage node (use
  case 2), the kit's sg13g2_dfrbp_1 measured the same way, and the TS1 gate-cut planted
  fault (`make qcrit`, also part of `make bench`).
* `reports/bench_tests.md`: wall and busy CPU time of every test file and fixture (`make benchmark`);
  `reports/bench_characterization.md`: where the characterization's ngspice time goes
  and what the whole library at three corners costs against the characterizer of
  f9721f8 (`make benchmark-characterization`).
* `reports/diode_sizing.md`: the diode-stacked OR2 with its TLN/TLP pair at 1x, 1.5x, 2x and
  2.5x (2.5x with each diode in two fingers, the cell 13 sites wide; each drawn by the
  generator, kit DRC clean, kit LVS matched against its own schematic in `netlists/sizing/`,
  extracted) beside the conventional OR2 at tt and ss: energy per cycle, CLK->X delays, idle
  leakage with the clock low and held high (`make diode-sizing`; use case 3, issue 16).
* `docs/noise.md`, `reports/noise.md`: the unity noise gain and the supply and ground bounce
  of the gates, both variants, beside the reference's Tables 7 and 8 (`make noise`; use
  case 4, issue 18).
* `reports/macro_leakage.md`: where each decoder macro's idle supply current flows, by
  instance and role, with the clock stopped low and high, at 60 ns, 1 us and 10 us after
  the stop, and how long the word lines hold at tt, ss and ff (`make macro-leakage`;
  docs/macro.md, "Idle supply current and how long the clock may stop"); each macro
  datasheet's section "How long the clock may stop" is written from
  reports/macro_leakage.json (`src/uvtspcslice/macro_hold.py`).
* `reports/chain.md`, `reports/chain.json`: the lowest CLK slew at which an 8-stage shift
  register of each clocked cell (alone, mixed with the other kinds, along the scan path;
  the kit's sg13g2_dfrbp_1 beside them) stops shifting correctly after extraction, at
  tt/ss/ff and two clock skews; each clocked cell's Liberty CLK `max_transition` is
  `chain.margin_frac` of the lowest failing slew without skew of the chains that speak
  for the cell (those that did not fail, and of a failing one the stages up to its first
  wrong one; `src/uvtspcslice/clocklimit.py`), at most limits.max_transition_clock_ns (`make chain`,
  then `make views`; issue 29). A failure with skew is a hold failure, left to OpenSTA's
  hold check with that skew (reports/chain.md). A TSPC stage
  races under a slow clock edge (both latches partly open), so keep the clock network's
  slews within those limits: flow/block's SDC holds its clock to them
  (`set_max_transition -clock_path`).
* `flow/block/`, `reports/block.md`: every row cell and the decoder macro in a block beside
  sg13g2_stdcell, through ORFS (ihp-sg13g2) at 500 MHz, with kit DRC, kit LVS and OpenSTA
  at tt/ss/ff on the routed result (`make block`; `make test` runs tests/test_block.py).

## The spec, the unmet list, repeatable runs

* `spec/uvtspcslice.toml` holds every number the flow, the benches and the views are
  held to: the corners (model section, supply, temperature, extraction, RC rules, Liberty
  name), the clocks, transitions, input/output delays as fractions of the period, loads,
  derates and clock uncertainty (none: 0 / 1.0, and why), the clock's duty cycle, the
  flows' hold/setup slack margins, max_transition / max_capacitance, and every tolerance
  a check uses (the block's verdict reads its DRC, routing and WNS limits there). The
  code reads it (`uvtspcslice.spec`); `tests/test_spec.py` compares every SDC, flow
  config and Tcl hook with it.
* `reports/unmet.md` is the one list of figures set or given and not met yet, and of
  the parts not built yet (figure, target, measured now, bench, reason; the bench is a
  make target, a test node or a bench module that a named make target runs). `.ci/run`
  prints it at every run; no release is
  cut while it holds a row. Nothing is skipped or marked xfail.
* Runs repeat byte for byte: one ngspice thread per run (`set num_threads=1` in each
  deck's `.spiceinit`; `OMP_NUM_THREADS=1` alone leaves ngspice 45 with two threads,
  measured), worker pools sized to the usable CPUs, one run folder per worker, fixed
  seeds, no wall-clock limits. A fresh clone's `make` leaves `lib/` and `docs/` byte-equal.
  The measured results are committed records keyed by the terms of what sets their
  numbers (next section); the block flows keep a stamp keyed by a hash of theirs (flow
  files, views, GDS, schematics, openroad/yosys/sta/klayout versions, every file of ORFS's
  scripts/ and util/, the platform's files, the kit Liberty, NUM_CORES).
  tests/test_hashes.py changes each term of each hash in turn (a spec value, a code file,
  the toolchain, the cell's spec, a flow file) and holds each result's spec reads to its
  terms; tests/test_records.py the records and the views written from them.
* Every page of `docs/` and `reports/` with figures names the run that made them, a line of the form
  ``Run: `python -m uvtspcslice noise`, commit 1a2b3c4, 2026-12-18 20:25 UTC.``
  (`src/uvtspcslice/runstamp.py`). Each
  report and view writer (the benches, the datasheets, reports/cells.md, block.md,
  macro.md, qcrit.md, the benchmark scripts) writes it when its run starts; the
  characterization, the side-by-side benches and the macros' characterization record
  theirs in each record (`results/`: the run as it started) and the datasheets name them. Run from a tree whose tracked source (src, spec, netlists, flow, setup,
  tests/cases, Makefile, pyproject.toml) differs from the commit, the line says "with
  uncommitted changes" and gives the SHA-256 of that difference, so that it never passes
  for a run of the commit. `tests/test_runstamp.py` fails on a page with figures and no
  run line, on a commit that is not in the checked-out history, on a run from
  uncommitted changes, and on a page written in docs/ that says "run not named yet" of some
  figures, unless reports/unmet.md holds the row `run named, <page>` saying why; a listed
  page that passes makes its row stale. To name a run that anyone can repeat, commit
  first, then run the make target and commit what it wrote.

## Measured results (`results/`, committed) and the views written from them

Every measurement a view, datasheet or report is written from is a record, one JSON file
per part and corner, committed (`src/uvtspcslice/results.py`):

| record | what | terms (what sets its numbers) |
|---|---|---|
| `results/cells/<cell>/<corner>.json` | a cell's characterization (`charlib.py`: tables, energies, constraints, leakage, capacitances; a tie cell's leakage) | its extracted netlist; code: `characterize.py`, `logic.py`, `netlist.py` (`characterize_ff.py` for a flop); each spec value that code and sim.py's deck header and run read (the `characterization.*` settings but `liberty_digits`, the thresholds, the clock edge, the constraint load, `runs.*`); the corner; the toolchain; the cell's pins, clock, logic and functions |
| `results/compare/<cell>/<corner>.json` | a gate's or flop's side-by-side bench against its kit peer (`benches/kit_compare.py`, `kit_compare_ff.py`) | both extracted netlists; code: the bench module, `logic.py`, `netlist.py`, `verify/function.py`, `slice.py` (a flop's: `kit_compare_ff.py`, `kit_compare.py`, `characterize.py`, `characterize_ff.py` too); the spec values they read; the corner; the toolchain; the cell's description; a flop's: the hashes of its own characterization record and of the kit flop's figures |
| `results/compare/<cell>/hold.json` | how long a TSPC gate's dynamic node or a flop holds (`benches/dn_hold.py`) | its extracted netlist; code: `dn_hold.py`, `netlist.py` (a flop's: `characterize_ff.py`, `characterize.py`); the spec values they read (`hold.*`); the hold corner; the toolchain; the cell's description |
| `results/compare/sg13g2_dfrbp_1/<corner>.json` | the kit flop's setup, hold, CLK capacitance, leakage | its extracted netlist; code: `kit_compare_ff.py`, `kit_compare.py`, `characterize.py`, `characterize_ff.py`, `logic.py`, `netlist.py`; their spec values; the corner; the toolchain |
| `results/macros/<macro>/<corner>.json` | a decoder macro's measured timing (`macro_char.py`: CLK->WL/SO tables, insertion delay, RN->SO, the RN window, pin capacitances, idle leakage) | its extracted netlist; code: `macro_char.py`, the ramp and thresholds of `characterize.py`, `netlist.py`; their spec values (`macro_characterization.*`, the macro clock, loads, the RN window's verdict tolerances); the corner; the toolchain; the macro's spec, register bits and ports |

The toolchain term is `sim.toolchain_digest` (ngspice's version and build, every model
and OSDI file, the kit `.spiceinit`, sim.py's bytes, reltol and thread count). A code term
is the digest of the file's syntax tree without docstrings: a comment, a docstring or a
blank line moves nothing. A writer, a report or a check of a result is no term: the
Liberty writer, the datasheets, the macros' views (their input setup/hold/recovery/
removal are derived from the register flop's Liberty block when written,
`macro_views.derive_constraints`), the record reader and its scan for failed measurements.
Each record holds its data, the run that measured it, each term's digest and the hash of
the terms.

`make` writes every view from the records alone and measures first only the records
that are missing or stale (their terms moved); `make views` measures every one again;
`make stale` lists the stale ones with the terms that moved. The macros' characterization
runs every part of both macros at every corner (a table point, an RN->SO point, a side
of the RN window, the capacitances, the leakage: 22 ngspice processes per macro and
corner) in one pool, longest first. In CI (`tests/test_records.py`): every expected record
is present and current (a stale one is named with its terms), no other file lies under
`results/`, every view (cell Liberty files and Verilog, datasheets, macro Liberty files and
Verilog, the macro datasheets' timing tables) is written again from the records and
compared byte for byte with the committed one, and the spec's fixed sample
(`runs.ci_regenerated`) is measured again and held to its record within
`tolerances.remeasured_*` (`tests/test_views.py`). Planted: a record with one number
changed fails the view comparison; a deck writer changed without a new hash fails the hash
check, naming the term; a writer, docstring or comment changed alone leaves every hash;
a record cut short, garbled, with a hash that is not its terms', of another part, holding a failed measurement or
missing fails naming its file; a left-over file is named.

## Views (`lib/`, committed; written from the records by `make`)

| file | what | from |
|---|---|---|
| `lib/uvtspcslice.lef` | one MACRO per cell: CLASS, SIZE on the site grid, `SITE CoreSite`, `SYMMETRY X Y`, VDD/VSS `SHAPE ABUTMENT`, signal pins with their Metal1 shapes (and the pin net's own Via1/Metal2/Via2/Metal3 where a flop strap or a tile bus carries it) and antenna areas, OBS of the other nets | read from the generated layout by code (`views/lef.py`) |
| `lib/uvtspcslice__typ_1p20V_25C.lib`, `__slow_1p08V_125C.lib`, `__fast_1p32V_m40C.lib` | NLDM timing (5x5 CLK slew 10 ps-1 ns x load 1-100 fF; 3x3 constraints), internal power, leakage per state, pin capacitance | our ngspice runs on Magic-extracted layouts (`characterize.py`), cells and corners in parallel |
| `lib/uvtspcslice.v` | behavioural models with specify blocks (numbers from the typical Liberty) | `views/verilog.py` |
| `docs/cells/<cell>.md` | one-page datasheets, with the kit comparison (flip-flops against sg13g2_dfrbp_1) | `views/datasheet.py`, `benches/kit_compare.py`, `benches/kit_compare_ff.py` |
| `lib/uvtspcslice_macros.lef` | the decoder macros as blocks: CLASS BLOCK, pins on the boundary (Metal4 at the bottom, Metal3 word lines at the sides), VDD/VSS Metal5 straps, OBS (past the edges too: the rails' outer halves and the via stacks on them, as drawn) | `macro_views.py` from the tiled layout |
| `lib/uvtspcslice_macros__<corner>.lib` | the macros' timing models (CLK->WL, CLK->SO tables; input constraints) | ngspice runs of the extracted macros (`macro_char.py`) |
| `lib/uvtspcslice_macros.v` | the macros' Icarus models with specify | `macro_model.py` |

How the Liberty numbers are measured (`characterize.py`, `characterize_ff.py`, run by
`charlib.py`): each (cell, corner) is a job; every table point of a kind is a case of one
unrolled ngspice deck. Setup, hold, recovery and removal are found on the grid of a
9-round bisection of the search window (3.5 ps steps), as a passing grid point whose
lower neighbour fails; the search starts each point from its neighbours in the table or
from a like table of the cell, interpolates the verdict's margins (push-out, held level,
glitch) and needs 5.6 probes a point instead of 9, ending on the point the bisection
ends on wherever the verdict is monotone (every setup/hold entry of the library but one
at ff came out equal to the last digit). The TSPC gates' and flops' delay, transition,
energy and capacitance benches step by ngspice's truncation-error control (charge
tolerance 1e-16 C, trtol 0.5, largest step 20 ps) instead of a 4 ps largest step; the
static drivers and domino gates keep the 4 ps step. A delay point whose output is not
within 5 % of its rail before an edge it measures runs again with its clock period
doubled (the former benches measured 32 such points, in the 0.1 pF column of the TSPC
gates at ss and of the diode-stacked OR2/OR4 at tt, on edges that started off their rail;
each changed entry is listed in tests/cases/liberty_f9721f8/changes.toml). Every transient ends 50 ps past the last instant its measurements read.
While fewer jobs than cores run, a deck is cut into parts run side by side, each part
first setting the sources and loads the cases before it left. The whole library at
three corners: 8563 s of ngspice CPU and 18.0 min on 8 cores (b777add, 2026-12-18;
reports/bench_characterization.md), against 18037 s and 38.0 min for the
characterizer of f9721f8 in the same benchmark (its two sides run by two invocations of
the script on the otherwise idle machine): 2.1 times less CPU, short of the quarter
issue 24 asks for (a row of reports/unmet.md).

The flip-flops are Liberty `ff` groups with `clear`/`preset`: setup/hold of each data pin,
recovery/removal and clear/preset arcs of RN/SN, CLK->Q tables (docs/dff.md). A flop's
hold is the worse of Q holding while the pin changes after the edge and Q switching at
the edge while the pin changes after it (Q must take its value, and the pin's new value
at the next edge, each within 10 % of its delay): in a shift register the second case is
every bit change, and under a slow clock edge it decides whether the chain shifts
(docs/dff.md, "Hold in a chain"). Each clocked cell's CLK `max_transition` comes from
the chain bench (reports/chain.md): keep the clock network within it.
The predecoder tile is one `ff` group per output. TSPC cells are modelled as flip-flops whose next state is the cell's function, clocked on
the rising edge of CLK (`ff` group, `next_state : "(A|B)"`): CLK->X `rising_edge` arcs,
`setup_rising` for each input, `hold_rising` (an input may fall only after the dynamic
node has discharged) and `hold_falling` (an input may not rise before CLK falls). So an
input must hold from its setup time before the rising edge until CLK falls; the Verilog
models say the same (an input rising while CLK is high makes the output x). OpenSTA
checks `hold_falling` against the previous falling edge, so keep data that feeds a TSPC
cell launched from the opposite clock phase (see `docs/or2.md`). The decoder macro's
inputs follow its own Liberty (register setup/hold, and a window around the rising edge
in which RN may not fall): `docs/macro.md`, "Inputs and reset".

Pointing the tools at the views (with the kit's own views):

```tcl
# OpenSTA
read_liberty $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty lib/uvtspcslice__typ_1p20V_25C.lib
read_verilog my_block.v ; link_design my_block
```

```make
# ORFS config.mk (platform ihp-sg13g2): ADDITIONAL_LIBS is ignored on this platform
export ADDITIONAL_LEFS     = $(UTS)/lib/uvtspcslice.lef
export ADDITIONAL_GDS      = $(UTS)/build/gds/uvtspcslice.gds
export ADDITIONAL_TYP_LIBS = $(UTS)/lib/uvtspcslice__typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(UTS)/lib/uvtspcslice__slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(UTS)/lib/uvtspcslice__fast_1p32V_m40C.lib
export DONT_USE_CELLS     += uts_*      # keep synthesis off them; instantiate them by name
# the decoder macro as a hard block: add lib/uvtspcslice_macros.lef, its GDS
# (build/macro/<name>/<name>.gds, from `make macro`) and lib/uvtspcslice_macros__<corner>.lib
```

## Checks

| make target | what | fails when |
|---|---|---|
| `make drc` | kit `run_drc.py --no_density`, one run: each cell between two `uts_tap`, and an abutment array holding every ordered pair of cells (ours and four kit cells), rows N/FS | any `<item>` in the lyrdb |
| `make lvs` | kit `run_lvs.py --run_mode=deep` against `netlists/<cell>.sp`; the tap and fill cells (no devices) in flattened row test structures with `uts_tiehi`/`uts_tielo` against `netlists/row_tapfill.sp`: one row of every tap and fill, and per tap/fill a row where the tie cells are drawn without their tie contacts, so that cell alone must tie the well to VDD and the substrate to VSS; each row's Metal1 rails are read too (one piece end to end, no Metal1 between the rails), since the tie diffusion joins a cut rail for LVS (`verify/lvs_row.py`) | the log lacks "Netlists match" (the script exits 0 on a mismatch); a tap/fill row with a finding (rail open or bridge, named by rail and cell; VDD and VSS one net; a rail split in nets; a bulk off its rail) |
| `make sim` | Magic extraction (`ext2spice cthresh 0`), ngspice at every corner of the spec (tt 1.20 V / 25 C, ss 1.08 V / 125 C, ff 1.32 V / -40 C), 500 MHz, every input pair, vs `lib/uvtspcslice.v` in Icarus | any sample differs |
| `make dc` | tie output levels (tt, ss; unloaded and 1 uA); tap and fill connectivity | a level more than 50 mV off its rail; a well or tie off its rail |
| `make xor` | Activ/GatPoly/Metal1 XOR against every sg13g2_stdcell cell, 4 orientations | an empty XOR |
| `make sta` | OpenSTA (`-no_init`) reads each Liberty and times a one-cell design per cell, its SDC generated from the spec (`[sdc.cell_sta]`, 500 MHz) | more warnings or errors than `tolerances.sta_warnings_max` (0), or no path through a cell |
| `make test` | all of the above; the committed LEF and Verilog equal the ones regenerated now (LEF byte for byte; the Verilog's specify numbers are read from the typical Liberty); every record under results/ is current (its terms are this checkout's) and every view written from the records equals the committed one byte for byte (the section above); a fixed list of the spec (runs.ci_regenerated: a flop, a driver, a TSPC gate and a domino gate, each at one corner) is characterized again from scratch, every number within `tolerances.remeasured_*` of its record and its Liberty block byte-equal to the committed one; LEF pins lie on the layout's pin Metal1; one CLK->output arc per cell and corner re-simulated by an independent bench within 10 % of its table entry; the OR4 dynamic node holds a 2 ns clock period at ss/110 C and at ff; planted faults (tests/cases/, each a deliberate test bug applied to a copy): a Metal1 bar one grid step (5 nm) closer to a pin than M1.b beside a twin at exactly M1.b, and a contact-free tie run (DRC), removed gate contact and cut dynamic node (LVS), one device 1 nm wider and 1 nm longer in a schematic copy and one gate 5 nm wider in a layout copy on a TSPC gate, a domino gate, a flop, a driver and a predecoder (LVS; the kit deck sets no MOS size tolerance, which a test reads from it), two ports swapped in a `.SUBCKT` line (the port-order check of `verify/ports.py`, and the kit LVS of the macro and of the block, which instantiate the cells by position), a 0.10 um cut in each rail of every tap and fill and a rail bridge in each, in both rows (tap/fill LVS), the word driver's only input contact removed (LVS and simulation), CLK/A swapped in the model (simulation), a renamed kit cell (XOR), stripped tap contacts, a tie judged as its opposite, a LEF pin moved by one database unit each way, a Liberty delay halved, a layout change that makes a record stale | a check misses a fault or passes a good cell wrongly |
| `make test` (macro) | the 5-to-32 decoder macros, both variants: kit DRC zero and kit LVS match on the whole macro; the acceptance bench (extracted macro vs its Icarus model) on reduced ordered and seeded random vector sets at tt, ss and ff, every unselected word line within `tolerances.wl_glitch_frac` x VDD (the full sets, several times longer, run in `make bench`); the random set has what it promises (every address, an address change every cycle, EN random, a scan shift, a reset in each clock phase: each lack planted alone fails); the committed macro LEF equals the regenerated one, each macro Liberty records the hash of its extracted netlist and code; OpenSTA reads the macro Liberty and times CLK->WL; the model's specify numbers and the datasheets' equal the Liberty's (each input its own setup and hold, CLK->SO, RN->SO, the RN window), the SDCs that drive the macro change its inputs inside the window every corner's Liberty allows, and the bench's resets fall outside the RN window; planted fault: the word driver's only input contact removed in the macro, caught by LVS and by the bench | as above |
| `make test` (flops) | each flip-flop's extracted netlist vs its model at tt, ss and ff (every data combination, async set/reset in both clock phases, enable held low, scan shift); Q held 200 ns with the clock stopped at ss/110 C and at ff; planted faults: D and SE swapped on a copy of the scan flop (LVS and simulation), a hold bench run long enough to see the dynamic node leak | as above |
| `make bench` | the full acceptance bench of both macros on both vector sets at tt, ss and ff, the highest clock per corner (the reduced random set at each clock of `macro_bench.fmax_grid_mhz`), the kit-cell decoder through ORFS measured the same way, reports/macro.md and docs/macros/; then `make qcrit`, `make diode-sizing` and `make macro-leakage` | a mismatch, DRC item or LVS mismatch, or a glitch over the limit without its row in reports/unmet.md |
| `make qcrit` (also run by `make bench`) | use case 2: the critical charge of every storage node (storage.py lists them by the schematics' names; a test derives the nets that can store from each schematic and fails on one the list leaves out) of the ten flip-flops, the two OR4s, the decoder macros' row OR4 and predecoder line (inside the extracted macro, with its loads and clock tree) and the kit's sg13g2_dfrbp_1: a double-exponential pulse at the node's extracted net (named by matching the schematic to the Magic netlist, verify/netmatch.py) in every clock phase it stores in and every input setting, bisected (8 rounds, 0.1 fC) at tt, ss, tt 110 C (dynamic nodes) and tt with the slower tail; upset = an output differs from the Verilog model in Icarus at the next sample; the extracted node capacitance and the diffusion spacing to the nearest other storage node read from the layout (verify/spacing.py); reports/qcrit.md and docs/qcrit.md | a node below `qcrit.floor_fc`, a figure off the committed table by more than its tolerance (named; review and commit the new table), a reference run without a strike that differs from the model, a strike source whose delivered charge is off its closed form |
| `make test` (critical charge) | the storage list against the schematics; the bench's code on an inverter latch sized for the test against an independent estimate (C V_M + I tf, within 1x-2x; a bench off by 2x fails); the committed rows of uts_dff_conv_x1 and uts_dff_dio_x1 at tt, of the decoder macro's row-OR4 dynamic node and of the diode-stacked OR4's DN, each by a bracket (the committed Qcrit less its tolerance must not upset, plus it must); planted fault: TS1's gate cut in a layout copy of uts_or4_dio_x1 (kit LVS mismatch; its DN table changes and fails the check); each verdict just inside and just past each limit | a committed Qcrit off by more than `qcrit.tolerance_frac` / `tolerance_fc`, a storing net not listed |
| `make diode-sizing` (also run by `make bench`) | use case 3: the diode-stacked OR2 at 1x, 1.5x, 2x and 2.5x its diode width (2.5x in two fingers, a 13-site cell), each kit DRC clean and kit LVS matched against its own schematic, extracted, beside the conventional OR2 at tt and ss: energy per cycle and CLK->X delays at 500 MHz, idle leakage at 25 and 110 C with the inputs low and high, CLK low (DC) and CLK held high (the reference's idle: the supply current at each span of `macro_leakage`, and how long X holds); the reference's Table 4 and 5 as ratios beside ours; reports/diode_sizing.md and its plot | a size that fails DRC or LVS |
| `make macro-leakage` (also run by `make bench`) | use case 3, the macro's half: each extracted decoder macro with a 0 V source in every instance's VDD pin, the clock stopped low and high at tt, 25 and 110 C; the supply current by instance and role at 60 ns, 1 us and 10 us after the stop, the row OR4s' and predecoders' node levels (by the schematics' names), how long the word lines hold; the hold time also at the other corners of `macro_leakage.hold_corners` (ss, ff: the long run alone) at `leakage.temps_c` and each corner's own temperature; reports/macro_leakage.md, reports/macro_leakage.json, and each macro datasheet's section "How long the clock may stop" (docs/macros/, written from that file by `macro_hold.py`, also by `make`) | the parts' currents not adding up to the VDD source's (`macro_leakage.sum_tolerance_frac`), a measurement missing, the word lines not in the state the last vector sets when the clock stops |
| `make test` (use case 3) | the 2.5x OR2 (its diodes in two fingers) at tt measured again equals its report row; its energy, delays, leakage and clock-high idle re-derived by decks of the test's own; planted fault: the 2x entry left at 1x widths fails LVS against the 2x schematic; the diode-stacked macro's fine idle run again equals its committed figures, and a deck of the test's own gives the same total and role currents (1 %); the current-sum and hold-time verdicts just inside and past each limit, a garbled log; the macro datasheets' clock-stop section from synthetic data (each least, over clock levels, temperatures, corners and the two macros, in both orders; a missing file, record or figure and data of another criterion fail naming `make macro-leakage`) and the committed section equal to the one written from reports/macro_leakage.json (tests/test_macro_hold.py) | a figure off its committed value or its own bench's |
| `make noise` (also run by `make bench`) | use case 4: the unity noise gain of the extracted OR2, OR4 and domino AND2, both variants, at tt and ss (a noise pulse on every input in the evaluation phase, the output's deviation from the same gate without it, a sweep then bisection) and the supply and ground bounce of the OR2s and OR4s at tt behind the reference's 7 nH / 0.6 ohm / 4 pF leads for every input combination; reports/noise.md, docs/noise.md | a failed run or a missing measurement |
| `make test` (use case 4) | the benches' code on an inverter sized for the test: its long-pulse UNG at the unity-noise-gain points of its own DC transfer curve (a DC sweep of the test's own, 10 mV), its bounce growing as the square root of L within 20 %, none without L, within 2x of I sqrt(L / C); the OR2s at tt again against the report; their UNG bracketed and one bounce re-measured by decks of the test's own; each verdict just inside and past | a figure off its committed value or its own deck's |
| `make test` (worst cases, failed measurements) | each reduction to a worst, least or greatest value on unequal synthetic inputs in both orders (`pytest -k both_orders`, seconds, no build): the Liberty writer's setup over a literal and its inverse, the Verilog $setuphold over rise and fall, the push-out limit, a flop's shortest hold, the macro bench's highest glitch and the two vector sets', the critical-charge table's least setting, the word lines' hold time, the router's violation count; a failed measurement (the decks' -1e30, NaN, infinity) in any field of a characterization result stops it naming cell, corner and field, and nothing is written (charlib.result_problems); the macro bench's missing energy line, a word line that never rises or falls, no unselected line, and a NaN figure each fail its run or its report; the block verdict on an unreadable worst slack and a router metric missing; a lyrdb missing, cut short or without its categories; Icarus printing no samples; stale stored kit-flop figures (tests/test_worst_cases.py, tests/test_failed_measurements.py) | a reduction that swaps, a failed measurement that passes |
| `make test` (edges, issue 34 in part) | each limit just inside and just past, each side (tests/test_edges.py and beside the checks): the logic levels read from a waveform at each corner's VDD, the setup/hold probes' push-out limit (where its fraction rules and where its floor does), held level and hold glitch, the macro glitch limit with one corner past among many, one word line wrong in one cycle (and one model x) among 33 outputs, the tie level of both ties at every corner, each term of the tap and fill-row connectivity verdicts planted alone, the Liberty template index on index_1 and index_2, the critical-charge latch check's factor band, the function benches' least sample counts (`verify/samples.py`), the kit DRC item limit of cells and macros (`tolerances.drc_items_max`, as the block), the block's kit-cell and endpoint minima, the flows' SDC period, load and transition either way, each slice rule alone, the XOR's equality (a kit copy with one box moved by one database unit is distinct; each placement N, FS, FN, S found), the 1000 MHz row of reports/unmet.md held to the committed highest clock both ways; a selection put in by PYTEST_ADDOPTS or addopts fails the run | a limit that moved or a term that no longer bites |
| `make views-check` | every cell characterized again from scratch at every corner (records of its own under build/views-check/, the committed ones untouched) and the Liberty written from them compared with the committed Liberty byte for byte, with the reference before issue 24's characterizer entry by entry (`verify/libcompare.py`: delays and transitions within 0.5 % or 1 ps, energies 0.5 % or 0.1 fJ, capacitances 0.5 % or 0.01 fF, leakage 0.5 %, setup/hold/recovery/removal 4 ps, everything else equal; the entries listed in tests/cases/liberty_f9721f8/changes.toml excepted, each with its old and new value and reason), and scanned for corrupt delay and transition tables (18 min on 8 cores; too long for CI on 2 cores, hence the hash + sample scheme above: a row of reports/unmet.md) | any byte differs, an unlisted entry past its tolerance, a listed change not made, a transition at or below 0 or an entry falling as the load grows |
| `make test` (characterizer) | the setup/hold search (`characterize.Search`) on verdicts written in the test: the grid point a 9-round bisection finds, in fewer probes (leading and following tables, saturated and missing margins, two-term verdicts in both orders), a window whose high end fails, a point past the probe limit; a bench cut into parts gives the unsplit results digit for digit on a real cell, each part first setting what the cases before it left; the delay benches' settle check just inside and past at each edge, a point run again with its period doubled, one that never settles and a missing level failing; the Liberty comparison at each tolerance just inside and past both ways, a changed index, a missing table or cell, garbled texts; the committed Liberty of every corner against the reference with its listed changes, an unlisted change planted just past its tolerance both ways and a listed change not made; no corrupt table in the committed Liberty (tests/test_search.py, tests/test_libcompare.py) | a check misses a fault or passes a good result wrongly |
| `make test` (spec) | every flow under `flow/` as ORFS runs it (config.mk evaluated by ORFS's own Makefile with the benches' command line): DESIGN_NAME, SDC_FILE, the ports of its Verilog, every corner's LIB_FILES / `<X>_LIB_FILES` / `ADDITIONAL_<X>_LIBS`, RCX_RULES, HOLD/SETUP_SLACK_MARGIN; its SDC evaluated in Tcl (period, waveform, clock port, current_design, which ports carry an input/output delay, a transition, a load, and their values, derates, uncertainty; any other constraint is an error); every timing-constraint command in the Tcl hooks it sources (any .tcl under the flow, and those config.mk names); every SDC under `flow/` at any depth is the spec's; the block's routed `6_final.sdc` where `benches/block.py` times with it; the SDC the code writes, the Liberty headers, operating conditions and limits, each corner's extraction, the corner lists and the benches' constants agree with `spec/uvtspcslice.toml`; no number of the spec is typed in the package or the tests (tests/test_spec_typed.py: a time or load with its unit, a named constant or default argument equal to a spec value, a fraction of the supply, a temperature or supply in a deck; what a scan cannot see, a bench's edge, is read back from the deck it writes); the measurement thresholds (50 %, 20-80 %) and the ramp normalisation come from the spec's [thresholds] and the Liberty headers state them; planted copies of one file each fail beside a twin just inside that passes (tests/test_spec.py, tests/test_spec_typed.py) | any value differs |
| `make test` (Liberty, limits, spec leaves) | each committed Liberty at every corner against the spec, per pin (an input's max_transition is the input or clock limit by its `clock` attribute, an output's max_capacitance the x1 limit times the cell's drive; the macros' WL and SO their own), every header attribute (corner, thresholds, process, units, operating conditions) and every table template and table index (`verify/libspec.py`); the unselected word-line glitch against `tolerances.wl_glitch_frac` x VDD (the (macro, corner) over it are exactly the glitch rows of reports/unmet.md; `make bench` fails otherwise); OpenSTA warnings against `tolerances.sta_warnings_max`; the decks the macro and function benches write; every spec leaf read by some code during a full run (`uvtspcslice.spec_leaves`, also in child processes; a partial run is not judged); planted copies of each (tests/test_spec_liberty.py) | a pin, attribute, index, glitch or warning count differs from the spec, or a spec leaf is read by nothing |
| `make test` (unmet, parsers) | every row of reports/unmet.md names a bench of the project (a make rule, a test node pytest collects, or a bench module the row's make target runs), and each make target of a part not built yet has its row; no test is skipped, xfailed or deselected (a session in which one is, at collection or at run time, in any spelling, fails); the parsers of the kit DRC lyrdb, the kit LVS log, OpenSTA logs and the router's report judge real outputs kept in tests/fixtures/ | as above |

Command line: `.venv/bin/python -m uvtspcslice build|views|views-check|macro|macro-bench|qcrit|diode-sizing|macro-leakage|noise|chain|block|png|drc|lvs|sim|dc|xor|sta|check|report [cells...]`.
Generated files go to `build/` (never committed); `lib/` holds the committed views.
