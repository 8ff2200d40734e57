# Danvera build, benches and checks

PYTHON_BASE ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TABLES := $(patsubst benches/tables/%.sp,tables/%.csv,$(wildcard benches/tables/*.sp))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: setup test check run tables plots clean

# Python environment
setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# Unit tests of the measurement code
test: setup
	python3 -m pytest -q tests

# CI's test command: unit tests, then every sign-off configuration whole
check: test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Whole amplifier at typical, with its table
run: setup
	signoff sim signoff/danvera.toml function --corner tt --samples 0
	signoff sim signoff/danvera.toml codes --corner tt --samples 0
	@cat build/signoff/danvera.sim.codes/spec/table.md

# Sizing tables from ngspice at tt
tables: setup $(TABLES)

tables/%.csv: benches/tables/%.sp
	@mkdir -p build/tables
	printf '.lib %s tt\n' "$(KIT_LIB)" > build/tables/kit.spice
	rm -f build/tables/$*.csv
	cd build/tables && ngspice -b $(CURDIR)/$< > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	python3 -m danvera.table build/tables/$*.csv $@ $<

# Datasheet curves: every code at tt on the schematic, outside CI
plots: setup
	python3 -m danvera.sweep --folder build/sweep --out docs/plots

clean:
	rm -rf build
