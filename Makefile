# Betapipe: build, tests and sign-off
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all build test unit signoff pending convert sizing layout layout-plot clean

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
