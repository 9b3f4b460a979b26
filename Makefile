PYTHON := .venv/bin/python
export PDK := ihp-sg13g2

.PHONY: setup views netlist built-views layout presyn tests signoff run-signoff check clean

setup: .venv/ready

.venv/ready: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e ".[test]"
	touch $@

netlist: setup
	$(PYTHON) -m retab.cli netlist

built-views: setup
	$(PYTHON) -m retab.cli netlist --out build/views

layout: setup
	$(PYTHON) -m retab.cli layout

views: netlist built-views layout

presyn: views
	signoff sim signoff/driver.toml presyn --corner tt_27

tests: setup
	$(PYTHON) -m pytest -q

signoff: views run-signoff

run-signoff:
	@mkdir -p build
	signoff run signoff/driver.toml | tee build/signoff.out
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off did not end in PASS or OPEN"; exit 1; }

check: setup
	@start=$$(date +%s); $(MAKE) --no-print-directory views; echo "time builds: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory tests; echo "time tests: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory run-signoff; echo "time signoff: $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
