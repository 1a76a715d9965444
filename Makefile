PYTHON ?= python3
CONFIG := signoff/leaps.toml

.PHONY: all rtl cdac-check layout test convert signoff crossings model-records noise flow logic plots clean energy-cells

all: rtl cdac-check layout

rtl:
	$(MAKE) -C rtl all

# the array netlist is generated; the committed copy must match its generator
cdac-check:
	mkdir -p build
	$(PYTHON) ip/gen_cdac.py build/cdac.spice
	cmp ip/cdac.spice build/cdac.spice

layout:
	$(PYTHON) -m layout --output build/layout

test: all
	$(PYTHON) -m pytest -q tests

convert: all
	signoff sim $(CONFIG) convert --corner tt

signoff: all
	signoff run $(CONFIG)

.PHONY: rules
rules:
	@test -n "$(wildcard build/layout/*.gds)" || { echo "rules: no layout in build/layout" >&2; exit 1; }
	$(PYTHON) scripts/check_rules.py $(wildcard build/layout/*.gds)

# the crossing corners, run once outside ci; the results are committed
crossings: all
	$(PYTHON) scripts/crossings.py

# the full search with the logic as kit cells, run outside ci on one core, to
# check the energy bench's split of the macro and the logic against transistors
energy-cells: all
	signoff sim benches/energy_cells.toml energy_cells --corner tt -j 1 --out build/energy_cells

# full-code linearity and a long spectrum on the model, run outside ci; the results are committed
model-records: all
	$(PYTHON) scripts/model_records.py

noise:
	$(PYTHON) scripts/comparator_noise.py

# the logic through the stock OpenROAD flow, by hand; signoff runs the same
# script as the bench flow
flow:
	SIGNOFF_DIR=build/flow $(PYTHON) benches/flow.py

logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py

# the datasheet's curves, from a whole signoff run of leaps and the model records
SPEC ?= build/signoff/leaps/spec
plots:
	$(PYTHON) scripts/plots.py --spec $(SPEC) --run "$(RUN)" --records-run "$(RECORDS_RUN)"

clean:
	rm -rf build
