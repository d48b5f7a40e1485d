CONFIG := signoff/gibkeysram.toml
PYTHON ?= python3

include Makefile.cosim

CONFIGS := signoff/gibkeysram_array.toml signoff/gibkeysram.toml

.PHONY: all build layout lumped rules plots datasheet-plots check-generated unit test demo convergence timing header retention guards crossings robustness seqbench seqflow gates trade ce_lead edge_bias sleep clock_stopped clean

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

# the datasheet's plots from the runs of a finished `signoff run` (or of CI, RUNS=<its build>/signoff/gibkeysram)
RUNS ?= build/signoff/gibkeysram
RUN_NAME ?= the last signoff run

datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py --wakeup $(RUNS)/spec/wakeup/typ_sample_1 --read $(RUNS)/spec/read/typ \
		--powerup $(RUNS)/spec/powerup --run "$(RUN_NAME)" doc

# the project's own measurement of LU.a, LU.b and the wide-line spacing rules on the drawn array
rules: layout
	$(PYTHON) -m measure.layout_rules --check build/layout/gibkeysram_array.gds

GENERATED := cells/gibkeysram_array.spice benches/stored_array.ic benches/stored_macro.ic \
	benches/cell_split.inc benches/cell_save.inc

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

# benches that no row names run from a copy of the configuration with them added
OUTSIDE := build/outside.toml

$(OUTSIDE): signoff/gibkeysram.toml benches/outside.toml
	mkdir -p build
	cat $^ > $@

# a power-up from reset and its streamed key at typical, two mismatch seeds side by side, the
# first shown: its progress and its response from the cell nodes once the race is decided while
# it runs, then the streamed key. The run goes to the background, and the file exit, written when
# signoff has ended, holds its status and ends the following of the log.
demo: build $(OUTSIDE)
	rm -rf build/demo
	mkdir -p build/demo
	{ signoff sim $(OUTSIDE) demo --corner typ --samples 2 -j 2 --out build/demo; echo $$? > build/demo/exit; } & \
		$(PYTHON) scripts/show_response.py build/demo/spec/demo/typ_sample_1 1.2 --follow build/demo/exit \
		|| following=failed; \
		wait; test "$$(cat build/demo/exit)" = 0 && test -z "$$following"
	$(PYTHON) scripts/show_response.py build/demo/spec/demo/typ_sample_1 1.2 --check-rdy

# the power-up response of the powerup bench against a tighter run of the same draw and point,
# at three corners; the design notes hold the differing cells
CONVERGENCE_CORNERS := typ slow fast
CONVERGENCE_JOBS ?= 4
convergence: build $(OUTSIDE)
	signoff sim $(OUTSIDE) powerup powerup_reference --corner typ,slow,fast --at temp=85 --at vdd=1.32 \
		--samples 2 -j $(CONVERGENCE_JOBS) --out build/convergence
	for corner in $(CONVERGENCE_CORNERS); do for sample in 1 2; do \
		run=$${corner}_temp_85.0_vdd_1.32_sample_$$sample; \
		printf '%s ' $$run; \
		$(PYTHON) -m measure.powerup --differ build/convergence/spec/powerup/$$run/point.txt \
			build/convergence/spec/powerup_reference/$$run/point.txt || exit 1; \
	done; done

# setup, hold and clock to Q at every corner, for the sequencer's constraints
TIMING_JOBS ?= 2

timing: build $(OUTSIDE)
	signoff sim -j $(TIMING_JOBS) --out build/timing $(OUTSIDE) timing_latch timing_read \
		--corner typ,slow,fast,sf,fs
	$(PYTHON) -m measure.timing table build/timing signoff/gibkeysram.limits.toml build/timing.md

# the header's own bench at every corner, on the schematic, because its probes name the
# schematic's cells
header: build $(OUTSIDE)
	signoff sim $(OUTSIDE) header --schematic --corner typ,slow,fast,sf,fs -j 2 --out build/header

# the header and the extracted array held for 1 ms after a power-up, at fast and at fs, both at
# 1.32 V and 85 C; hold_faults counts hold points with the gate above 10 mV or RDY under 90%
retention: build $(OUTSIDE)
	signoff sim $(OUTSIDE) retention --corner fast,fs --at vdd=1.32 -j 2 --out build/retention
	for corner in fast fs; do log=build/retention/spec/retention/$${corner}_vdd_1.32/run.log; \
		grep -qx "hold_faults = 0" $$log && grep -qx "rdy_edges = 1" $$log \
			|| { echo "retention at $$corner: hold faults, a second RDY edge or no figure"; exit 1; }; \
	done

