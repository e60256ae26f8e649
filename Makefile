# uvtspcslice -- `make` builds everything, `make test` runs every check.
# Both run setup/setup.sh first (venv with pinned packages; idempotent).
PY      := .venv/bin/python
SETUP   := .venv/.setup-done
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup gds views views-check macro png test drc lvs sim dc xor sta check report bench block benchmark clean \
        benchmark-characterization benchmark-make benchmark-macro stale \
        qcrit chain diode-sizing macro-leakage noise

# the views written from the measured results under results/ (committed), measuring only
# the records that are missing or stale; `make views` measures every one again
all: setup gds
	$(PY) -m uvtspcslice views
	$(PY) -m uvtspcslice png

setup:
	@setup/setup.sh

$(SETUP):
	@setup/setup.sh

gds: $(SETUP)
	$(PY) -m uvtspcslice build

# every measurement again (cells' characterization at tt/ss/ff, the side-by-side benches,
# both macros), its records under results/, then every view from them
views: $(SETUP) gds
	$(PY) -m uvtspcslice views --fresh

# every record whose terms moved, with the terms (exit 1 if any)
stale: $(SETUP) gds
	$(PY) -m uvtspcslice stale

# every cell characterized again from scratch, compared with the committed Liberty
views-check: $(SETUP) gds
	$(PY) -m uvtspcslice views-check

png: $(SETUP)
	$(PY) -m uvtspcslice png

# every check with its negative tests
test: setup
	$(PY) -m pytest -q --durations=30 tests

# one check each (positive run over the library)
drc lvs sim dc xor: $(SETUP)
	$(PY) -m uvtspcslice $@

sta: $(SETUP)
	$(PY) -m uvtspcslice sta

check: $(SETUP)
	$(PY) -m uvtspcslice check

report: $(SETUP)
	$(PY) -m uvtspcslice report

# the decoder macros: GDS, composed schematic, the records missing or stale measured,
# LEF/Liberty/Verilog and the datasheets' timing tables
macro: $(SETUP) gds
	$(PY) -m uvtspcslice macro

# the acceptance benches: full acceptance bench of the macros (tt, ss, ff) -> reports/macro.md,
# the critical charge of every storage node -> reports/qcrit.md, the diode sizing of the OR2
# -> reports/diode_sizing.md, the macros' idle leakage by instance -> reports/macro_leakage.md
bench: $(SETUP) gds
	$(PY) -m uvtspcslice macro-bench
	$(PY) -m uvtspcslice qcrit
	$(PY) -m uvtspcslice diode-sizing
	$(PY) -m uvtspcslice macro-leakage
	$(PY) -m uvtspcslice noise

# use case 2: critical charge of every storage node -> reports/qcrit.md
qcrit: $(SETUP) gds
	$(PY) -m uvtspcslice qcrit

# issue 29: shift-register chains of the clocked cells under a slow clock edge ->
# reports/chain.md, reports/chain.json (the Liberty's CLK max_transition: run `make views` after)
chain: $(SETUP) gds
	$(PY) -m uvtspcslice chain

# our row cells and the macro in an ORFS block: DRC, LVS, STA -> reports/block.md
block: $(SETUP) gds
	$(PY) -m uvtspcslice block

# where the suite's time goes: every test file and fixture, wall and busy CPU, one whole
# session on 2 cores and one on all (speed benchmark, reports/bench_tests.md)
benchmark: $(SETUP)
	$(PY) scripts/bench_test_time.py --label after --cores 0,1 --cores all

# the characterization's profile and its cost for the whole library at three corners,
# this checkout beside the one before issue 24 (reports/bench_characterization.md)
benchmark-characterization: $(SETUP) gds
	$(PY) scripts/bench_characterization.py profile --before f9721f8
	$(PY) scripts/bench_characterization.py library --before f9721f8

# `make` on a fresh clone with nothing stale, on 2 cores (reports/bench_make.md)
benchmark-make: $(SETUP)
	$(PY) scripts/bench_make.py

# both macros characterized from scratch at every corner, before issue 43's parts and now
# (reports/bench_macro_char.md)
benchmark-macro: $(SETUP)
	$(PY) scripts/bench_macro_char.py --before e681889

# a part of the library not built yet gets a target that fails, naming what is missing and
# its issue, and a row of reports/unmet.md naming it (tests/test_unmet.py); none of the
# targets below is such a part

# use case 3 (issue 16): the diode pair of the diode-stacked OR2 at 1, 1.5, 2 and 2.5 times
# its width -> reports/diode_sizing.md
diode-sizing: $(SETUP) gds
	$(PY) -m uvtspcslice diode-sizing

# use case 3, the macro's half: each decoder macro's idle supply current by instance
macro-leakage: $(SETUP) gds
	$(PY) -m uvtspcslice macro-leakage

# use case 4: unity noise gain and supply / ground bounce of the gates, both variants
noise: $(SETUP) gds
	$(PY) -m uvtspcslice noise

clean:
	rm -rf build
