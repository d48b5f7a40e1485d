CONFIG := signoff/gibkeysram.toml
PYTHON ?= python3

include Makefile.cosim

CONFIGS := signoff/gibkeysram_array.toml signoff/gibkeysram.toml

.PHONY: all build layout lumped rules plots check-generated unit test demo clean

all: build

build: harness layout lumped check-generated

layout: build/layout/gibkeysram_array.gds

build/layout/gibkeysram_array.gds: layout/gibkeysram_array.py
	$(PYTHON) layout/gibkeysram_array.py $@

# the extracted array that the macro's benches simulate, with the coupling between nets that no
# device joins split to ground (see scripts/lump_couplings.py)
lumped: build/lumped/gibkeysram_array.spice

build/lumped/gibkeysram_array.spice: build/layout/gibkeysram_array.gds cells/gibkeysram_array.spice \
		cells/gibkeysram_bitcell.spice scripts/lump_couplings.py
	signoff extract signoff/gibkeysram_array.toml gibkeysram_array
	mkdir -p build/lumped
	$(PYTHON) scripts/lump_couplings.py build/extracted/gibkeysram_array.spice $@

# the committed layout plots of the README
plots: layout
	$(PYTHON) scripts/plot_layout.py build/layout/gibkeysram_array.gds doc

# the project's own measurement of LU.b and the wide-line spacing rules on the drawn array
rules: layout
	$(PYTHON) -m measure.layout_rules --check build/layout/gibkeysram_array.gds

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

# every configuration is run, and the target fails after the last one if any failed
test: build unit rules
	status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

demo: build
	signoff sim $(CONFIG) macro --corner typ --samples 2
	$(PYTHON) scripts/show_response.py build/signoff/gibkeysram.sim.macro/spec/macro/typ_sample_1

clean:
	rm -rf build
