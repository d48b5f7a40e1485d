CONFIG := signoff/gibkeysram.toml
PYTHON ?= python3

include Makefile.cosim

CONFIGS := signoff/gibkeysram.toml signoff/gibkeysram_array.toml

.PHONY: all build layout check-generated unit test demo clean

all: build

build: harness layout check-generated

layout: build/layout/gibkeysram_array.gds

build/layout/gibkeysram_array.gds: layout/gibkeysram_array.py
	$(PYTHON) layout/gibkeysram_array.py $@

GENERATED := cells/gibkeysram_array.spice benches/stored_array.ic benches/stored_macro.ic \
	benches/cell_split.inc

# generated netlists are committed; a stale copy fails the build
check-generated:
	$(PYTHON) scripts/gen_array.py build/gen
	for file in $(GENERATED); do cmp build/gen/$$file $$file || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

# ten jobs at once: the ten macro runs (five corners, two seeds) are by far the longest, and
# run together they leave no second round of them at the end of the run
JOBS ?= 10

test: build unit
	signoff run -j $(JOBS) $(CONFIG)

demo: build
	signoff sim $(CONFIG) macro --corner typ --samples 2
	$(PYTHON) scripts/show_response.py build/signoff/gibkeysram.sim.macro/spec/macro/typ_sample_1

clean:
	rm -rf build
