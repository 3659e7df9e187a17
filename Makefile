PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/jacl.toml
CORNER ?= tt
GEN := build/gen

.PHONY: all build netlists tables update test sim bench signoff check clean

all: build

# GENERATED SOURCES
build: netlists tables

netlists: $(GEN)/jacl_varactor.spice

$(GEN)/jacl_varactor.spice: tools/make_varactor.py
	mkdir -p $(GEN)
	$(PYTHON) tools/make_varactor.py $@

tables:
	$(PYTHON) tools/sizing_tables.py --out $(GEN)/tables --no-plots

# refresh the committed netlist, tables and plots
update: tools/make_varactor.py tools/sizing_tables.py
	$(PYTHON) tools/make_varactor.py circuit/jacl_varactor.spice
	$(PYTHON) tools/sizing_tables.py --out doc/tables

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

sim:
	$(SIGNOFF) sim $(CONFIG) normal --corner $(CORNER)

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build
	$(SIGNOFF) run $(CONFIG)

check: build test
	@echo "== signoff/pending"; cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