# the macro's current from its supply pin with PWR_EN low after a clear, at typ and fast
sleep: build $(OUTSIDE)
	signoff sim $(OUTSIDE) sleep --corner typ,fast -j 2 --out build/sleep

# the powerup bench with the clock stopped against the clock running, at the convergence point,
# typ and fast, both seeds; the cells that differ are set against the convergence count
CLOCK_STOPPED := build/clock_stopped

clock_stopped: build $(OUTSIDE)
	mkdir -p $(CLOCK_STOPPED)
	sed 's/^vclock .*/vclock clock_source 0 0/' benches/powerup.sp > $(CLOCK_STOPPED)/powerup_clock_stopped.sp
	grep -q '^vclock clock_source 0 0$$' $(CLOCK_STOPPED)/powerup_clock_stopped.sp
	printf '\n[[bench]]\nname = "powerup_clock_stopped"\ndeck = "$(CLOCK_STOPPED)/powerup_clock_stopped.sp"\npost = "python3 -m measure.powerup"\nminutes = 30\n' \
		| cat $(OUTSIDE) - > $(CLOCK_STOPPED)/config.toml
	signoff sim $(CLOCK_STOPPED)/config.toml powerup powerup_clock_stopped --corner typ,fast --at temp=85 \
		--at vdd=1.32 --samples 2 -j 8 --out $(CLOCK_STOPPED)/run
	for corner in typ fast; do for sample in 1 2; do for file in point enroll; do \
		run=$${corner}_temp_85.0_vdd_1.32_sample_$$sample; \
		printf '%s %s ' $$run $$file; \
		$(PYTHON) -m measure.powerup --differ $(CLOCK_STOPPED)/run/spec/powerup/$$run/$$file.txt \
			$(CLOCK_STOPPED)/run/spec/powerup_clock_stopped/$$run/$$file.txt || exit 1; \
	done; done; done

# the sampled RDY cleared at once: the clock stopped across a sleep with CE high, and PWR_EN
# falling in a write cycle, each judged by measure/guard.py
guards: build $(OUTSIDE)
	signoff sim $(OUTSIDE) guard_clock_stopped guard_power_down --corner typ,slow,fast --samples 2 -j 2 \
		--out build/guards
	$(PYTHON) -m measure.guard build/guards/spec/guard_*/*_sample_*

# each block's shortest bench at the crossings of the ranges, with the passives against the
# transistors (corners cross_slow_cold and cross_fast_hot of benches/outside.toml)
crossings: build $(OUTSIDE)
	signoff sim $(OUTSIDE) snm write leak read --corner cross_slow_cold,cross_fast_hot --samples 4 -j 4 \
		--out build/crossings
	signoff sim $(OUTSIDE) header --schematic --corner cross_slow_cold,cross_fast_hot -j 2 \
		--out build/crossings_header

# the harness benches at every corner with two further seeds; the design notes hold the count of
# runs that stopped
robustness: build
	signoff sim $(CONFIG) macro wakeup powerup powerup_repeat --corner typ,slow,fast,sf,fs --samples 2 \
		--seed 3 -j 8 --out build/robustness
	grep -il "timestep too small" build/robustness/spec/*/*/run.log | wc -l

# CE's precharge lead: reads from the lowest bitline start with CE rising ever later before the
# CLK rise, at slow and sf; the shortest lead that reads right with 150 mV at SAE goes into the
# sequencer's constraints (flow/constraint.sdc)
CE_LEADS := 0.25n,0.3n,0.35n,0.4n,0.45n,0.5n,0.75n,1n,1.5n,2n,3n,5n,9n

ce_lead: build $(OUTSIDE)
	signoff sim $(OUTSIDE) ce_lead --corner slow,sf --at case=0,1 --at lead=$(CE_LEADS) -j 4 --out build/ce_lead
	$(PYTHON) -m measure.ce_lead build/ce_lead/spec/ce_lead

# the power-up bias of the edge cells against an inner cell, on Magic's netlist of the array (the
# lumped netlist moves the couplings that make an edge cell lopsided), at typical and at 85 C, 1.08 V
EDGE_BIAS := build/edge_bias

