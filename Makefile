CONFIG := signoff/gibkeysram.toml
PYTHON ?= python3

include Makefile.cosim

.PHONY: all build check-generated unit test demo clean

all: build

build: harness check-generated

# the array netlist is generated; a stale committed copy fails the build
check-generated:
	$(PYTHON) scripts/gen_array.py build/gen/gibkeysram_array.spice
	cmp build/gen/gibkeysram_array.spice cells/gibkeysram_array.spice

build/gen:
	mkdir -p $@

check-generated: | build/gen

unit:
	$(PYTHON) -m pytest -q tests

test: build unit
	signoff run $(CONFIG)

demo: build
	signoff sim $(CONFIG) macro --corner typ --samples 2
	$(PYTHON) scripts/show_response.py build/signoff/gibkeysram.sim.macro/spec/macro/typ_sample_1

clean:
	rm -rf build
