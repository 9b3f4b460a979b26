PYTHON := .venv/bin/python
PYTEST := $(PYTHON) -m pytest -q
SIGNOFF := signoff
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
export PDK := ihp-sg13g2

.PHONY: setup views built-views layout builds presyn buffer results wiring crossings tables figures estimate tests signoff run-signoff pending check clean

setup: .venv/ready

.venv/ready: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e ".[test]"
	touch $@

# the committed views, rendered by a designer after a sizing change and committed with it
views: setup
	$(PYTHON) -m retab.cli netlist --out views

built-views: setup
	$(PYTHON) -m retab.cli netlist --out build/views

layout: setup
	$(PYTHON) -m retab.cli layout --out build/gds

builds: built-views layout

presyn: builds
	@mkdir -p build
	$(SIGNOFF) sim signoff/driver.toml presyn --corner tt_27 > build/presyn.out || { tail -n 20 build/presyn.out; exit 1; }
	$(PYTHON) -m retab.cli results build/signoff/driver.sim.presyn

# doc/presyn_results.rst and doc/buffer_results.rst from the last `make check`, to be committed with the change they report
results: setup
	$(PYTHON) -m retab.cli results build/signoff/driver --cell retab_presyn --rst doc/presyn_results.rst
	$(PYTHON) -m retab.cli results build/signoff/driver --cell retab_buffer --rst doc/buffer_results.rst

# the wiring capacitance of D and VSYN in the netlist that the last `make check` extracted
wiring: setup
	$(PYTHON) -m retab.cli wiring build/signoff/driver/netlists/retab_presyn.spice D VSYN

# the presyn bench and the buffer's benches at the nine corners and the crossings of signoff/crossings.toml, outside CI,
# into doc/presyn_crossings.rst and doc/buffer_crossings.rst, each followed by its model's hand figures beside fresh
# runs at the crossings of both supply ends
#
# The buffer's rows are run at every corner, buffer_static too, whose own corner is tt_27. signoff sim exits 1 when a
# row misses at any corner, and that exit is taken only where it printed a missed row, so that the misses reach the
# tables. The results step fails unless every row has a value at every corner. The commit is read before any document
# is written, and a tree with changes outside doc/ is named as such.
SUPPLY_CROSSINGS := ss_m40_3v0,ss_m40_3v6,ss_85_3v0,ss_85_3v6,ff_m40_3v0,ff_m40_3v6,ff_85_3v0,ff_85_3v6
TREE := $(shell git rev-parse --short=12 HEAD 2>/dev/null)$(if $(shell git status --porcelain --untracked-files=no -- . ':(exclude)doc' 2>/dev/null), with uncommitted changes)

crossings: builds build/tables/index.json
	@test -n "$(TREE)" || { echo "make crossings must run in a git checkout, so that its documents name their commit"; exit 1; }
	$(SIGNOFF) sim signoff/crossings.toml presyn --samples 0 --out build/signoff/crossings > build/crossings.out \
		|| grep -q "^row [a-z_]*, missed" build/crossings.out || { tail -n 20 build/crossings.out; exit 1; }
	$(PYTHON) -m retab.cli results build/signoff/crossings --by-corner --rst doc/presyn_crossings.rst --command "make crossings" --commit "$(TREE)"
	$(PYTHON) -m retab.cli estimate presyn --configuration signoff/crossings.toml --corners $(SUPPLY_CROSSINGS) \
		--out build/estimate_crossings --summary --commit "$(TREE)" --rst build/estimate_crossings/presyn.rst > build/estimate_crossings.out
	{ echo; cat build/estimate_crossings/presyn.rst; } >> doc/presyn_crossings.rst
	corners=$$($(PYTHON) -m retab.cli corners signoff/crossings.toml); \
	$(SIGNOFF) sim signoff/crossings.toml noise offset static gm --corner $$corners --out build/signoff/crossings_buffer > build/crossings_buffer.out \
		|| grep -q "^row [a-z_]*, missed" build/crossings_buffer.out || { tail -n 20 build/crossings_buffer.out; exit 1; }
	$(PYTHON) -m retab.cli results build/signoff/crossings_buffer --by-corner --rst doc/buffer_crossings.rst --command "make crossings" --commit "$(TREE)"
	$(PYTHON) -m retab.cli estimate buffer --configuration signoff/crossings.toml --corners $(SUPPLY_CROSSINGS) \
		--out build/estimate_crossings_buffer --summary --commit "$(TREE)" --rst build/estimate_crossings_buffer/buffer.rst > build/estimate_crossings_buffer.out
	{ echo; cat build/estimate_crossings_buffer/buffer.rst; } >> doc/buffer_crossings.rst

# the full gm/ID tables, then the table tests against them
tables: setup
	$(PYTHON) -m retab.cli tables --out build/tables
	$(PYTEST) tests/test_tables.py --tables build/tables -rxX

# the plots of doc/tables.rst from the last `make tables`, to be committed with the change they show
figures:
	cp build/tables/plots/gm_id_nmos.png build/tables/plots/gm_id_pmos.png doc/figures/

# the sign-off set of gm/ID tables, swept only when build/tables holds no set yet
build/tables/index.json: | setup
	$(PYTHON) -m retab.cli tables --grid signoff --out build/tables

# hand estimates of the presynapse and the buffer beside fresh runs of their benches, into doc/models_presyn.rst and doc/models_buffer.rst
estimate: setup build/tables/index.json
	$(PYTHON) -m retab.cli estimate presyn --rst doc/models_presyn.rst
	$(PYTHON) -m retab.cli estimate buffer --rst doc/models_buffer.rst

# the buffer's benches on the schematic at the corners of their rows, and the offset with its 40 mismatch samples at tt_27;
# a missed row is printed and does not stop the others
buffer: builds
	@mkdir -p build
	for bench in noise offset static gm buffer_loop step hold swing; do $(SIGNOFF) sim signoff/driver.toml $$bench > build/buffer_$$bench.out \
		|| grep -q "^row [a-z_]*, missed" build/buffer_$$bench.out || { tail -n 20 build/buffer_$$bench.out; exit 1; }; \
		grep -E "^(noise|offset|static|gm|buffer_loop|step|hold|swing) |^row " build/buffer_$$bench.out; done

# the tests, with the JUnit report that the pending step reads
tests: setup
	$(PYTEST) --durations=10 --junitxml=build/tests/junit.xml

signoff: builds
	@$(MAKE) --no-print-directory run-signoff

run-signoff:
	@mkdir -p build
	$(SIGNOFF) run signoff/driver.toml | tee build/signoff.out
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off did not end in PASS or OPEN"; exit 1; }

# signoff/pending against the report of the last sign-off run and the JUnit report of the last `make tests`
pending: setup
	$(PYTHON) -m retab.cli pending

# Every group runs and prints its time, and the target fails afterwards if any group failed.
check: setup
	@status=0; \
	start=$$(date +%s); $(MAKE) --no-print-directory builds || status=1; echo "time builds: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); $(MAKE) --no-print-directory tests || status=1; echo "time tests: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); $(MAKE) --no-print-directory run-signoff || status=1; echo "time signoff: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); $(MAKE) --no-print-directory pending || status=1; echo "time pending: $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf build
