PYTHON ?= python3
CONFIG := signoff/leaps.toml

.PHONY: all rtl cdac-check layout test convert signoff crossings noise clean

all: rtl cdac-check layout

rtl:
	$(MAKE) -C rtl all

# the array netlist is generated; the committed copy must match its generator
cdac-check:
	mkdir -p build
	$(PYTHON) ip/gen_cdac.py build/cdac.spice
	cmp ip/cdac.spice build/cdac.spice

layout:
	$(PYTHON) scripts/draw_layout.py --output build/layout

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

noise:
	$(PYTHON) scripts/comparator_noise.py

clean:
	rm -rf build
