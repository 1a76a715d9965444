PYTHON ?= python3
CONFIG := signoff/leaps.toml

.PHONY: all rtl cdac-check test convert signoff crossings clean

all: rtl cdac-check

rtl:
	$(MAKE) -C rtl all

# the array netlist is generated; the committed copy must match its generator
cdac-check:
	mkdir -p build
	$(PYTHON) scripts/gen_cdac.py build/cdac.spice
	cmp ip/cdac.spice build/cdac.spice

test: all
	$(PYTHON) -m pytest -q tests

convert: all
	signoff sim $(CONFIG) convert --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
