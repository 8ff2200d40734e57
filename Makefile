# Danvera build, benches and checks

PYTHON_BASE ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TABLES := $(patsubst benches/tables/%.sp,tables/%.csv,$(wildcard benches/tables/*.sp))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CROSSINGS := ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_hot_1v7
CROSSING_BENCHES := phasegen bitdrv array_ac outnet_ac step codes stress
CROSSING_JOBS ?= 2
CROSSING_SIM = signoff sim crossings/danvera.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0

.PHONY: setup test check run tables plots crossings layout layout-plot clean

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
check: test layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Whole amplifier at typical, with its table
run: layout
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

# Datasheet curves: every code at tt with the extracted array, outside CI
plots: layout
	signoff extract signoff/array.toml array
	python3 -m danvera.sweep --folder build/sweep --out docs/plots

# Shortest benches at the crossings of the ranges, outside CI; the report keeps
# failed rows too, and a run that leaves no figures fails
crossings: setup
	rm -rf build/crossings
	-$(CROSSING_SIM) -j $(CROSSING_JOBS) --out build/crossings
	python3 -m danvera.crossings build/crossings $(CROSSINGS) "$(CROSSING_SIM)" --out docs/crossings.md

# Array layout from its gdstk script
layout: setup
	@mkdir -p build/layout
	python3 layout/array.py build/layout/array.gds

# Layout plot for the docs, docs/plots/array_layout.png, by layout/plot.py
layout-plot: layout
	python3 layout/plot.py build/layout/array.gds docs/plots/array_layout.png

clean:
	rm -rf build
