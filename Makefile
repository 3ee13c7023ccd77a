# Betapipe: build, tests and sign-off
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
# stage 1's drawn core, which every bench that uses stage 1 simulates extracted
GDS := build/gds/mdac1.gds

.PHONY: all build test unit signoff pending convert sizing crossings chain_mc model_mc bias-margin bias-chain linearity spectrum power-blocks power-down-entry rates plots plot-dies plot-bias layout layout-plot clean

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
convert: $(GDS)
	signoff sim signoff/betapipe.toml chain --corner tt

# The noise part of the derivation runs the noise bench on the extracted stage 1, as sign-off does.
sizing: build/extracted/mdac1.spice
	$(PYTHON) -m betapipe.sizing

build/extracted/mdac1.spice: $(GDS)
	signoff extract signoff/mdac1.toml mdac1

# Outside CI: each block's shortest bench once at every crossing; doc/crossings.md records the runs
CROSSINGS := ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot,ff_highrc_hot_lowv
CROSSING_BENCHES := mdac1_loop stage_loops mdac1_step subadc_timing clockgen_timing
crossings: $(GDS)
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings/blocks
	signoff sim signoff/crossings/crossings.toml comparator_offset --corner $(CROSSINGS) --samples 10 --out build/crossings/comparator

# Outside CI: the chain at tt and ss_cold with eight fixed-seed mismatch samples each
chain_mc: $(GDS)
	signoff sim signoff/betapipe.toml chain --corner tt,ss_cold --samples 8 --out build/chain_mc

# The model's 200-die Monte Carlo at both slow corners, as in CI, for make plot-dies
model_mc: $(GDS)
	signoff sim signoff/betapipe.toml model_mc --corner ss_cold,ss_hot --out build/model_mc

# Outside CI: model_mc at both slow corners with the bias current cut in steps, one run at a time
# Each run keeps three ngspice processes busy. A step whose run fails is still listed, as failing.
BIAS_STEPS := 10 8 7 6 5 4 3
BIAS_CORNERS := ss_cold ss_hot
BIAS_RUNS := build/bias_margin
bias-margin: $(GDS)
	@for corner in $(BIAS_CORNERS); do for current in $(BIAS_STEPS); do \
	  echo "== model_mc at $$corner, ibias_ua = $$current"; \
	  signoff sim signoff/betapipe.toml model_mc --corner $$corner --at ibias_ua=$$current -j 1 \
	    --out $(BIAS_RUNS)/$$corner/ibias_$$current | tail -3; \
	done; done
	$(PYTHON) -m betapipe.bias_margin $(BIAS_RUNS)

# Outside CI: the transistor chain at ss_cold at the model's first failing step and the step above it
BIAS_CHAIN_STEPS ?= 4 3
bias-chain: $(GDS)
	@for current in $(BIAS_CHAIN_STEPS); do \
	  signoff sim signoff/betapipe.toml chain --corner ss_cold --at ibias_ua=$$current -j 1 \
	    --out $(BIAS_RUNS)/chain/ibias_$$current | tail -3; \
	done

# Outside CI: the model's code-density and 4096-point records at tt and both slow corners
# Each corner's block runs keep three ngspice processes busy, so -j 1 runs the corners one after another.
RECORD_CORNERS := tt,ss_cold,ss_hot
RECORDS_CONFIG := signoff/records/model_records.toml
linearity: $(GDS)
	signoff sim $(RECORDS_CONFIG) model_linearity --corner $(RECORD_CORNERS) -j 1 --out build/records/linearity

spectrum: $(GDS)
	signoff sim $(RECORDS_CONFIG) model_spectrum --corner $(RECORD_CORNERS) -j 1 --out build/records/spectrum

# Outside CI: the power of every block at tt, with the whole converter's total beside it
# The OTAs are split by device currents, which only the schematic keeps, so stage 1 is not extracted here.
power-blocks: $(GDS)
	signoff sim signoff/records/power_blocks.toml power_blocks --corner tt --schematic -j 1 --out build/power

# Outside CI: the supply current as the converter enters power-down from conversion
power-down-entry: $(GDS)
	signoff sim signoff/records/power_down_entry.toml power_down_entry --corner tt -j 1 --out build/power_down_entry

# Outside CI: the chain at 5 MS/s on 5 uA and at 2.5 MS/s on 2.5 uA, at tt and ss_cold; doc/rates.md records the runs
# The two rates run side by side, two corners each, so four ngspice processes are busy.
RATES_CONFIG := signoff/records/rates.toml
RATE_CORNERS := tt,ss_cold
rates: $(GDS)
	signoff sim $(RATES_CONFIG) chain_rate --corner $(RATE_CORNERS) --at ibias_ua=5 --at tclk_ns=200 -j 2 --out build/rates/5m > build/rates_5m.log 2>&1 & first=$$!; \
	signoff sim $(RATES_CONFIG) chain_rate --corner $(RATE_CORNERS) --at ibias_ua=2.5 --at tclk_ns=400 -j 2 --out build/rates/2m5 > build/rates_2m5.log 2>&1 & second=$$!; \
	status=0; wait $$first || status=1; wait $$second || status=1; \
	cat build/rates_5m.log build/rates_2m5.log; exit $$status

# The datasheet's pictures of the model records, from the run folders of make linearity and make spectrum
LINEARITY_RUNS := build/records/linearity/spec/model_linearity
SPECTRUM_RUNS := build/records/spectrum/spec/model_spectrum
PLOT_CORNER ?= tt
plots:
	$(PYTHON) -m betapipe.plots linearity $(LINEARITY_RUNS)/$(PLOT_CORNER) doc/img/model_linearity_$(PLOT_CORNER).png "make linearity"
	$(PYTHON) -m betapipe.plots spectrum $(SPECTRUM_RUNS)/$(PLOT_CORNER) doc/img/model_spectrum_$(PLOT_CORNER).png "make spectrum"

# The DNL spread of model_mc's 200 dies, from its run folder at one corner
MODEL_MC_RUN ?= build/model_mc/spec/model_mc/ss_cold
plot-dies:
	$(PYTHON) -m betapipe.plots dies $(MODEL_MC_RUN) doc/img/model_dies_dnl.png "model_mc"

# Yield against bias current at both slow corners, from the run folders of make bias-margin
plot-bias:
	$(PYTHON) -m betapipe.plots bias $(BIAS_RUNS) doc/img/bias_margin.png "make bias-margin"

# Stage 1 drawn by Magic's device generators, and its picture
# Magic exits 0 even when the script stops on an error, so the GDS is removed first and must come back.
# make layout always draws it again; a target that simulates stage 1 needs only an up-to-date GDS.
layout:
	rm -f $(GDS)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mdac1.tcl
	test -s $(GDS)

$(GDS): layout/mdac1.tcl
	$(MAKE) layout

layout-plot: layout
	klayout -zz -r layout/plot.py

clean:
	rm -rf build