edge_bias: layout
	mkdir -p $(EDGE_BIAS)
	printf '\n[[bench]]\nname = "edge_bias"\ncommand = "python3 -m measure.edge_bias"\ncell = "gibkeysram_array"\nminutes = 120\n\n[[corner]]\nname = "typ_85c_1v08"\nprocess = "tt"\nvdd = 1.08\ntemp = 85\n' \
		| cat signoff/gibkeysram_array.toml - > $(EDGE_BIAS)/config.toml
	signoff sim $(EDGE_BIAS)/config.toml edge_bias --corner typ,typ_85c_1v08 -j 2 --out $(EDGE_BIAS)/run

# the sequencer's self-checking bench in Icarus, on the RTL
seqbench:
	$(PYTHON) -m measure.seqbench --out build/seqbench

# the sequencer through the kit's stock OpenROAD flow at slow and fast; the routed netlist is left
# in build/seqflow
SEQ_NETLIST := build/seqflow/gibkeysram_seq.v
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

seqflow:
	sh flow/run.sh

$(SEQ_NETLIST): $(SEQ_RTL) $(wildcard flow/*)
	sh flow/run.sh

build/sim/harness_gates: $(SEQ_NETLIST) $(HARNESS_TOP) | build/sim
	iverilog -g2012 -DGATES -s harness_top -o $@ $(HARNESS_TOP) $(STDCELL_VERILOG)/sg13g2_udp.v \
		$(STDCELL_VERILOG)/sg13g2_stdcell.v $(SEQ_NETLIST)

# the routed netlist in place of the RTL: the sequencer's bench, then the demo's power-up and key
# stream in the macro's own run at typical, both seeds
GATES := build/gates

gates: build $(OUTSIDE) build/sim/harness_gates
	$(PYTHON) -m measure.seqbench --netlist $(SEQ_NETLIST) --out $(GATES)/seqbench
	mkdir -p $(GATES)
	sed 's|build/sim/harness"|build/sim/harness_gates"|' benches/demo.sp > $(GATES)/gates.sp
	printf '\n[[bench]]\nname = "gates"\ndeck = "$(GATES)/gates.sp"\nminutes = 60\n' | cat $(OUTSIDE) - > $(GATES)/config.toml
	signoff sim $(GATES)/config.toml gates --corner typ --samples 2 -j 2 --out $(GATES)/run
	for sample in 1 2; do $(PYTHON) scripts/show_response.py $(GATES)/run/spec/gates/typ_sample_$$sample 1.2 || exit 1; done

# the cell trade: the chosen cell, its neighbours, the kit's SRAM cell's sizes and cells between them,
# each through the rows of the snm, write, leak and model benches at their own corners, on the
# schematic array; the candidates of TRADE_POWERUP also run the powerup bench on four draws at typ
# and fs, at (85 C, 1.08 V) and (-40 C, 1.32 V). The tables go to build/trade/table.md. A variant
# that misses a row still goes into the table, so signoff's exit is not taken; the table fails on a
# run that left a row short of its samples
TRADE := build/trade
comma := ,
space := $(subst ,, )
TRADE_VARIANTS := chosen scaled_up scaled_down wide_pull_down pull_up_018 short_pull_up kit_widths kit_cell
TRADE_POWERUP := chosen short_pull_up pull_up_018 kit_widths kit_cell
TRADE_JOBS ?= 4

trade: build
	$(PYTHON) -m scripts.trade_cells $(TRADE)
	for variant in $(TRADE_VARIANTS); do \
		signoff sim $(TRADE)/$$variant/config.toml snm write leak --schematic -j $(TRADE_JOBS) \
			--out $(TRADE)/$$variant/memory; \
		signoff sim $(TRADE)/$$variant/config.toml model -j $(TRADE_JOBS) --out $(TRADE)/$$variant/model; \
	done
	for variant in $(TRADE_POWERUP); do \
		signoff sim $(TRADE)/$$variant/config.toml powerup --schematic --corner typ,fs --samples 4 \
			--at temp=85 --at vdd=1.08 -j $(TRADE_JOBS) --out $(TRADE)/$$variant/hot; \
		signoff sim $(TRADE)/$$variant/config.toml powerup --schematic --corner typ,fs --samples 4 \
			--at temp=-40 --at vdd=1.32 -j $(TRADE_JOBS) --out $(TRADE)/$$variant/cold; \
	done
	$(PYTHON) -m measure.trade $(TRADE) --variants $(subst $(space),$(comma),$(TRADE_VARIANTS)) \
		--powerup $(subst $(space),$(comma),$(TRADE_POWERUP)) > $(TRADE)/table.md
	cat $(TRADE)/table.md

clean:
	rm -rf build
