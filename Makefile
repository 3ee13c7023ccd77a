# Betapipe: build, tests and sign-off
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all build test unit signoff pending convert sizing crossings chain_mc layout layout-plot clean

all: build

# Only the stage-1 GDS is drawn ahead of the run. The decks, RTL and flow are built by the benches that use them.
build: layout
	$(PYTHON) -m compileall -q betapipe

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, and the open items are printed even when one fails.
signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending: open items"; cat signoff/pending; \
	exit $$status

pending:
	@echo "== signoff/pending: open items"; cat signoff/pending

test: build unit signoff

# The converter at typical: SNDR, SFDR and power of the transistor chain
convert:
	signoff sim signoff/betapipe.toml chain --corner tt

sizing:
	$(PYTHON) -m betapipe.sizing

# Outside CI: each block's shortest bench once at every crossing; doc/crossings.md records the runs
CROSSINGS := ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot,ff_highrc_hot_lowv
CROSSING_BENCHES := mdac1_loop stage_loops mdac1_step subadc_timing clockgen_timing
crossings:
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings/blocks
	signoff sim signoff/crossings/crossings.toml comparator_offset --corner $(CROSSINGS) --samples 10 --out build/crossings/comparator

# Outside CI: the chain at tt and ss_cold with eight fixed-seed mismatch samples each
chain_mc:
	signoff sim signoff/betapipe.toml chain --corner tt,ss_cold --samples 8 --out build/chain_mc

# Stage 1 drawn by Magic's device generators, and its picture
# Magic exits 0 even when the script stops on an error, so the GDS is removed first and must come back.
layout:
	rm -f build/gds/mdac1.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mdac1.tcl
	test -s build/gds/mdac1.gds

layout-plot: layout
	klayout -zz -r layout/plot.py

clean:
	rm -rf build
