# FERLA column slice
PYTHON ?= python3
CONFIG := signoff/ferla.toml
CORNER ?= tt
# the layout scripts need KLayout's Python module and gdstk
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all tables controls cosim sim main test check seq layout merged layout-png signoff lock reference crossings breakdown scene model-check clean

all: controls test

# sizing tables from ngspice sweeps at tt
tables:
	$(PYTHON) scripts/tables.py --out build/tables

# control sequences of every bench
controls:
	$(PYTHON) scripts/controls.py --frame benches/frame.inc --reads benches/reads.inc

# the sequencer as a d_cosim model for the chain bench
cosim: build/cosim/ferla_seq_cosim.so

build/cosim/ferla_seq_cosim.so: rtl/ferla_seq.sv benches/ferla_seq_cosim.v
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module ferla_seq_cosim ../../benches/ferla_seq_cosim.v ../../rtl/ferla_seq.sv > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "cosim: $@ was not built"; exit 1; }

# one bench at one corner while designing: make sim BENCH=chain CORNER=tt
sim: controls merged cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the main job: the chain and the transfer sweep at tt side by side, and the transfer plot in build/main
main: controls merged cosim
	mkdir -p build/main
	@echo "main: chain and transfer at tt, side by side (about 11 minutes on an idle machine)"
	@signoff sim $(CONFIG) chain --corner tt --out build/main/chain > build/main/chain.log 2>&1 & chain=$$!; \
	signoff sim $(CONFIG) transfer --corner tt --out build/main/transfer > build/main/transfer.log 2>&1 & transfer=$$!; \
	wait $$chain; chain_status=$$?; wait $$transfer; transfer_status=$$?; \
	cat build/main/chain.log build/main/transfer.log; \
	test $$chain_status -eq 0 && test $$transfer_status -eq 0
	$(PYTHON) scripts/plot_transfer.py build/main/transfer/spec/transfer/tt build/main/transfer_tt.png

# unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# the tests that CI runs before sign-off: tables build, the sequence keeps its spacing and every
# control file is as generated, unit tests pass
check: tables
	mkdir -p build
	$(PYTHON) scripts/controls.py --frame build/frame.inc --reads build/reads.inc --expected build/expected
	cmp build/frame.inc benches/frame.inc
	cmp build/reads.inc benches/reads.inc
	cmp build/expected/frame.hex tb/expected/frame.hex
	cmp build/expected/expose.hex tb/expected/expose.hex
	$(PYTHON) -m pytest -q tests

# the sequencer: lint, synthesis and its testbench
seq:
	verilator --lint-only -Wall rtl/ferla_seq.sv
	mkdir -p build
	yosys -q -l build/ferla_seq.yosys.log -p "read_slang rtl/ferla_seq.sv; synth -top ferla_seq; tee -o build/ferla_seq.stat stat"
	grep -E 'cells|DFF' build/ferla_seq.stat
	bash tb/run.sh

# the drawn core
layout:
	$(LAYOUT_PYTHON) layout/ferla_core.py

# the drawn core's netlist for the column benches: Magic's extraction with its
# parallel MOS units merged and its couplings under 3 fF between signal nets grounded
merged: layout
	signoff extract signoff/ferla_core.toml ferla_core
	$(PYTHON) scripts/merge_units.py build/extracted/ferla_core.spice build/merged/ferla_core.spice --couple-floor 3f

# the layout's picture in doc/, from the GDS
layout-png: layout
	$(LAYOUT_PYTHON) scripts/layout_png.py build/layout/ferla_core.gds doc/ferla_core.png

# the sequencer through the OpenROAD flow, in build/flow
.PHONY: flow flow-png
FLOW_GDS := build/flow/results/ihp-sg13g2/ferla_seq/base/6_final.gds
flow:
	bash flow/run.sh

$(FLOW_GDS):
	bash flow/run.sh

# the routed sequencer's picture in doc/, from the last flow run's GDS
flow-png: $(FLOW_GDS)
	$(LAYOUT_PYTHON) scripts/layout_png.py $(FLOW_GDS) doc/ferla_seq.png --width 560

# datasheet curves in doc/ from a sign-off run folder: make datasheet-plots RUN=... RUN_NAME="..."
.PHONY: datasheet-plots
RUN ?= build/signoff/ferla
RUN_NAME ?= run $(RUN)
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(RUN) doc --name "$(RUN_NAME)"

# every check of the configuration
signoff: controls merged cosim
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build

# convergence of the transfer figure in the time step, outside CI: make reference CORNER=tt
reference: controls
	$(PYTHON) scripts/reference.py --bench transfer --corner $(CORNER)

# each block's shortest bench at the crossings of the specification's ranges, outside CI
# (REUSE=1 writes the record again from the run folders of the last run)
crossings: controls merged cosim
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) $(if $(REUSE),--reuse)

# held-core output mismatch, one device group at a time, outside CI: make breakdown JOBS=3
JOBS ?= 3
breakdown:
	$(PYTHON) scripts/breakdown.py --jobs $(JOBS) --record doc/mismatch_breakdown.md

# the synthetic scene through each corner's fitted model: make scene MODELS="a/model.json b/model.json"
MODELS ?= build/signoff/ferla/spec/model/*/model.json
SOURCE ?=
scene:
	$(PYTHON) scripts/scene.py --render --scene tests/cases/scene.csv --models $(MODELS) --png doc/scene.png $(if $(SOURCE),--source "$(SOURCE)")

# the model's records too long for CI, from each corner's model bench run folder
.PHONY: model-records
model-records:
	@for folder in $(RUN)/spec/model/*/; do $(PYTHON) -m ferla.model $$folder || exit 1; done

# the model through its fitted holds against the transfer bench, outside CI: make model-check CORNER=tt
# (REUSE=1 takes the finished run folders of an earlier check instead of running their benches again)
model-check: controls merged
	$(PYTHON) scripts/model_check.py --corner $(CORNER) --out build/model-check $(if $(REUSE),--reuse)
