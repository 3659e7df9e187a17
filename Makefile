PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/jacl.toml
CORNER ?= tt
GEN := build/gen
DRAWN := jacl_core jacl_varactor jacl_bank

.PHONY: all build layout extract netlists tables update test sim bench signoff check crossings fit clean

all: build

# GENERATED SOURCES
build: netlists tables layout extract

netlists: $(GEN)/jacl_varactor.spice

$(GEN)/jacl_varactor.spice: tools/make_varactor.py
	mkdir -p $(GEN)
	$(PYTHON) tools/make_varactor.py $@

tables:
	$(PYTHON) tools/sizing_tables.py --out $(GEN)/tables --no-plots
	$(PYTHON) tools/tuning_fit.py --out $(GEN)/tables/tuning_fit.txt

layout:
	$(PYTHON) layout/jacl_layout.py build/layout

# Magic's netlists of the drawn blocks, with each device's fingers folded back into the
# schematic's instances for the whole-circuit benches
extract: layout
	for cell in $(DRAWN); do $(SIGNOFF) extract signoff/$$cell.toml || exit 1; done
	$(PYTHON) tools/merge_fingers.py $(DRAWN)

# refresh the committed netlist, tables and plots
# the layout plot needs a Python with the klayout module
update: tools/make_varactor.py tools/sizing_tables.py layout
	$(PYTHON) tools/make_varactor.py circuit/jacl_varactor.spice
	$(PYTHON) tools/sizing_tables.py --out doc/tables
	$(PYTHON_EXE) tools/plot_layout.py build/layout/jacl_core.gds --out doc/jacl_core.png
	$(PYTHON_EXE) tools/plot_layout.py build/layout/jacl_varactor.gds --out doc/jacl_varactor.png --width 600
	$(PYTHON_EXE) tools/plot_layout.py build/layout/jacl_bank.gds --out doc/jacl_bank.png --width 900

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

# OUTSIDE CI
# each block's shortest bench at the crossings of the ranges, into doc/crossings.rst
crossings: build
	$(PYTHON) tools/crossings.py

# resonator fit from the C-V table, into doc/tables/tuning_fit.txt
fit:
	$(PYTHON) tools/tuning_fit.py --out doc/tables/tuning_fit.txt

clean:
	rm -rf build
